"""One ngspice run in a folder of its own, for the benches that write their decks in Python."""

import re
import subprocess
from pathlib import Path

# Each of these voids a run. A failed operating point that ngspice finishes as a transient one
# leaves latches metastable, and a co-simulator file it could not open still lets it run on.
VOIDING = re.compile(r"\berror\b|Transient op started|no such vector|singular matrix|unable to open|"
                     r"mismatched xspice", re.I)


class BenchError(Exception):
    """The bench can't give a figure, so the run is void."""


def run_ngspice(folder, name, text):
    """Write a deck into the folder and run it there; return the log."""
    folder = Path(folder)
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode}, see {log}")
    bad = [line for line in body.splitlines() if VOIDING.search(line)]
    if bad:
        raise BenchError(f"ngspice {name}: {bad[0].strip()}")
    return log
