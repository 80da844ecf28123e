"""Logic bench: the trim register's Icarus testbenches, run once, their failures counted."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "farl_trim.sv"
BENCHES = ROOT / "benches" / "logic"

# top module, then its own sources; the register (RTL or a netlist) comes last
TESTBENCHES = {
    "farl_trim_tb": [BENCHES / "farl_trim_tb.sv"],
    "farl_trim_reset_tb": [BENCHES / "farl_trim_reset_tb.sv"],
}
RESET_BENCH = "farl_trim_reset_tb"

# Every count a testbench must reach, so a loop cut short voids the run.
EXPECTED = {
    "farl_trim_tb": {"words": 192, "loads": 384, "checks": 769},
    "farl_trim_reset_tb": {"loads": 14, "checks": 60},
}

# The kit's cell models for a gate-level run: functional UDPs with a 1 ns clock-to-output and no
# power pins, as the flow writes its netlist.
CELL_MODELS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
GATE_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]

RESULT = re.compile(r"^RESULT (\S+) (.*)$")
FAIL = re.compile(r"^FAIL ")


class BenchError(Exception):
    """A testbench can't give its count, so the run is void."""


def parse(text, top, expected=None):
    """Checks and failures from one testbench's output. Its last word is a line
    'RESULT top [name count ...] checks N failures N', and it prints one FAIL line a failure.
    Each count in expected (by default the testbench's own in EXPECTED) must be reached exactly."""
    results = [match for match in map(RESULT.match, text.splitlines()) if match]
    if not results:
        raise BenchError(f"{top} printed no RESULT line")
    if len(results) > 1:
        raise BenchError(f"{top} printed {len(results)} RESULT lines")
    name, rest = results[0].groups()
    if name != top:
        raise BenchError(f"the RESULT line names {name}, not {top}")

    words = rest.split()
    if len(words) % 2:
        raise BenchError(f"{top}: the RESULT line '{rest}' is not name and count pairs")
    counts = {}
    for key, value in zip(words[::2], words[1::2]):
        if not value.isdigit():
            raise BenchError(f"{top}: count {key} is '{value}', not a whole number")
        counts[key] = int(value)
    for key in ("checks", "failures"):
        if key not in counts:
            raise BenchError(f"{top}: the RESULT line has no {key} count")
    if counts["checks"] == 0:
        raise BenchError(f"{top} made no checks")

    failed = sum(1 for line in text.splitlines() if FAIL.match(line))
    if failed != counts["failures"]:
        raise BenchError(f"{top} counts {counts['failures']} failures but printed {failed} FAIL lines")

    if expected is None:
        expected = EXPECTED.get(top, {})
    for key, value in expected.items():
        if counts.get(key) != value:
            raise BenchError(f"{top} made {counts.get(key, 'no')} {key}, not {value}")
    return counts


def run_tool(command, folder, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def run_testbench(folder, top, sources, defines=()):
    folder = Path(folder).resolve()
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # Icarus reports a port width mismatch as a warning, so any warning fails the compile.
    image = folder / f"{top}.vvp"
    code, text = run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *(f"-D{name}" for name in defines),
                           "-s", top, "-o", str(image), *map(str, sources)], folder, folder / f"{top}.compile.log")
    if code != 0:
        raise BenchError(f"iverilog {top} exited {code}, see {folder / f'{top}.compile.log'}")
    warnings = [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]
    if warnings:
        raise BenchError(f"iverilog {top}: {warnings[0].strip()}")

    code, text = run_tool(["vvp", "-n", str(image)], folder, folder / f"{top}.log")
    if code != 0:
        raise BenchError(f"vvp {top} exited {code}, see {folder / f'{top}.log'}")
    for line in text.splitlines():
        if FAIL.match(line):
            print(f"{top}: {line}", file=sys.stderr)
    return parse(text, top)


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")


def summary(counts):
    for top, found in counts.items():
        print(f"note: {top} made {found['checks']} checks and found {found['failures']} failures",
              file=sys.stderr)
    return sum(found["failures"] for found in counts.values())


def run(folder):
    check_tools()
    counts = {top: run_testbench(folder, top, [*sources, RTL]) for top, sources in TESTBENCHES.items()}
    return {"failures": summary(counts), "reset_failures": counts[RESET_BENCH]["failures"]}


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"the kit's cell model {model} is missing")
    return models


def run_gates(folder, netlist):
    """The same testbenches on a gate-level netlist of the register, with the kit's cell models."""
    check_tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"the netlist {netlist} is missing")
    models = cell_models()
    counts = {top: run_testbench(folder, top, [*sources, netlist, *models], GATE_DEFINES)
              for top, sources in TESTBENCHES.items()}
    return summary(counts)


def read_gates(folder):
    """Failures from the logs of a finished gate-level run."""
    folder = Path(folder)
    total = 0
    for top in TESTBENCHES:
        log = folder / f"{top}.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        total += parse(log.read_text(errors="replace"), top)["failures"]
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.logic_bench",
                                     description="Run the trim register's testbenches and print their failures.")
    parser.add_argument("--out", help="folder for the compiled benches and their logs "
                                      "(default $SIGNOFF_DIR, else a temporary folder)")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            figures = run(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="farl_logic_") as scratch:
                figures = run(scratch)
    except (BenchError, OSError) as error:
        print(f"farl.logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
