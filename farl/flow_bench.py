"""Flow bench: the trim register through the stock OpenROAD flow, its checks, slack and area,
and the logic testbenches on its routed netlist."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from farl import logic_bench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "farl_trim.mk"
DEFAULT_FOLDER = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "farl_trim" / "base"
CORNERS = ("slow", "fast")
THREADS = 2
TOOLS = ("make", "openroad", "yosys", "klayout", "iverilog", "vvp")

# the stock flow's own figures, and our reports from corners.tcl
ROUTE_METRICS = Path("logs") / STAGE / "5_2_route.json"
ROUTE_DRC = Path("reports") / STAGE / "5_route_drc.rpt"
ANTENNA_REPORT = Path("reports") / STAGE / "drt_antennas.log"
FINAL_METRICS = Path("logs") / STAGE / "6_report.json"
CORNER_REPORT = Path("reports") / STAGE / "6_corners.rpt"
UNCONSTRAINED_REPORT = Path("reports") / STAGE / "6_unconstrained.rpt"
DRC_REPORT = Path("reports") / STAGE / "6_drc.lyrdb"
GDS = Path("results") / STAGE / "6_final.gds"
NETLIST = Path("results") / STAGE / "6_final.v"
GATE_FOLDER = Path("gates")

# OpenSTA gives a worst slack near 1e39 ns when no path is timed, so a slack this large means nothing was.
UNTIMED_NS = 1e29

# The platform's KLayout deck sets its own thread count. We run a copy with one thread, since the
# machine's cores go to the ngspice runs.
DRC_THREADS = re.compile(r"^threads\(\d+\)\s*$", re.M)
DRC_DECK = Path("objects") / "farl_drc_one_thread.lydrc"

NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
SETUP_END = "end of check_setup"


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
        for side, value in zip(("setup", "hold"), slacks[corner]):
            if abs(value) >= UNTIMED_NS:
                raise FlowError(f"{corner} {side} slack is {value:g} ns, so no path was timed")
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


def parse_antennas(metrics, report):
    """Antenna violations after the router's last repair: the stock count, which must match the
    nets its report names."""
    count = metric(metrics, "detailedroute__antenna__violating__nets", "antenna violations")
    if count != int(count) or count < 0:
        raise FlowError(f"detailedroute__antenna__violating__nets is {count}, not a count")
    listed = len(re.findall(r"^\s*Net\b", report, re.M))
    if listed != count:
        raise FlowError(f"the router counts {int(count)} antenna violations but its report names {listed} nets")
    return int(count)


def parse_drc(text):
    """Markers in the KLayout report database, each with a category the deck defines."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a KLayout report database: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"the DRC report's root is {root.tag}, not report-database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError("the DRC report has no categories or no items section")
    names = {element.findtext("name", "").strip() for element in categories.iter("category")}
    markers = items.findall("item")
    for marker in markers:
        category = marker.findtext("category", "").strip().strip("'")
        if category not in names:
            raise FlowError(f"a DRC marker names category '{category}', which the report does not define")
    return len(markers)


def parse_unconstrained(text):
    """Endpoints with no required time and ports with no delay, from check_setup -verbose, whose
    every warning lists its items one a line below it."""
    lines = text.splitlines()
    if not lines or lines[-1].strip() != SETUP_END or sum(line.strip() == SETUP_END for line in lines) != 1:
        raise FlowError(f"the check_setup report does not end with '{SETUP_END}'")
    total = 0
    stated = None
    listed = 0
    for line in lines[:-1]:
        match = SETUP_WARNING.match(line.strip())
        if match:
            if stated is not None and listed != stated:
                raise FlowError(f"check_setup states {stated} but lists {listed}")
            stated = int(match.group(1))
            listed = 0
            total += stated
        elif line.startswith("  ") and line.strip() and stated is not None:
            listed += 1
        elif line.strip():
            raise FlowError(f"check_setup report line '{line.strip()}' is not understood")
    if stated is not None and listed != stated:
        raise FlowError(f"check_setup states {stated} but lists {listed}")
    return total


def load_json(path):
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_gates(folder):
    try:
        return logic_bench.read_gates(folder)
    except logic_bench.BenchError as error:
        raise FlowError(f"gate-level run: {error}") from None


