import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from farl.ladder import TAPS, WEIGHTS
from farl.measure import (
    PROBES, MeasureError, box_drift_ppm, complex_column, integrated_noise_v, largest_noise, phase_margin_deg,
    psrr_db,
    read_log, read_table, running_state, snr_db, source_sink_pct, startup_time_us, string_resistance,
    tap_errors, worst,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def ideal_taps(v0=0.9, span=0.4):
    return {tap: v0 + WEIGHTS[tap] / 0.318310 * span for tap in TAPS}


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_cli(kind, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "farl.measure", kind], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# box drift

def test_drift_parabola():
    # span = 0.4 (1 + 1e-6 (T - 27)^2) over -20..85 C: min 0.4 at 27 C, max at 85 C where
    # (85 - 27)^2 = 3364, so (max - min) / 0.4 = 3.364e-3 and 3.364e-3 / 105 C = 32.038 ppm/C
    temp = np.arange(-20.0, 86.0, 1.0)
    span = 0.4 * (1 + 1e-6 * (temp - 27) ** 2)
    assert box_drift_ppm(temp, span) == pytest.approx(32.038, abs=1e-3)


def test_drift_linear_reference_between_points():
    # 50 ppm/C about 27 C, which falls between the sweep points 25 and 40 C
    temp = np.linspace(-20.0, 85.0, 8)
    span = 0.4 * (1 + 50e-6 * (temp - 27))
    assert box_drift_ppm(temp, span) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("temp", [[30.0, 50.0, 85.0], [-20.0, 85.0], [-20.0, 50.0, 40.0, 85.0]])
def test_drift_rejects_bad_sweeps(temp):
    with pytest.raises(MeasureError):
        box_drift_ppm(temp, [0.4] * len(temp))


# worst-case picks

@pytest.mark.parametrize("values", [{"a": 0.3, "b": -0.5, "c": 0.1}, {"c": 0.1, "b": -0.5, "a": 0.3}])
def test_worst_dict_either_order(values):
    assert worst(values) == ("b", -0.5)


def test_worst_list_either_order():
    assert worst([0.2, -0.7, 0.6]) == (1, -0.7)
    assert worst([0.6, -0.7, 0.2]) == (1, -0.7)


@pytest.mark.parametrize("above, below, tap, signed", [
    (0.8e-3, -0.4e-3, "w_p043", 0.2),
    (0.4e-3, -0.8e-3, "w_n097", -0.2),
])
def test_worst_tap_above_and_below_v0(above, below, tap, signed):
    v = ideal_taps()
    v["w_p043"] += above
    v["w_n097"] += below
    for order in (v, dict(reversed(list(v.items())))):
        result = tap_errors(order)
        assert result["worst_tap"] == tap
        assert result["errors"][tap] == pytest.approx(signed, abs=1e-9)
        assert result["tap_err_pct"] == pytest.approx(0.2, abs=1e-9)


# tap errors

def test_tap_errors_ideal_ladder():
    result = tap_errors(ideal_taps())
    assert result["span_mv"] == pytest.approx(400.0)
    assert result["v0_mv"] == pytest.approx(900.0)
    assert result["tap_err_pct"] < 1e-9
    assert result["func_err_pct"] < 1e-9


def test_tap_errors_one_tap_moved():
    v = ideal_taps()
    v["w_p017"] += 1e-3
    result = tap_errors(v)
    assert result["errors"]["w_p017"] == pytest.approx(0.25, abs=1e-9)
    assert result["func_err_pct"] == pytest.approx(0.25, abs=1e-9)


def test_tap_errors_span_tap_moved():
    # w_n318 2 mV low makes the span 402 mV. Tap errors are taken against the measured span, so
    # w_n097 reads (0.096532 / 0.318310) x 2 mV / 402 mV = +0.150878 %, and w_n318 itself reads 0.
    # Against the nominal 400 mV, w_n318 is 2 mV off, which is 0.5 %.
    v = ideal_taps()
    v["w_n318"] -= 2e-3
    result = tap_errors(v)
    assert result["span_mv"] == pytest.approx(402.0)
    assert result["errors"]["w_n318"] == 0.0
    assert result["errors"]["w_n097"] == pytest.approx(0.150878, abs=1e-5)
    assert result["errors"]["w_p043"] == pytest.approx(-0.067332, abs=1e-5)
    assert result["tap_err_pct"] == pytest.approx(0.150878, abs=1e-5)
    assert result["func_err_pct"] == pytest.approx(0.5, abs=1e-9)


def test_running_state_rejects_zero_current():
    running_state({"va_v": 0.63, "idd_ua": 61.3, "span_mv": 400.0})
    with pytest.raises(MeasureError):
        running_state({"va_v": 0.63, "idd_ua": 0.02, "span_mv": 0.1})
    with pytest.raises(MeasureError):
        running_state({"va_v": 0.63, "idd_ua": 61.3})


# source over sink

def string_probes(near, far, shunt):
    """Drops for 1 A injected at the end and then at the middle of near + far, with the end tap
    shunted to ground by shunt (None for none)."""
    if shunt is None:
        return near, far, near, 0.0
    string = 1 / (1 / (near + far) + 1 / shunt)
    through = string / (near + far)
    middle = 1 / (1 / near + 1 / (far + shunt))
    return through * near, through * far, middle, middle * shunt / (far + shunt) - middle


def test_string_resistance_shunted():
    # 9k and 13k with 22k across the end: the end injection splits evenly, so it reads 4.5k and
    # 6.5k, half the string. At the middle, 9k faces 35k: 315k/44 = 7159.09 on the middle tap and
    # 4500 on the end, so the far drop is -2659.09. 7159.09 + 2659.09 x 4500/6500 = 9000, and
    # 9000 x (1 + 6500/4500) = 22000.
    assert string_probes(9e3, 13e3, 22e3) == pytest.approx((4500, 6500, 315e3 / 44, 4500 - 315e3 / 44))
    assert string_resistance(4500, 6500, 315e3 / 44, 4500 - 315e3 / 44) == pytest.approx(22e3, rel=1e-12)
    assert string_resistance(*string_probes(60e3, 139e3, None)) == pytest.approx(199e3, rel=1e-12)


@pytest.mark.parametrize("ratio", [1.005, 0.995])
def test_source_sink_both_signs(ratio):
    # units of 1.2k: the top string carries ratio x 2 uA over its 22 units
    v = {"w_0": 0.9, "w_n318": 0.9 - 162 * 1.2e3 * 2e-6, "w_p043": 0.9 + 22 * 1.2e3 * 2e-6 * ratio}
    probes = {}
    for string, near, far, shunt in (("top", 9, 13, 500e6), ("bottom", 49, 113, 300e6)):
        values = string_probes(near * 1.2e3, far * 1.2e3, shunt)
        probes.update(zip([f"{string}_{at}_{part}_ohm" for at in ("end", "mid") for part in ("near", "far")], values))
    assert source_sink_pct(v, probes) == pytest.approx(100 * (ratio - 1), abs=1e-9)


def test_source_sink_missing_probe_fails():
    probes = dict.fromkeys(PROBES, 1e4)
    del probes["bottom_mid_far_ohm"]
    with pytest.raises(MeasureError, match="bottom_mid_far_ohm"):
        source_sink_pct({"w_0": 0.9, "w_n318": 0.5, "w_p043": 0.954}, probes)
    with pytest.raises(MeasureError):
        string_resistance(4500, 0.0, 7159, -2659)


# start-up

def startup_waveform(final, start, tau=4e-6, ramp=10e-6, vdd=1.8, stop=200e-6):
    t = np.linspace(0.0, stop, int(round(stop / 10e-9)) + 1)
    vsrc = np.clip((t - 5e-6) / ramp, 0.0, 1.0) * vdd
    t0 = 5e-6 + ramp * min(1.62 / vdd, 1.0)
    span = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    return t, vsrc, span


@pytest.mark.parametrize("start", [0.6 * 0.4, 1.4 * 0.4])
def test_startup_first_order(start):
    # 40 % away at t0 and tau = 4 us: 0.4 exp(-x / tau) = 0.01 at x = tau ln 40 = 14.756 us,
    # the same from below and from above
    t, vsrc, span = startup_waveform(0.4, start)
    assert startup_time_us(t, vsrc, span, 1.8, 0.4) == pytest.approx(4 * math.log(40), abs=0.01)


def test_startup_slow_corner_trigger():
    # 1.62 V supply on a 100 us ramp: t0 is the ramp's end at 105 us, and the run stops exactly
    # 150 us later
    t, vsrc, span = startup_waveform(0.4, 0.0, ramp=100e-6, vdd=1.62, stop=255e-6)
    # from zero the band is reached at tau ln 100
    assert startup_time_us(t, vsrc, span, 1.62, 0.4) == pytest.approx(4 * math.log(100), abs=0.01)
    with pytest.raises(MeasureError, match="after t0"):
        startup_time_us(t[:-1000], vsrc[:-1000], span[:-1000], 1.62, 0.4)


def test_startup_false_state_fails():
    t, vsrc, span = startup_waveform(0.194, 0.0)
    with pytest.raises(MeasureError, match="false state"):
        startup_time_us(t, vsrc, span, 1.8, 0.194)
    with pytest.raises(MeasureError):
        startup_time_us(t, vsrc, span, 1.8, 0.4)


def test_startup_not_flat_fails():
    # a 100 us tail still moves 0.05 (e^-1.66 - e^-1.86) = 0.17 % over the last 20 us
    t, vsrc, _ = startup_waveform(0.4, 0.0)
    t0 = 14e-6
    span = np.where(t < t0, 0.0, 0.4 * (1 - 0.05 * np.exp(-(t - t0) / 100e-6)))
    with pytest.raises(MeasureError, match="moves"):
        startup_time_us(t, vsrc, span, 1.8, 0.3965)


def test_startup_va_disagrees_with_op():
    t, vsrc, span = startup_waveform(0.4, 0.0)
    va = np.full_like(t, 0.62)
    assert startup_time_us(t, vsrc, span, 1.8, 0.4, va=va, va_op=0.623) > 0
    with pytest.raises(MeasureError, match="va"):
        startup_time_us(t, vsrc, span, 1.8, 0.4, va=va, va_op=0.63)


# loop gain

def test_phase_margin_two_pole():
    # T = A0 / ((1 + jf/f1)(1 + jf/f2)). |T| = 1 where x = f^2 solves
    # x^2 / (f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0, which gives about 786 kHz, and
    # PM = 180 - atan(fc/f1) - atan(fc/f2), about 51.9 deg.
    a0, f1, f2 = 1000.0, 1e3, 1e6
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))

    freq = np.logspace(0, 9, 451)
    loop = a0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))
    margin, ugf = phase_margin_deg(freq, loop)
    assert margin == pytest.approx(expected, abs=0.1)
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert 50 < margin < 54

    with pytest.raises(MeasureError, match="sign"):
        phase_margin_deg(freq, -loop)


