"""Flow bench: the trim register through the stock OpenROAD flow, its violations, slack and area."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "farl_trim.mk"
DEFAULT_FOLDER = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "farl_trim" / "base"
CORNERS = ("slow", "fast")
THREADS = 2
TOOLS = ("make", "openroad", "yosys", "klayout")

# the stock flow's own figures, and our per-corner report from corners.tcl
ROUTE_METRICS = Path("logs") / STAGE / "5_2_route.json"
ROUTE_DRC = Path("reports") / STAGE / "5_route_drc.rpt"
FINAL_METRICS = Path("logs") / STAGE / "6_report.json"
CORNER_REPORT = Path("reports") / STAGE / "6_corners.rpt"
GDS = Path("results") / STAGE / "6_final.gds"

NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class FlowError(Exception):
    """The flow failed or left a figure unread, so the run is void."""


def number(text, what):
    if not NUMBER.match(text):
        raise FlowError(f"{what} is '{text}', not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def parse_corners(text):
    """{corner: (setup, hold)} in ns from 6_corners.rpt, which must hold every corner once."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise FlowError("the corner report has no 'corner setup_ns hold_ns' header")
    slacks = {}
    for words in lines[1:]:
        if len(words) != 3:
            raise FlowError(f"corner report line '{' '.join(words)}' is not corner, setup and hold")
        corner, setup, hold = words
        if corner in slacks:
            raise FlowError(f"the corner report gives {corner} twice")
        slacks[corner] = (number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack"))
    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"the corner report has no {corner} corner")
    return slacks


def metric(metrics, key, what):
    if key not in metrics:
        raise FlowError(f"the metrics have no {key} ({what})")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} is {value!r}, not a number")
    return value


def parse_violations(metrics, report):
    """Detailed-route violations: the router's count, which must match the entries in its report."""
    count = metric(metrics, "detailedroute__route__drc_errors", "detailed-route violations")
    if count != int(count) or count < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {count}, not a count")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count:
        raise FlowError(f"the router counts {int(count)} violations but its report lists {listed}")
    return int(count)


def load_json(path):
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_figures(folder):
    folder = Path(folder)
    for part in (ROUTE_METRICS, ROUTE_DRC, FINAL_METRICS, CORNER_REPORT, GDS):
        if not (folder / part).is_file():
            raise FlowError(f"{folder / part} is missing")

    violations = parse_violations(load_json(folder / ROUTE_METRICS), read_text(folder / ROUTE_DRC))
    slacks = parse_corners(read_text(folder / CORNER_REPORT))
    final = load_json(folder / FINAL_METRICS)
    die = metric(final, "finish__design__die__area", "die area")
    cells = metric(final, "finish__design__instance__area__stdcell", "standard-cell area")

    # Our corner report and the stock metric come from the same session and must agree.
    for side, key, index in (("setup", "finish__timing__setup__ws", 0), ("hold", "finish__timing__hold__ws", 1)):
        worst = min(slack[index] for slack in slacks.values())
        stock = metric(final, key, f"worst {side} slack")
        if abs(worst - stock) > 1e-3:
            raise FlowError(f"worst {side} slack {worst:.4f} ns over the corners, but {key} is {stock:.4f}")

    return {
        "routing_violations": violations,
        "slack_slow_ns": round(slacks["slow"][0], 4),
        "slack_fast_ns": round(slacks["fast"][0], 4),
        "hold_slack_slow_ns": round(slacks["slow"][1], 4),
        "hold_slack_fast_ns": round(slacks["fast"][1], 4),
        "area_um2": round(die, 2),
        "cell_area_um2": round(cells, 2),
    }


def check_setup():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    if not lib.is_dir():
        raise FlowError(f"no sky130_fd_sc_hd Liberty under {lib}")
    return Path(flow_home)


def run_flow(folder):
    flow_home = check_setup()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ORFS skips any stage whose outputs exist, so every run starts from nothing.
    for part in ("logs", "reports", "results", "objects"):
        shutil.rmtree(folder / part, ignore_errors=True)

    # A make above this one (make check) passes its -j and jobserver down, and ORFS's own
    # Makefile is not safe in parallel, so its stages run one after the other.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS")}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={THREADS}", "finish"]
    log = folder / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"the flow exited {result.returncode}, see {log}: " + " | ".join(tail))
    print(f"note: the flow ran in {seconds:.0f} s on {THREADS} threads in {folder}", file=sys.stderr)
    return read_figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.flow_bench",
                                     description="Harden the trim register with the stock OpenROAD flow "
                                                 "and print its violations, slack and area.")
    parser.add_argument("--out", help="run folder, the flow's WORK_HOME (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--read", metavar="FOLDER", help="read the figures of a finished run without running")
    args = parser.parse_args(argv)

    try:
        if args.read:
            figures = read_figures(args.read)
        else:
            figures = run_flow(args.out or os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    except (FlowError, OSError) as error:
        print(f"farl.flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
