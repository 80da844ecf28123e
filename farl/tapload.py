"""Small-signal capacitance of each tap's load over the tap's own range, at every corner."""

import argparse
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from farl.ladder import TAPS, WEIGHTS
from farl.measure import MeasureError, read_log
from farl.ngspice import BenchError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
LOAD = ROOT / "benches" / "tapload.sp"

# The trim's end codes and the corners move V0 by up to 3.5 % and the span to 380 or 420 mV,
# which takes w_n318 down to 0.449 V and w_p043 up to 0.988 V.
V0 = 0.9
V0_SWING = 0.035
SPAN_RANGE = (0.380, 0.420)
W_SCALE = 0.318310

POINTS = 5
FREQUENCY = 100e3

TARGET_PF = 1.0


def tap_range(tap):
    ends = [V0 * (1 + sign * V0_SWING) + WEIGHTS[tap] / W_SCALE * span for sign in (-1, 1) for span in SPAN_RANGE]
    return min(ends), max(ends)


def load_name(tap):
    return "farl_tapload_" + tap.removeprefix("w_")


def corners():
    found = tomllib.loads((ROOT / "signoff" / "farl.limits.toml").read_text()).get("corner", [])
    if not found:
        raise BenchError("signoff/farl.limits.toml has no corners")
    return {corner["name"]: corner for corner in found}


def corner_models(corner):
    """The kit's combined model files for one corner, nominal, mismatch off."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"

    files = [combined / "continuous" / f"parameters_fet_{process}.spice",
             combined / "continuous" / f"parameters_res_{res}.spice",
             combined / "continuous" / f"parameters_cap_{cap}.spice"]
    files += [combined / "continuous" / f"models_{group}.spice"
              for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [combined / "corners" / f"{process}.spice",
              combined / "corners" / process / "specialized_cells.spice",
              combined / "rescap" / f"{rescap}.spice",
              combined / "rescap" / f"{rescap}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"kit files missing: {', '.join(missing)}")

    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return switches + [f".include {path}" for path in files]


def voltages(tap, points=POINTS):
    low, high = tap_range(tap)
    return [low + (high - low) * index / (points - 1) for index in range(points)]


def point_name(tap, index):
    return f"c_{tap.removeprefix('w_')}_{index}"


def deck(corner, loads, points=POINTS):
    """Each load on a source of its own at each voltage; the capacitance is the source's
    imaginary current over omega at one frequency."""
    lines = [f"FARL tap loads at {corner['name']}", *corner_models(corner), f".include {LOAD}",
             f".temp {corner['temp']:g}", ""]
    control = ["set num_threads=1", "set numdgt=10", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for tap, subckt in loads.items():
        for index, volts in enumerate(voltages(tap, points)):
            name = point_name(tap, index)
            lines += [f"V{name} n_{name} 0 dc {volts:.4f} ac 1", f"X{name} n_{name} 0 {subckt}"]
            control += [f"let {name} = -imag(i(v{name})) / (2 * pi * {FREQUENCY:g}) * 1e12", f"print {name}"]
    return "\n".join([*lines, "", ".control", *control, ".endc", ".end", ""])


def measure(folder, corner, loads, points=POINTS):
    """Capacitance in pF of each load at each of its points, {tap: [(volts, pF), ...]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = run_ngspice(folder, f"tapload_{corner['name']}.sp", deck(corner, loads, points))
    names = [point_name(tap, index) for tap in loads for index in range(points)]
    values = read_log(log, names)
    found = {}
    for tap in loads:
        found[tap] = [(volts, values[point_name(tap, index)]) for index, volts in enumerate(voltages(tap, points))]
        bad = [pf for _, pf in found[tap] if not (math.isfinite(pf) and pf > 0)]
        if bad:
            raise BenchError(f"{tap}: capacitance {bad[0]} pF is not a positive number")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.tapload",
                                     description="Capacitance of each tap's load over its range at every corner.")
    parser.add_argument("--out", help="run folder (default: a temporary one)")
    parser.add_argument("--subckt", help="one subcircuit on every tap instead of each tap's own")
    args = parser.parse_args(argv)

    loads = {tap: args.subckt or load_name(tap) for tap in TAPS}
    folder = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="tapload_"))
    worst = {}
    try:
        for name, corner in corners().items():
            for tap, points in measure(folder / name, corner, loads).items():
                print(f"{name:8s} {tap:7s} " + "  ".join(f"{volts:.3f} V {pf:.3f} pF" for volts, pf in points))
                worst[tap] = min(worst.get(tap, math.inf), *(pf for _, pf in points))
    except (BenchError, MeasureError) as error:
        print(f"farl.tapload: {error}", file=sys.stderr)
        return 1
    for tap in TAPS:
        print(f"{tap}_min_pf = {worst[tap]:.4f}")
    short = [tap for tap in TAPS if worst[tap] < TARGET_PF]
    if short:
        print(f"farl.tapload: below {TARGET_PF:g} pF: {', '.join(short)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