def test_phase_margin_three_crossings():
    # |T| falls through 1 near 7.5 kHz, comes back above it near 130 kHz and falls again near
    # 7.3 MHz, where the margin is the least (about 45 deg). The answer is found on the
    # closed-form T and its phase.
    poles, zeros = [1e3, 6e3, 2e6, 2e6, 2e6], [2e4, 2e4, 2e4]

    def loop(f):
        return 10 * np.prod([1 + 1j * f / z for z in zeros], axis=0) / np.prod([1 + 1j * f / p for p in poles], axis=0)

    def margin(f):
        return 180 + math.degrees(sum(math.atan(f / z) for z in zeros) - sum(math.atan(f / p) for p in poles))

    crossings = [brentq(lambda f: abs(loop(f)) - 1, low, high) for low, high in [(5e3, 1e4), (1e5, 2e5), (5e6, 1e7)]]
    expected = min(crossings, key=margin)
    assert expected == pytest.approx(7.34e6, rel=1e-2)

    freq = np.logspace(0, 9, 901)
    found, ugf = phase_margin_deg(freq, loop(freq))
    assert found == pytest.approx(margin(expected), abs=0.1)
    assert ugf == pytest.approx(expected, rel=2e-3)


# supply rejection and noise

def test_psrr():
    # 5 mV/V at DC is 46.02 dB, and a pole at 10 kHz adds 10 log10(101) = 20.04 dB at 100 kHz
    freq = np.logspace(0, 6, 121)
    h = 0.005 / (1 + 1j * freq / 1e4)
    assert psrr_db(freq, h) == pytest.approx(46.0206, abs=1e-3)
    assert psrr_db(freq, h, at=1e5) == pytest.approx(66.0638, abs=1e-2)
    with pytest.raises(MeasureError):
        psrr_db(freq, h, at=1e7)
    with pytest.raises(MeasureError):
        psrr_db(freq[40:], h[40:])


