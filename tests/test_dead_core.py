import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from farl.measure import RUNNING, read_log

ROOT = Path(__file__).resolve().parents[1]

BENCHES = ["function", "dc", "drift", "psrr", "noise", "startup", "stab_core", "stab_buf"]

# the deck includes these levels itself, the tool supplies the leaf cells
OWN_INCLUDES = {"farl_core", "farl"}

START_UP = {
    "design/farl.sp": "Xstart vdd vss pg va farl_startup",
    "benches/stab_core.sp": "Xstart vdd 0 pg va farl_startup",
    "benches/stab_buf.sp": "Xstart vdd 0 pg va farl_startup",
}
FAULT = ["* deliberate test fault: pg tied to vdd holds every core PMOS off, at zero current",
         "Vdead vdd pg 0"]

# as in the tool's own start-up file
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

NGSPICE_SECONDS = 300
POST_SECONDS = 60
PARALLEL = 4

VA_NAME = {"startup": "va_op_v"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def bench_table():
    config = tomllib.loads((ROOT / "signoff" / "farl.toml").read_text())
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    assert not missing, f"signoff/farl.toml has no bench {', '.join(missing)}"

    table = {}
    for name in BENCHES:
        post = benches[name]["post"].split()
        assert post[:3] == ["python3", "-m", "farl.measure"] and len(post) == 4, f"{name}: post is {benches[name]['post']!r}"
        table[name] = (benches[name]["deck"], post[3])
    return table, config["library"]["cells"]


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        pytest.fail(f"no kit models at {models}")
    return models


# copy of the design

def copy_design(target, decks, faulted):
    (target / "design").mkdir(parents=True)
    (target / "benches").mkdir()
    for path in sorted((ROOT / "design").glob("*.sp")):
        shutil.copy(path, target / "design" / path.name)
    for name in ["tapload.sp", *(Path(deck).name for deck in decks)]:
        shutil.copy(ROOT / "benches" / name, target / "benches" / name)

    if faulted:
        for relative, line in START_UP.items():
            path = target / relative
            lines = path.read_text().splitlines()
            where = [index for index, each in enumerate(lines) if each.strip() == line]
            assert len(where) == 1, f"{relative} holds {len(where)} lines {line!r}, expected exactly 1"
            lines[where[0]:where[0] + 1] = FAULT
            path.write_text("\n".join(lines) + "\n")


def build_deck(copy, deck, cells, models, folder):
    text = (copy / deck).read_text().replace("$ROOT", str(copy))
    lines = text.splitlines()
    included = set(re.findall(r"(?im)^\s*\.include\s+\S*/(\w+)\.sp\s*$", text))

    # The deck's own title goes, because a second title would be read as an element line.
    header = [f"* {Path(deck).stem} under test_dead_core",
              f".lib {models} tt",
              ".option seed=1",
              ".temp 27",
              ".param vdd=1.8 ramp_us=10"]
    header += [f".include {copy / 'design' / cell}.sp" for cell in cells
               if cell not in included and cell not in OWN_INCLUDES]

    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


# one bench

def run_bench(name, deck, kind, copy, cells, models, folder):
    build_deck(copy, deck, cells, models, folder)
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


def run_all(base, faulted):
    table, cells = bench_table()
    models = kit_models()
    copy = base / "copy"
    copy_design(copy, [deck for deck, _ in table.values()], faulted)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(run_bench, name, deck, kind, copy, cells, models, base / "runs" / name)
                for name, (deck, kind) in table.items()}
        return {name: job.result() for name, job in jobs.items()}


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


# runs, one set of eight per fixture so at most PARALLEL ngspice at once

@pytest.fixture(scope="module")
def dead_runs(tmp_path_factory):
    return run_all(tmp_path_factory.mktemp("dead_core"), faulted=True)


@pytest.fixture(scope="module")
def clean_runs(tmp_path_factory):
    return run_all(tmp_path_factory.mktemp("clean_core"), faulted=False)


@pytest.mark.slow
@pytest.mark.parametrize("bench", BENCHES)
def test_clean_copy_gives_figures(clean_runs, bench):
    result = clean_runs[bench]
    assert not result.get("timeout"), f"{bench}: ngspice ran past {NGSPICE_SECONDS} s"
    assert result["ngspice_rc"] == 0, show(result)
    assert result["rc"] == 0, show(result)

    found = figures(result["stdout"])
    lines = [line for line in result["stdout"].splitlines() if line.strip()]
    assert found and len(found) == len(lines), show(result)
    assert all(math.isfinite(value) for value in found.values()), show(result)


@pytest.mark.slow
@pytest.mark.parametrize("bench", BENCHES)
def test_dead_core_voids_run(dead_runs, bench):
    result = dead_runs[bench]
    assert not result.get("timeout"), f"{bench}: ngspice ran past {NGSPICE_SECONDS} s"
    assert result["rc"] == 1, show(result)
    assert not figures(result["stdout"]), show(result)

    # the core really sat in its zero-current state
    name = VA_NAME.get(bench, "va_v")
    va = read_log(result["folder"] / "run.log", [name])[name]
    low, high = RUNNING["va_v"]
    assert not low <= va <= high, show(result)

    # The taps post checks the span's sign before the running state. The dc deck echoes its taps to
    # six digits, which rounds the dead core's 1 uV span to zero, so its void names the span.
    if bench == "startup":
        reason = r"final span|the span moves"
    elif bench in ("function", "dc"):
        reason = r"running state|the span is \S+ mV, not positive"
    else:
        reason = r"running state"
    assert re.search(reason, result["stderr"]), show(result)