def read_figures(folder):
    folder = Path(folder)
    for part in (ROUTE_METRICS, ROUTE_DRC, ANTENNA_REPORT, FINAL_METRICS, CORNER_REPORT, UNCONSTRAINED_REPORT,
                 DRC_REPORT, GDS, NETLIST):
        if not (folder / part).is_file():
            raise FlowError(f"{folder / part} is missing")

    route = load_json(folder / ROUTE_METRICS)
    violations = parse_violations(route, read_text(folder / ROUTE_DRC))
    antennas = parse_antennas(route, read_text(folder / ANTENNA_REPORT))
    drc = parse_drc(read_text(folder / DRC_REPORT))
    unconstrained = parse_unconstrained(read_text(folder / UNCONSTRAINED_REPORT))
    slacks = parse_corners(read_text(folder / CORNER_REPORT))
    gates = read_gates(folder / GATE_FOLDER)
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
        "drc_errors": drc,
        "antenna_violations": antennas,
        "unconstrained_endpoints": unconstrained,
        "slack_slow_ns": round(slacks["slow"][0], 4),
        "slack_fast_ns": round(slacks["fast"][0], 4),
        "hold_slack_slow_ns": round(slacks["slow"][1], 4),
        "hold_slack_fast_ns": round(slacks["fast"][1], 4),
        "gate_failures": gates,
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


def make(flow_home, folder, env, targets, log, *settings):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={THREADS}", *settings, *targets]
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"make {' '.join(targets)} exited {result.returncode}, see {log}: " + " | ".join(tail))
    return time.monotonic() - start


def one_thread_deck(flow_home, folder, env):
    """A copy of the platform's DRC deck (KLAYOUT_DRC_FILE) with threads(1), in the run folder."""
    query = subprocess.run(["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
                            "print-KLAYOUT_DRC_FILE"], capture_output=True, text=True, env=env)
    match = re.search(r"^KLAYOUT_DRC_FILE: *(\S+)\s*$", query.stdout, re.M)
    if query.returncode != 0 or not match:
        raise FlowError("the flow names no KLAYOUT_DRC_FILE for the platform")
    deck = Path(match.group(1))
    if not deck.is_file():
        raise FlowError(f"the platform's DRC deck {deck} is missing")
    copy = folder / DRC_DECK
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(one_thread(deck.read_text(), deck))
    return copy


def one_thread(text, deck):
    text, count = DRC_THREADS.subn("threads(1)", text)
    if count != 1:
        raise FlowError(f"the DRC deck {deck} sets its threads {count} times, not once")
    return text


def run_flow(folder):
    flow_home = check_setup()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ORFS skips any stage whose outputs exist, so every run starts from nothing.
    for part in ("logs", "reports", "results", "objects", GATE_FOLDER):
        shutil.rmtree(folder / part, ignore_errors=True)

    # A make above this one (make check) passes its -j and jobserver down, and ORFS's own
    # Makefile is not safe in parallel, so its stages run one after the other.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS")}
    env.setdefault("PDK_ROOT", "/opt/pdk")

    start = time.monotonic()
    seconds = make(flow_home, folder, env, ["finish"], folder / "flow.log")
    print(f"note: the flow ran in {seconds:.0f} s on {THREADS} threads in {folder}", file=sys.stderr)

    deck = one_thread_deck(flow_home, folder, env)
    seconds = make(flow_home, folder, env, ["drc"], folder / "drc.log", f"KLAYOUT_DRC_FILE={deck}")
    print(f"note: KLayout DRC ran in {seconds:.0f} s on one thread", file=sys.stderr)

    gate_start = time.monotonic()
    try:
        logic_bench.run_gates(folder / GATE_FOLDER, folder / NETLIST)
    except logic_bench.BenchError as error:
        raise FlowError(f"gate-level run: {error}") from None
    print(f"note: the gate-level testbenches ran in {time.monotonic() - gate_start:.0f} s; "
          f"the whole bench took {time.monotonic() - start:.0f} s", file=sys.stderr)
    return read_figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.flow_bench",
                                     description="Harden the trim register with the stock OpenROAD flow, "
                                                 "check the routed block and its netlist, and print its "
                                                 "violations, slack and area.")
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