def test_white_noise():
    # 100 nV/sqrt(Hz) from 10 Hz to 1 MHz is 1e-7 sqrt(1e6 - 10) = 99.9995 uV rms, and 400 mV
    # over it is 72.041 dB. Ten times the density outside the band must not count.
    freq = np.logspace(0, 7, 71)
    density = np.where((freq > 9.99) & (freq < 1.0001e6), 1e-7, 1e-6)
    rms = integrated_noise_v(freq, density)
    assert rms == pytest.approx(99.9995e-6, rel=1e-5)
    assert snr_db(0.4, rms) == pytest.approx(72.0412, abs=1e-3)
    with pytest.raises(MeasureError):
        integrated_noise_v(freq[20:], density[20:])


def test_largest_noise_picks_device_totals(tmp_path):
    # a MOS total and its sources, a pnp and a resistor; the sources never count on their own
    (tmp_path / "noise_parts.txt").write_text(
        "onoise_total = 1.0e-04\n"
        "onoise_total.m.xa.msky130_fd_pr__nfet_01v8 = 4.0e-05\n"
        "onoise_total.m.xa.msky130_fd_pr__nfet_01v8.id = 3.9e-05\n"
        "onoise_total_q.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 2.5e-05\n"
        "onoise_total_q.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 2.4e-05\n"
        "onoise_total_r.xr.rbody = 3.0e-05\n"
        "onoise_total_r.xr.rbody_thermal = 3.0e-05\n")
    assert largest_noise(tmp_path / "noise_parts.txt", count=2) == [
        ("m.xa.msky130_fd_pr__nfet_01v8", 4.0e-05), ("r.xr.rbody", 3.0e-05)]
    assert [name for name, _ in largest_noise(tmp_path / "noise_parts.txt")][-1] == "q.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40"


