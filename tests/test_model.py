# model bench: fit, compiled model against a recorded transistor sweep, and the drift row
import shutil
import subprocess

import numpy as np
import pytest

from farl import model_bench as bench
from farl.measure import MeasureError

ROOT = bench.ROOT
CASE = ROOT / "tests" / "cases" / "model_tt_span.csv"
NO_TEMPERATURE = ROOT / "tests" / "cases" / "model_no_temperature.patch"

# limits of the project rows model_drift and model_tap, and of model_agree
DRIFT_GAP_MAX = 3.0
TAP_ERR_MAX = 0.2
AGREE_MAX = 0.3

SUPPLIES = (1.62, 1.8, 1.98)


def recorded_sweep():
    data = np.loadtxt(CASE, delimiter=",", comments="#", skiprows=3)
    temp = data[:, 0]
    transistor = {vdd: {"span": data[:, 1 + index]} for index, vdd in enumerate(SUPPLIES)}
    return temp, transistor


def fitted(temp, transistor):
    span_ends = transistor[1.98]["span"] - transistor[1.62]["span"]
    p = float(np.mean(span_ends / 0.36 / transistor[1.8]["span"]))
    index = [int(np.argmin(np.abs(temp - t))) for t in bench.FIT_TEMPS]
    s0, a, b = bench.fit_quadratic(bench.FIT_TEMPS, transistor[1.8]["span"][index], [0, 0, 0], p)
    return {"s0": s0, "a": a, "b": b, "p": p}


def judge(folder, params, source=bench.SOURCE):
    folder.mkdir(parents=True, exist_ok=True)
    temp, transistor = recorded_sweep()
    osdi = bench.compile_model(folder, source)
    card = folder / "farl_model_tt.inc"
    card.write_text(bench.parameter_card("tt", params))
    # no supply resistor's drop in the recorded sweep, so the model's supply is taken as the source's
    figures = bench.judge(folder, osdi, card, "tt", 1.8, 27.0, temp, transistor)
    return figures


@pytest.fixture(scope="module")
def tools():
    missing = [tool for tool in ("openvaf", "ngspice") if shutil.which(tool) is None]
    assert not missing, f"not on PATH: {', '.join(missing)}"


def test_fit_through_three_points():
    temp = np.array(bench.FIT_TEMPS)
    value = 0.4 * (1 + 2e-5 * (temp - 27) - 3e-7 * (temp - 27) ** 2) * (1 + 0.01 * 0.05)
    x0, xa, xb = bench.fit_quadratic(temp, value, [0.05] * 3, 0.01)
    assert x0 == pytest.approx(0.4, rel=1e-12)
    assert xa == pytest.approx(2e-5, rel=1e-9)
    assert xb == pytest.approx(-3e-7, rel=1e-9)


def test_clean_model_meets_the_rows(tools, tmp_path):
    temp, transistor = recorded_sweep()
    figures = judge(tmp_path, fitted(temp, transistor))
    assert figures["model_points"] == 3 * (len(temp) - 3)
    assert figures["model_err_pct"] < AGREE_MAX
    assert figures["model_drift_gap_ppm"] < DRIFT_GAP_MAX
    assert figures["model_tap_err_pct"] < 1e-3
    assert figures["zc_shift_px"] < 1e-4


def test_model_without_temperature_terms_fails_the_drift_row(tools, tmp_path):
    temp, transistor = recorded_sweep()
    params = dict(fitted(temp, transistor), a=0.0, b=0.0)
    figures = judge(tmp_path, params)

    # model_agree alone would pass this model
    assert figures["model_err_pct"] < AGREE_MAX
    assert figures["model_drift_gap_ppm"] > DRIFT_GAP_MAX


