"""Model bench: fit the Verilog-A model to the transistors at one corner and judge it."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from farl import record
from farl.ladder import TAPS
from farl.ngspice import BenchError, run_ngspice
from farl.tapload import load_name
from farl.trim_bench import MID, TOP, code_params
from farl.measure import (MeasureError, box_drift_ppm, column, read_log, read_table, running_state,
                          running_sweep, scale, tap_errors, worst)

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "farl_model.va"

TNOM = 27.0
VNOM = 1.8
FIT_TEMPS = (-20.0, 32.5, 85.0)
SWEEP = (-20.0, 85.0, 7.5)
SUPPLY_ENDS = (1.62, 1.98)
SUPPLY_STEP = 0.01
SOURCE_OHMS = 10

# Load steps drawn from each tap. The ladder taps sit up to 200 kOhm from w_0, so 20 nA moves
# w_n318 by about 4 mV and keeps the sink well in saturation; w_0 is the buffer's output.
LOAD_STEP = {"w_p043": 20e-9, "w_p039": 20e-9, "w_p017": 20e-9, "w_0": 1e-6, "w_n097": 20e-9, "w_n318": 20e-9}

RATIO_TAPS = ["w_p043", "w_p039", "w_p017", "w_n097"]

# the two codes of each trim that the factor a step is fitted from, both trims at once
TRIM_CODES = {"lo": 0, "hi": TOP}
CODE_PINS = list(code_params(MID, MID))
TRANSISTOR_NAMES = ["va_v", "idd_ua", "vdd_node"] + ["v_" + tap for tap in TAPS]


# decks

def supply_points(vdd):
    return sorted({round(v, 4) for v in (SUPPLY_ENDS[0], vdd, SUPPLY_ENDS[1])})


def _print(name, expression):
    # print keeps numdgt's digits, where echo gives six and loses the small steps
    return [f"let {name} = {expression}", f"print {name}"]


def _print_op(prefix):
    lines = _print(f"{prefix}va_v", "v(xdut.va)") + _print(f"{prefix}idd_ua", "-i(vsrc) * 1e6")
    lines += _print(f"{prefix}vdd_node", "v(vdd)")
    for tap in TAPS:
        lines += _print(f"{prefix}v_{tap}", f"v({tap})")
    return lines


def _sweeps(vdd, prefix):
    lines = []
    for point in supply_points(vdd):
        lines += [f"alter vsrc dc={point}",
                  f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                  "let span = v(w_0) - v(w_n318)",
                  "let idd = -i(vsrc)",
                  f"wrdata {prefix}_{point * 1000:.0f}.dat span idd " + " ".join(f"v({tap})" for tap in TAPS)]
    lines.append(f"alter vsrc dc={vdd}")
    return lines


def transistor_deck(header, netlist, vdd):
    loads = [f"Iload_{tap} {tap} 0 dc 0" for tap in TAPS]
    tapload = [f"Xl{index} {tap} 0 {load_name(tap)}" for index, tap in enumerate(TAPS, 1)]
    control = ["set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
               f"option temp={TNOM}", "op", *_print_op("")]

    # output resistance, one tap at a time
    for tap in TAPS:
        control += [f"alter iload_{tap} dc={LOAD_STEP[tap]:g}", "op",
                    *_print(f"load_{tap}", f"v({tap})"), f"alter iload_{tap} dc=0"]

    # supply steps at 27 C
    for sign, name in ((1, "up"), (-1, "down")):
        control += [f"alter vsrc dc={vdd + sign * SUPPLY_STEP:.4f}", "op", *_print_op(f"{name}_")]
    control.append(f"alter vsrc dc={vdd}")

    control += _sweeps(vdd, "transistor")

    # both trims at their end codes, at 27 C
    for name, code in TRIM_CODES.items():
        params = code_params(code, code)
        control += [f"alterparam {pin}={params[pin]}" for pin in CODE_PINS]
        control += ["reset", f"option temp={TNOM}", f"alter vsrc dc={vdd}", "op", *_print_op(f"{name}_")]
    return "\n".join([
        "FARL transistors for the model fit",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'tapload.sp'}",
        f".include {ROOT / 'design' / 'farl.sp'}",
        "",
        f"Vsrc src 0 {vdd}",
        f"Rsrc src vdd {SOURCE_OHMS}",
        # en high; the code pins follow vdd or vss through a source of gain 1 or 0, mid-scale first
        ".param " + " ".join(f"{pin}={bit}" for pin, bit in code_params(MID, MID).items()),
        "Xdut vdd 0 " + " ".join(TAPS) + " vdd " + " ".join(CODE_PINS) + " farl",
        *(f"E{pin} {pin} 0 vdd 0 {{{pin}}}" for pin in CODE_PINS),
        *tapload,
        *loads,
        "",
        ".control", *control, ".endc", ".end", ""])


def model_deck(osdi, params, card, vdd, corner_temp):
    control = ["set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", f"pre_osdi {osdi}"]
    for name, temp in (("nom", TNOM), ("corner", corner_temp)):
        control += [f"option temp={temp}", "op"]
        for tap in TAPS:
            control += _print(f"{name}_v_{tap}", f"v({tap})")
    control += _sweeps(vdd, "model")
    return "\n".join([
        "FARL model against temperature and supply",
        f".include {params}",
        "",
        f"Vsrc src 0 {vdd}",
        f"Rsrc src vdd {SOURCE_OHMS}",
        # en high and both trim codes at mid-scale (100000), tied to the supply
        "Nmodel vdd 0 " + " ".join(TAPS) + f" vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 {card}",
        "",
        ".control", *control, ".endc", ".end", ""])


# fit

def read_sweep(path):
    table = read_table(path)
    temp = scale(table, "temp-sweep")
    data = {"span": column(table, "span"), "idd": column(table, "idd")}
    for tap in TAPS:
        data[tap] = column(table, f"v({tap})")
    step = SWEEP[2]
    expected = np.arange(SWEEP[0], SWEEP[1] + step / 2, step)
    if len(temp) != len(expected) or np.max(np.abs(temp - expected)) > 1e-6:
        raise BenchError(f"{path.name} does not hold the sweep {SWEEP[0]:g} to {SWEEP[1]:g} C")
    return expected, data


def fit_points(sweep_temp):
    """Indices of the fit temperatures in the sweep."""
    return [int(np.argmin(np.abs(sweep_temp - t))) for t in FIT_TEMPS]


def fit_quadratic(temp, value, dv, slope):
    """value(T) = x0 (1 + xa dT + xb dT^2)(1 + slope dv) through three points."""
    dt = np.asarray(temp) - TNOM
    flat = np.asarray(value) / (1 + slope * np.asarray(dv))
    x0, xa, xb = np.linalg.solve(np.column_stack([np.ones(3), dt, dt ** 2]), flat)
    if not x0 > 0:
        raise BenchError("the fit gives no positive value at 27 C")
    return x0, xa / x0, xb / x0


def fit_parameters(values, sweep_temp, sweep):
    """Model parameters from the 27 C operating points, the steps and the corner's sweep."""
    nominal = {tap: values["v_" + tap] for tap in TAPS}
    span = nominal["w_0"] - nominal["w_n318"]
    up = {tap: values["up_v_" + tap] for tap in TAPS}
    down = {tap: values["down_v_" + tap] for tap in TAPS}
    dvdd = values["up_vdd_node"] - values["down_vdd_node"]
    if not dvdd > 0:
        raise BenchError("the supply step did not reach the supply node")
    p = ((up["w_0"] - up["w_n318"]) - (down["w_0"] - down["w_n318"])) / dvdd / span
    v0p = (up["w_0"] - down["w_0"]) / dvdd / nominal["w_0"]

    index = fit_points(sweep_temp)
    dv = sweep["vdd_node"][index] - VNOM
    s0, a, b = fit_quadratic(FIT_TEMPS, sweep["span"][index], dv, p)
    v00, v0a, v0b = fit_quadratic(FIT_TEMPS, sweep["w_0"][index], dv, v0p)

    params = {"s0": s0, "a": a, "b": b, "p": p, "v00": v00, "v0a": v0a, "v0b": v0b, "v0p": v0p}
    for tap in RATIO_TAPS:
        params["r_" + tap[2:]] = (nominal[tap] - nominal["w_0"]) / span
    for tap in TAPS:
        drop = nominal[tap] - values["load_" + tap]
        if not drop > 0:
            raise BenchError(f"the load step on {tap} did not pull it down")
        params["ro_" + tap[2:]] = drop / LOAD_STEP[tap]
    gdd = (values["up_idd_ua"] - values["down_idd_ua"]) * 1e-6 / dvdd
    params["idd0"] = values["idd_ua"] * 1e-6 - gdd * (values["vdd_node"] - VNOM)
    params["gdd"] = gdd

    # trim factor a code step, from the end codes; both trims are linear in the code
    steps = TRIM_CODES["hi"] - TRIM_CODES["lo"]
    spans = {name: values[f"{name}_v_w_0"] - values[f"{name}_v_w_n318"] for name in TRIM_CODES}
    params["ks"] = (spans["hi"] - spans["lo"]) / steps / span
    params["kv"] = (values["hi_v_w_0"] - values["lo_v_w_0"]) / steps / nominal["w_0"]
    if not (params["ks"] > 0 and params["kv"] > 0):
        raise BenchError("a trim code step does not raise its figure")
    return params


