# runnable copies of the design and its benches, built without the sign-off tool
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the deck includes these levels itself, the tool supplies the leaf cells
OWN_INCLUDES = {"farl"}

# as in the tool's own start-up file
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

NGSPICE_SECONDS = 300
POST_SECONDS = 60
PARALLEL = 4

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def bench_table(names):
    config = tomllib.loads((ROOT / "signoff" / "farl.toml").read_text())
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    missing = [name for name in names if name not in benches]
    assert not missing, f"signoff/farl.toml has no bench {', '.join(missing)}"

    table = {}
    for name in names:
        post = benches[name]["post"].split()
        assert post[:3] == ["python3", "-m", "farl.measure"] and len(post) == 4, f"{name}: post is {benches[name]['post']!r}"
        table[name] = (benches[name]["deck"], post[3])
    return table, config["library"]["cells"]


# kit

def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    return Path(pdk) / "sky130A"


def kit_models():
    models = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        pytest.fail(f"no kit models at {models}")
    return models


# copy of the design

def copy_design(target, decks):
    (target / "design").mkdir(parents=True)
    (target / "benches").mkdir()
    for path in sorted((ROOT / "design").glob("*.sp")):
        shutil.copy(path, target / "design" / path.name)
    # each deck with the bench files it includes (tap loads, code ties)
    names = {Path(deck).name for deck in decks}
    for deck in decks:
        names.update(re.findall(r"(?im)^\s*\.include\s+\$ROOT/benches/(\w+\.sp)\s*$", (ROOT / deck).read_text()))
    for name in sorted(names):
        shutil.copy(ROOT / "benches" / name, target / "benches" / name)


def build_deck(copy, deck, cells, header, folder):
    text = (copy / deck).read_text().replace("$ROOT", str(copy))
    lines = text.splitlines()
    included = set(re.findall(r"(?im)^\s*\.include\s+\S*/(\w+)\.sp\s*$", text))

    # The deck's own title goes, because a second title would be read as an element line.
    header = list(header)
    header += [f".include {copy / 'design' / cell}.sp" for cell in cells
               if cell not in included and cell not in OWN_INCLUDES]

    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


# one run and its post

def run_deck(name, folder, kind):
    result = {"name": name, "folder": folder}

    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        # Without line buffering a message on stderr can land inside a printed number.
        command = ["stdbuf", "-oL", *command]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=environment, timeout=NGSPICE_SECONDS, check=False)
        except subprocess.TimeoutExpired:
            result["timeout"] = True
            return result
    result["ngspice_rc"] = done.returncode

    post = subprocess.run([sys.executable, "-m", "farl.measure", kind, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=POST_SECONDS, check=False)
    result.update(rc=post.returncode, stdout=post.stdout, stderr=post.stderr)
    return result


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


def show(result):
    return (f"{result['name']}: post exit {result.get('rc')}, ngspice exit {result.get('ngspice_rc')}\n"
            f"stdout: {result.get('stdout', '').strip()!r}\nstderr: {result.get('stderr', '').strip()!r}\n"
            f"run folder {result['folder']}")


def assert_ran_clean(result):
    assert not result.get("timeout"), f"{result['name']}: ngspice ran past {NGSPICE_SECONDS} s"
    assert result["ngspice_rc"] == 0, show(result)
    assert result["rc"] == 0, show(result)
