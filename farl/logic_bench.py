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

# top module, then its sources
TESTBENCHES = {
    "farl_trim_tb": [BENCHES / "farl_trim_tb.sv", BENCHES / "farl_taps_model.sv", RTL],
    "farl_trim_reset_tb": [BENCHES / "farl_trim_reset_tb.sv", RTL],
}
RESET_BENCH = "farl_trim_reset_tb"

RESULT = re.compile(r"^RESULT (\S+) (.*)$")
FAIL = re.compile(r"^FAIL ")


class BenchError(Exception):
    """A testbench can't give its count, so the run is void."""


def parse(text, top):
    """Checks and failures from one testbench's output. Its last word is a line
    'RESULT top [name count ...] checks N failures N', and it prints one FAIL line a failure."""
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
    return counts


def run_tool(command, folder, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def run_testbench(folder, top, sources):
    folder = Path(folder)
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # Icarus reports a port width mismatch as a warning, so any warning fails the compile.
    image = folder / f"{top}.vvp"
    code, text = run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
                           *map(str, sources)], folder, folder / f"{top}.compile.log")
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


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    counts = {top: run_testbench(folder, top, sources) for top, sources in TESTBENCHES.items()}
    for top, found in counts.items():
        print(f"note: {top} made {found['checks']} checks and found {found['failures']} failures",
              file=sys.stderr)
    return {"failures": sum(found["failures"] for found in counts.values()),
            "reset_failures": counts[RESET_BENCH]["failures"]}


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