def parameter_card(corner, params):
    body = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return "\n".join([
        f"* FARL model parameters at corner {corner}, fitted to the extracted core by",
        "* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi",
        "* (openvaf model/farl_model.va) with pre_osdi before this card.",
        f".model farl_{corner} farl_model",
        *("+ " + line for line in _wrap(body)), ""])


def _wrap(text, width=90):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) > width:
            lines.append(line)
            line = ""
        line = f"{line} {word}".strip()
    return lines + [line]


# figures

def compare(sweep_temp, transistor, model):
    """Worst span error away from the fit points, and the gap between box drifts, over every
    supply point."""
    check = np.ones(len(sweep_temp), dtype=bool)
    check[fit_points(sweep_temp)] = False
    errors, gaps = [], []
    for point in transistor:
        if point not in model:
            raise BenchError(f"the model has no sweep at {point} V")
        span_t, span_m = transistor[point]["span"], model[point]["span"]
        errors.append(worst(100 * (span_m[check] / span_t[check] - 1))[1])
        gaps.append(box_drift_ppm(sweep_temp, span_m) - box_drift_ppm(sweep_temp, span_t))
    return {"model_err_pct": abs(worst(errors)[1]), "model_drift_gap_ppm": abs(worst(gaps)[1]),
            "model_points": int(check.sum()) * len(transistor)}