# input files

def test_read_log_case():
    values = read_log(CASES / "measure_taps.log", ["va_v", "idd_ua", "v_w_p017", "idd"])
    assert values["va_v"] == 0.6312
    assert values["idd_ua"] == pytest.approx(61.30018)
    assert values["idd"] == pytest.approx(-6.130018e-05)


@pytest.mark.parametrize("text", [
    "va_v = 0.6x\n",
    "va_v = nan\n",
    "va_v = inf\n",
    "va_v = 1e999\n",
    "va_v = 0.63 volts\n",
    "va_v = 0.63\nva_v = 0.64\n",
    "va_vx = 0.63\n",
    "va_v = failed\n",
    "va_v =\n0.63\n",
])
def test_read_log_garbled(tmp_path, text):
    (tmp_path / "run.log").write_text("Circuit: garbled\n" + text)
    with pytest.raises(MeasureError):
        read_log(tmp_path / "run.log", ["va_v"])


def test_read_log_repeated_value_and_missing_file(tmp_path):
    (tmp_path / "run.log").write_text("va_v = 0.63\nva_v = 6.300000e-01\n")
    assert read_log(tmp_path / "run.log", ["va_v"]) == {"va_v": 0.63}
    with pytest.raises(MeasureError):
        read_log(tmp_path / "missing.log", ["va_v"])


@pytest.mark.parametrize("text", [
    "",
    " frequency span span\n 1.0e+00 1.0e-03 0.0e+00\n",
    " frequency span span\n 1.0e+00 1.0e-03 0.0e+00\n 1.0e+01 1.0e-03\n",
    " frequency span span\n 1.0e+00 1.0e-03 0.0e+00\n 1.0e+01 1.0e-03 x\n",
    " frequency span span\n 1.0e+00 1.0e-03 0.0e+00\n 1.0e+01 nan 0.0e+00\n",
    " 1.0e+00 1.0e-03 0.0e+00\n 1.0e+01 1.0e-03 0.0e+00\n",
])
def test_read_table_garbled(tmp_path, text):
    (tmp_path / "psrr.dat").write_text(text)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "psrr.dat")


def test_read_table_complex(tmp_path):
    (tmp_path / "psrr.dat").write_text(
        " frequency       span            span            vsrc\n"
        " 1.00000000e+00  3.00000000e-03 -4.00000000e-03  1.00000000e+00\n"
        " 1.00000000e+01  3.00000000e-03 -4.00000000e-03  1.00000000e+00\n")
    table = read_table(tmp_path / "psrr.dat")
    assert complex_column(table, "span")[1] == 0.003 - 0.004j
    with pytest.raises(MeasureError):
        complex_column(table, "vsrc")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.dat")