def test_model_blind_to_temperature_fails_the_drift_row(tools, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    subprocess.run(["patch", "-p1", "-s", "-i", str(NO_TEMPERATURE)], cwd=copy, check=True)

    temp, transistor = recorded_sweep()
    figures = judge(tmp_path / "run", fitted(temp, transistor), copy / "model" / "farl_model.va")
    assert figures["model_err_pct"] < AGREE_MAX
    assert figures["model_drift_gap_ppm"] > DRIFT_GAP_MAX


def test_tap_ratio_one_unit_low_fails_the_tap_row(tools, tmp_path):
    temp, transistor = recorded_sweep()
    params = fitted(temp, transistor)
    # w_p017 at 8 units of 162 above w_0 in place of 8.9
    params["r_p017"] = 8 / 162
    figures = judge(tmp_path, params)
    assert figures["model_tap_err_pct"] == pytest.approx(100 * (0.017490 / 0.318310 - 8 / 162), abs=1e-4)
    assert figures["model_tap_err_pct"] > TAP_ERR_MAX


def test_compare_picks_the_worst_in_both_orders():
    temp = np.arange(-20, 85.1, 7.5)
    flat = np.full(len(temp), 0.4)
    for order in ((1.62, 1.98), (1.98, 1.62)):
        transistor = {vdd: {"span": flat} for vdd in order}
        model = {order[0]: {"span": flat * 1.001}, order[1]: {"span": flat * 0.998}}
        figures = bench.compare(temp, transistor, model)
        assert figures["model_err_pct"] == pytest.approx(0.2)


def test_compare_skips_the_fit_points():
    temp = np.arange(-20, 85.1, 7.5)
    span = np.full(len(temp), 0.4)
    model = span.copy()
    for t in bench.FIT_TEMPS:
        model[int(np.argmin(np.abs(temp - t)))] = 0.5
    figures = bench.compare(temp, {1.8: {"span": span}}, {1.8: {"span": model}})
    assert figures["model_err_pct"] == 0


def test_model_without_a_supply_point_fails():
    temp = np.arange(-20, 85.1, 7.5)
    flat = np.full(len(temp), 0.4)
    with pytest.raises(bench.BenchError):
        bench.compare(temp, {1.62: {"span": flat}, 1.8: {"span": flat}}, {1.8: {"span": flat}})


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "transistor_1800.dat"
    path.write_text("temp-sweep span\n-20 0.4\n-12.5 zero\n")
    with pytest.raises((bench.BenchError, MeasureError)):
        bench.read_sweep(path)
    with pytest.raises((bench.BenchError, MeasureError)):
        bench.read_sweep(tmp_path / "missing.dat")


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "transistor_1800.dat"
    rows = ["temp-sweep span idd " + " ".join(f"v({tap})" for tap in bench.TAPS)]
    rows += [f"{t} 0.4 6e-05 " + " ".join(["0.9"] * 6) for t in np.arange(-20, 40, 7.5)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path)


# en and the trim codes

def run_pins(folder, params, pins):
    """The compiled model at 27 C and 1.8 V with its en and code pins tied as given."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = bench.compile_model(folder)
    card = folder / "farl_model_tt.inc"
    card.write_text(bench.parameter_card("tt", params))
    deck = "\n".join([
        "FARL model pins",
        f".include {card}",
        "Vsrc vdd 0 1.8",
        "Nmodel vdd 0 " + " ".join(bench.TAPS) + " " + " ".join(pins) + " farl_tt",
        ".control", "set num_threads=1", "set numdgt=10", f"pre_osdi {osdi}", "op",
        "let span = v(w_0) - v(w_n318)", "print span", "print v(w_0)", "let idd = -i(vsrc)", "print idd",
        ".endc", ".end", ""])
    log = bench.run_ngspice(folder, "pins.sp", deck)
    text = log.read_text()
    found = {}
    for name, key in (("span", "span"), ("v0", "v(w_0)"), ("idd", "idd")):
        line = [each for each in text.splitlines() if each.strip().startswith(f"{key} =")]
        assert len(line) == 1, f"no single {key} in {log}"
        found[name] = float(line[0].split("=")[1])
    return found


def code_pins(en, span_code, v0_code):
    bits = [(span_code >> b) & 1 for b in reversed(range(6))] + [(v0_code >> b) & 1 for b in reversed(range(6))]
    return ["vdd" if en else "0"] + ["vdd" if bit else "0" for bit in bits]


@pytest.mark.parametrize("span_code, v0_code", [(32, 32), (0, 63), (63, 0)])
def test_codes_scale_span_and_v0(tools, tmp_path, span_code, v0_code):
    params = {"s0": 0.4, "v00": 0.9, "ks": 0.003, "kv": 0.002, "idd0": 70e-6}
    found = run_pins(tmp_path, params, code_pins(True, span_code, v0_code))
    assert found["span"] == pytest.approx(0.4 * (1 + 0.003 * (span_code - 32)), rel=1e-6)
    assert found["v0"] == pytest.approx(0.9 * (1 + 0.002 * (v0_code - 32)), rel=1e-6)
    assert found["idd"] == pytest.approx(70e-6, rel=1e-6)


def test_en_low_draws_nothing_and_drops_the_taps(tools, tmp_path):
    params = {"s0": 0.4, "v00": 0.9, "ks": 0.003, "kv": 0.002, "idd0": 70e-6}
    found = run_pins(tmp_path, params, code_pins(False, 63, 63))
    assert abs(found["idd"]) < 1e-12
    assert abs(found["v0"]) < 1e-9 and abs(found["span"]) < 1e-9