def write_taps(path, taps):
    path.write_text("".join(f"{tap} = {taps[tap]:.9g}\n" for tap in TAPS))


def compile_model(folder, source=SOURCE):
    osdi = Path(folder) / "farl_model.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf could not compile {Path(source).name}: {result.stdout}{result.stderr}")
    return osdi


def simulate_transistors(folder, header, netlist, vdd):
    log = run_ngspice(folder, "transistors.sp", transistor_deck(header, netlist, vdd))
    names = list(TRANSISTOR_NAMES) + [f"load_{tap}" for tap in TAPS]
    names += [f"{step}_{name}" for step in ("up", "down", *TRIM_CODES) for name in TRANSISTOR_NAMES]
    values = read_log(log, names)
    for prefix in ("", *(f"{name}_" for name in TRIM_CODES)):
        running_state({"va_v": values[f"{prefix}va_v"], "idd_ua": values[f"{prefix}idd_ua"],
                       "span_mv": (values[f"{prefix}v_w_0"] - values[f"{prefix}v_w_n318"]) * 1e3})

    transistor = {}
    for point in supply_points(vdd):
        sweep_temp, data = read_sweep(folder / f"transistor_{point * 1000:.0f}.dat")
        running_sweep(data["span"], f"in the sweep at {point} V")
        data["vdd_node"] = point - data["idd"] * SOURCE_OHMS
        transistor[point] = data
    return values, sweep_temp, transistor


def judge(folder, osdi, card, corner, vdd, temp, sweep_temp, transistor):
    """Run the compiled model with a parameter card at the transistors' points and give the
    figures."""
    log = run_ngspice(folder, "model.sp", model_deck(osdi, card, f"farl_{corner}", vdd, temp))
    values = read_log(log, [f"{at}_v_{tap}" for at in ("nom", "corner") for tap in TAPS])
    model = {point: read_sweep(folder / f"model_{point * 1000:.0f}.dat")[1] for point in transistor}
    figures = compare(sweep_temp, transistor, model)

    nominal = tap_errors({tap: values[f"nom_v_{tap}"] for tap in TAPS})
    figures["model_tap_err_pct"] = nominal["tap_err_pct"]

    # record, on the kernel of the model's taps at the corner's own temperature
    write_taps(folder / "model_taps.txt", {tap: values[f"corner_v_{tap}"] for tap in TAPS})
    shift, _ = record.zc_shift(record.kernel_from_taps(record.read_taps(folder / "model_taps.txt")))
    figures["zc_shift_px"] = abs(shift)
    return figures


def run(folder, header, netlist, corner, vdd, temp):
    folder = Path(folder)
    osdi = compile_model(folder)
    values, sweep_temp, transistor = simulate_transistors(folder, header, netlist, vdd)

    params = fit_parameters(values, sweep_temp, transistor[round(vdd, 4)])
    card = folder / f"farl_model_{corner}.inc"
    card.write_text(parameter_card(corner, params))
    return judge(folder, osdi, card, corner, vdd, temp, sweep_temp, transistor)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.model_bench",
                                     description="Fit the model at one corner and print its figures.")
    parser.parse_args(argv)
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP")}
    except KeyError as error:
        print(f"farl.model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(env["DIR"], env["HEADER"], env["NETLIST"], env["CORNER"],
                      float(env["VDD"]), float(env["TEMP"]))
    except (BenchError, MeasureError, record.RecordError) as error:
        print(f"farl.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
