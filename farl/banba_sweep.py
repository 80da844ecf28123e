"""Unit counts of R1 and R0 for a flat span: the kit's pnp in an ideal Banba loop.

The loop is a behavioural current source forced by a high-gain amplifier, so only
Q1, the eight Q2 and the res_high_po units are real. The span is taken as
k x 162 units x I, with the unit's resistance measured at each temperature, which
is what the ladder makes of the leg current.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from farl.measure import box_drift_ppm

UNIT = "sky130_fd_pr__res_high_po w=1.41 l=4.15"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
TEMPS = (-20, -10, 0, 10, 20, 27, 40, 50, 60, 70, 85)


def string(name, top, bottom, count):
    nodes = [top] + [f"{name}{index}" for index in range(1, count)] + [bottom]
    return [f"XR{name}{index} {nodes[index]} {nodes[index + 1]} 0 {UNIT}" for index in range(count)]


def deck(n1, n0, corner):
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"banba sweep n1={n1} n0={n0}", f".lib {lib} {corner}",
             "B1 0 va i=v(ctl)*1e-6", "B2 0 vb i=v(ctl)*1e-6", "Eamp ctl 0 va vb 1e7",
             f"XQ1 0 0 va {PNP}"]
    lines += [f"XQ2_{index} 0 0 vq {PNP}" for index in range(8)]
    lines += string("a", "va", "0", n1) + string("b", "vb", "0", n1) + string("z", "vb", "vq", n0)
    lines += ["Iu 0 ru 1u", f"XRu ru 0 0 {UNIT}",
              # the loop also has its low-current solution, so every point starts near the running one
              ".nodeset v(va)=0.78 v(vb)=0.78 v(ctl)=10 v(vq)=0.73",
              ".control", "set num_threads=1"]
    for temp in TEMPS:
        lines += [f"set temp = {temp}", "op", f'echo "point {temp} $&v(ctl) $&v(ru) $&v(va)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(n1, n0, k, corner="tt"):
    with tempfile.TemporaryDirectory(prefix="farl_banba_") as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(folder, "run.sp").write_text(deck(n1, n0, corner))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or len(points) != len(TEMPS):
        raise RuntimeError(f"ngspice failed for n1={n1} n0={n0}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    temp, current_ua, unit_v, va = (np.array(column, dtype=float) for column in zip(*points))
    span = k * 162 * current_ua * 1e-6 * (unit_v / 1e-6)
    return temp, span, va


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.banba_sweep")
    parser.add_argument("--n0", type=int, default=10)
    parser.add_argument("--n1", type=int, nargs="+", default=[88, 90, 92, 94, 97, 100])
    parser.add_argument("--k", type=float, default=3 / 16)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    print(f"corner {args.corner}, n0 = {args.n0}, k = {args.k:.4f}")
    print(" n1   span at 27 C (mV)   drift (ppm/C)   va at -20 and 85 C (V)")
    for n1 in args.n1:
        temp, span, va = run(n1, args.n0, args.k, args.corner)
        print(f"{n1:3d}   {span[list(temp).index(27)] * 1e3:10.1f}   {box_drift_ppm(temp, span):14.1f}"
              f"   {va[0]:.3f} {va[-1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