# command line

def test_cli_taps(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "measure_taps.log").read_text())
    done = run_cli("taps", tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert list(printed) == ["span_mv", "tap_err_pct", "func_err_pct", "v0_mv", "tap_err_p043_pct",
                             "tap_err_p039_pct", "tap_err_p017_pct", "tap_err_n097_pct"]
    assert printed["span_mv"] == pytest.approx(400.0)
    assert printed["tap_err_p017_pct"] == pytest.approx(0.25, abs=1e-4)
    assert printed["tap_err_pct"] == pytest.approx(0.25, abs=1e-4)
    assert printed["tap_err_n097_pct"] == pytest.approx(-0.1, abs=1e-4)
    assert abs(printed["tap_err_p043_pct"]) < 1e-4


def test_cli_taps_source_sink(tmp_path):
    # unshunted strings of 22k above and 162k below w_0: the case's 54.1346 mV and 400 mV give
    # (54.1346 / 22) / (400 / 162) - 1 = -0.3431 %
    lines = [f"{name} = {value:.6e}" for name, value in
             zip(PROBES, string_probes(9e3, 13e3, None) + string_probes(49e3, 113e3, None))]
    text = (CASES / "measure_taps.log").read_text() + "\n".join(lines) + "\n"
    (tmp_path / "run.log").write_text(text)
    done = run_cli("taps", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["isrc_isnk_pct"] == pytest.approx(-0.3431, abs=1e-3)

    (tmp_path / "run.log").write_text(text.replace("top_mid_near_ohm", "top_mid_nearer"))
    done = run_cli("taps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "top_mid_near_ohm" in done.stderr


def test_cli_garbled_log_fails(tmp_path):
    text = (CASES / "measure_taps.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("va_v = 6.312000e-01", "va_v = 0.6x"))
    done = run_cli("taps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "va_v" in done.stderr


def test_cli_dead_core_fails(tmp_path):
    text = (CASES / "measure_taps.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("idd_ua = 6.130018e+01", "idd_ua = 2.000000e-02"))
    done = run_cli("taps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_transient_fallback_fails(tmp_path):
    text = (CASES / "measure_taps.log").read_text()
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                      "Note: Transient op finished successfully\n" + text)
    done = run_cli("taps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "transient" in done.stderr


def test_cli_missing_dat_fails(tmp_path):
    (tmp_path / "run.log").write_text("va_v = 0.63\nidd_ua = 61.3\nspan_op_mv = 400.1\n")
    done = run_cli("drift", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "drift.dat" in done.stderr


def test_cli_psrr_and_noise(tmp_path):
    (tmp_path / "run.log").write_text("va_v = 0.63\nidd_ua = 61.3\nspan_op_mv = 400.0\n")
    freq = np.logspace(0, 7, 71)
    h = 0.005 / (1 + 1j * freq / 1e4)
    write_table(tmp_path / "psrr.dat", ["frequency", "span", "span"], [freq, h.real, h.imag])
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [freq, np.full_like(freq, 1e-7)])

    done = run_cli("psrr", tmp_path)
    assert done.returncode == 0, done.stderr
    # the least rejection from 100 kHz to 10 MHz is at 100 kHz, where the pole has just begun
    assert figures(done.stdout) == pytest.approx({"psrr_dc_db": 46.0206, "psrr_100k_db": 66.0638,
                                                  "psrr_hf_db": 66.0638, "psrr_hf_khz": 100.0}, abs=1e-2)

    done = run_cli("noise", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"snr_db": 72.0412, "noise_uv": 99.9995}, abs=1e-3)
    assert "estimate from .noise" in done.stderr


def test_cli_drift_descending_sweep_named(tmp_path):
    (tmp_path / "run.log").write_text("va_v = 0.72\nidd_ua = 66\nspan_op_mv = 400\n")
    temp = np.linspace(85.0, -20.0, 15)
    write_table(tmp_path / "drift.dat", ["temp-sweep", "span"], [temp, np.full_like(temp, 0.4)])
    done = run_cli("drift", tmp_path)
    assert done.returncode == 1
    assert "runs down from 85 to -20 C" in done.stderr

    write_table(tmp_path / "drift.dat", ["temp-sweep", "span"], [temp[::-1], np.full_like(temp, 0.4)])
    done = run_cli("drift", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"drift_ppm": 0.0}
