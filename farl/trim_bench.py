"""Trim bench: pick both codes for one sample at 27 C and 1.8 V, judge them there and at the corner."""

import argparse
import os
import sys
from pathlib import Path

from farl.ladder import TAPS
from farl.measure import MeasureError, read_log, running_state
from farl.ngspice import BenchError, run_ngspice
from farl.tapload import load_name

ROOT = Path(__file__).resolve().parent.parent

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SOURCE_OHMS = 10
SPAN_TARGET_MV = 400.0
V0_TARGET_MV = 900.0

BITS = 6
MID = 1 << (BITS - 1)
TOP = (1 << BITS) - 1

# The code steps at tt, as percent of the mid-scale value (trim_steps bench). The DACs are linear
# in the code, so the code that lands nearest the target is the rounded ratio of error to step.
SPAN_STEP_PCT = 0.1370
V0_STEP_PCT = 0.1019

FIGURES = ("span_mv", "v0_mv", "va_v", "idd_ua")


def pick(measured_mv, target_mv, step_pct):
    """The code whose known step brings the measured value nearest the target, from mid-scale."""
    if not measured_mv > 0:
        raise BenchError(f"the measured value {measured_mv:g} mV is not positive")
    if not step_pct > 0:
        raise BenchError(f"the step {step_pct:g} % is not positive")
    steps = round((target_mv / measured_mv - 1) * 100 / step_pct)
    return min(TOP, max(0, MID + steps))


def bits(code):
    if not 0 <= code <= TOP:
        raise BenchError(f"code {code} is outside 0 to {TOP}")
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


def code_params(span_code, v0_code):
    """Parameters that tie each code pin to vdd (1) or vss (0), MSB first."""
    params = {f"span_b{BITS - 1 - index}": bit for index, bit in enumerate(bits(span_code))}
    params.update({f"v0_b{BITS - 1 - index}": bit for index, bit in enumerate(bits(v0_code))})
    return params


def _print_point(name):
    lines = []
    for figure, expression in (("span_mv", "(v(w_0) - v(w_n318)) * 1e3"), ("v0_mv", "v(w_0) * 1e3"),
                               ("va_v", "v(xdut.va)"), ("idd_ua", "-i(vsrc) * 1e6")):
        lines += [f"let {name}_{figure} = {expression}", f"print {name}_{figure}"]
    return lines


def trim_deck(header, netlist, span_code, v0_code, points, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """Operating points at mid-scale (at temp and vdd), then at the given code pair, each (name,
    temperature, supply), then at mid-scale again. The code pins follow vdd or vss through a controlled source
    of gain 1 or 0, and the codes change by alterparam and reset, which keep the sample's mismatch."""
    pins = [f"span_b{bit}" for bit in reversed(range(BITS))] + [f"v0_b{bit}" for bit in reversed(range(BITS))]
    mid, picked = code_params(MID, MID), code_params(span_code, v0_code)
    control = ["set num_threads=1", "set numdgt=10",
               f"option temp={temp:g}", f"alter vsrc dc={vdd:g}", "op", *_print_point("at_mid")]
    if points:
        control += [f"alterparam {pin}={picked[pin]}" for pin in pins] + ["reset"]
    for name, point_temp, point_vdd in points:
        control += [f"option temp={point_temp:g}", f"alter vsrc dc={point_vdd:g}", "op", *_print_point(name)]

    # back to mid-scale through one more reset, so the same-sample guard covers the resets
    if points:
        control += [f"alterparam {pin}={mid[pin]}" for pin in pins] + ["reset"]
        control += [f"option temp={temp:g}", f"alter vsrc dc={vdd:g}", "op", *_print_point("back_at_mid")]
    return "\n".join([
        "FARL trim, one code pair",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'tapload.sp'}",
        f".include {ROOT / 'design' / 'farl.sp'}",
        "",
        ".param " + " ".join(f"{pin}={mid[pin]}" for pin in pins),
        f"Vsrc src 0 {vdd:g}",
        f"Rsrc src vdd {SOURCE_OHMS}",
        "Xdut vdd 0 " + " ".join(TAPS) + " vdd " + " ".join(pins) + " farl",
        *(f"E{pin} {pin} 0 vdd 0 {{{pin}}}" for pin in pins),
        *(f"Xl{index} {tap} 0 {load_name(tap)}" for index, tap in enumerate(TAPS, 1)),
        "",
        ".control", *control, ".endc", ".end", ""])


def read_point(log, name):
    values = read_log(log, [f"{name}_{figure}" for figure in FIGURES])
    point = {figure: values[f"{name}_{figure}"] for figure in FIGURES}
    running_state(point)
    return point


def run(folder, header, netlist, corner_temp, corner_vdd):
    folder = Path(folder)

    # the sample as it comes, both codes at mid-scale
    log = run_ngspice(folder, "mid.sp", trim_deck(header, netlist, MID, MID, []))
    mid = read_point(log, "at_mid")

    span_code = pick(mid["span_mv"], SPAN_TARGET_MV, SPAN_STEP_PCT)
    v0_code = pick(mid["v0_mv"], V0_TARGET_MV, V0_STEP_PCT)

    # the picked codes, judged where they were picked and at the corner
    points = [("at_trim", TRIM_TEMP, TRIM_VDD), ("at_corner", corner_temp, corner_vdd)]
    log = run_ngspice(folder, "trimmed.sp", trim_deck(header, netlist, span_code, v0_code, points))
    trimmed, corner = read_point(log, "at_trim"), read_point(log, "at_corner")

    # Both decks carry the same header and netlist, so ngspice draws the same mismatch in each,
    # and alterparam with reset keeps it. The second deck's mid-scale points before its first
    # reset and after its last one show both.
    for name, where in (("at_mid", "before its first reset"), ("back_at_mid", "after its last reset")):
        again = read_point(log, name)
        for figure in ("span_mv", "v0_mv"):
            if abs(again[figure] - mid[figure]) > 1e-6 * abs(mid[figure]):
                raise BenchError(f"the second deck's mid-scale {figure} {where} is {again[figure]:.6f}, "
                                 f"not {mid[figure]:.6f}: the sample changed")
    return {"span_mid_mv": mid["span_mv"], "v0_mid_mv": mid["v0_mv"],
            "span_code": span_code, "v0_code": v0_code,
            "span_trim_mv": trimmed["span_mv"], "v0_trim_mv": trimmed["v0_mv"],
            "span_corner_mv": corner["span_mv"], "v0_corner_mv": corner["v0_mv"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.trim_bench",
                                     description="Trim one sample at 27 C and 1.8 V and print its figures.")
    parser.parse_args(argv)
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP")}
    except KeyError as error:
        print(f"farl.trim_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(env["DIR"], env["HEADER"], env["NETLIST"], float(env["TEMP"]), float(env["VDD"]))
    except (BenchError, MeasureError) as error:
        print(f"farl.trim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
