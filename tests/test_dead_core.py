import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from farl.measure import RUNNING, read_log
from spice_copy import (assert_ran_clean, NGSPICE_SECONDS, PARALLEL, bench_table, build_deck, copy_design, figures, kit_models,
                        run_deck, show)

BENCHES = ["function", "dc", "drift", "psrr", "noise", "startup", "stab_core", "stab_buf"]

START_UP = {
    "design/farl.sp": "Xstart vdd vss pg va en en_b farl_startup",
    "benches/stab_core.sp": "Xstart vdd 0 pg va vdd en_b farl_startup",
    "benches/stab_buf.sp": "Xstart vdd 0 pg va vdd en_b farl_startup",
}
FAULT = ["* deliberate test fault: pg tied to vdd holds every core PMOS off, at zero current",
         "Vdead vdd pg 0"]

VA_NAME = {"startup": "va_op_v"}


# copy of the design, with the start-up cut

def cut_start_up(target):
    for relative, line in START_UP.items():
        path = target / relative
        lines = path.read_text().splitlines()
        where = [index for index, each in enumerate(lines) if each.strip() == line]
        assert len(where) == 1, f"{relative} holds {len(where)} lines {line!r}, expected exactly 1"
        lines[where[0]:where[0] + 1] = FAULT
        path.write_text("\n".join(lines) + "\n")


def header(deck, models):
    return [f"* {Path(deck).stem} under test_dead_core",
            f".lib {models} tt",
            ".option seed=1",
            ".temp 27",
            ".param vdd=1.8 ramp_us=10"]


def run_all(base, faulted):
    table, cells = bench_table(BENCHES)
    models = kit_models()
    copy = base / "copy"
    copy_design(copy, [deck for deck, _ in table.values()])
    if faulted:
        cut_start_up(copy)

    def run_bench(name, deck, kind):
        folder = base / "runs" / name
        build_deck(copy, deck, cells, header(deck, models), folder)
        return run_deck(name, folder, kind)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(run_bench, name, deck, kind) for name, (deck, kind) in table.items()}
        return {name: job.result() for name, job in jobs.items()}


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
    assert_ran_clean(result)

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
