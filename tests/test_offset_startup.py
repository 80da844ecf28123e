import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from farl import tapload
from farl.measure import FINAL_SPAN, RUNNING, read_log
from farl.ngspice import BenchError
from spice_copy import (assert_ran_clean, PARALLEL, ROOT, bench_table, build_deck, copy_design, figures,
                        run_deck, show)

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPS = [-20, 85]

# 3 sigma of the loop's input offset. We take 1.5 mV sigma, from the pair's 0.5 mV and the M1/M2
# current mismatch through R1 (0.22 % of 5.7 uA into 113 kOhm, about 1.4 mV).
OFFSETS_MV = [4.5, -4.5]

RAMP_US = 10

PAIR = re.compile(r"^(XMP2_\d+ f2 )va( tail vdd .*)$")
PAIR_COUNT = 10
OFFSET_SOURCE = ["* deliberate test fault: a source in series with the pair's va input forces an input offset",
                 "Vos va_os va {vos}"]


# corners and limit from the locked rows

def limits():
    return tomllib.loads((ROOT / "signoff" / "farl.limits.toml").read_text())


def corner_table():
    found = {corner["name"]: corner for corner in limits().get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    assert not missing, f"signoff/farl.limits.toml has no corner {', '.join(missing)}"
    return {name: found[name] for name in CORNERS}


def start_up_limit_us():
    rows = [row for row in limits().get("spec", []) if row.get("figure") == "startup.t_start_us"]
    assert len(rows) == 1 and "max" in rows[0], f"signoff/farl.limits.toml holds {len(rows)} rows for startup.t_start_us"
    return float(rows[0]["max"])


# corner models, the same list the tool writes, from the one copy in farl.tapload

def corner_models(corner):
    try:
        return tapload.corner_models(corner)
    except BenchError as error:
        pytest.fail(str(error))


# copy of the design with the forced offset

def force_offset(copy):
    path = copy / "design" / "farl_erramp.sp"
    lines = path.read_text().splitlines()
    hits = []
    for index, line in enumerate(lines):
        match = PAIR.match(line)
        if match:
            lines[index] = f"{match[1]}va_os{match[2]}"
            hits.append(index)
    assert len(hits) == PAIR_COUNT, f"{path.name}: the offset patch applied {len(hits)} times, expected {PAIR_COUNT}"
    lines[hits[-1] + 1:hits[-1] + 1] = OFFSET_SOURCE
    path.write_text("\n".join(lines) + "\n")


# cases

def case_name(corner, temp, offset_mv):
    return f"{corner}_temp{temp}_vos{offset_mv:+g}mV"


CASES = [(corner, temp, offset_mv) for corner in CORNERS for temp in TEMPS for offset_mv in OFFSETS_MV]

# Listed misses, also in signoff/pending. The core starts and runs, but the span with the whole
# 3-sigma offset stacked at ss_cold and -20 C ends 0.03 mV over the span row's 420 mV.
MISSES = {("ss_cold", -20, 4.5): "span 420.03 mV with +4.5 mV offset at ss_cold -20 C, over 420 mV by 0.03 mV "
                                 "since the trim DACs moved mid-scale by +0.013 % (signoff/pending)"}


def case_param(case):
    marks = [pytest.mark.xfail(reason=MISSES[case], strict=False)] if case in MISSES else []
    return pytest.param(case, id=case_name(*case), marks=marks)


def header(corner_name, corner, temp, offset_mv, models):
    return [f"* startup under test_offset_startup, {corner_name}, {temp} C, offset {offset_mv:+g} mV",
            *models,
            ".option seed=1",
            f".temp {temp}",
            f".param vdd={corner['vdd']:g} ramp_us={RAMP_US} vos={offset_mv * 1e-3:g}"]


def run_cases(base, patches=()):
    table, cells = bench_table(["startup"])
    deck, kind = table["startup"]
    corners = corner_table()
    models = {name: corner_models(corner) for name, corner in corners.items()}

    copy = base / "copy"
    copy_design(copy, [deck])
    force_offset(copy)
    for patch in patches:
        patch(copy)

    def run_case(case):
        corner, temp, offset_mv = case
        name = case_name(*case)
        folder = base / "runs" / name
        build_deck(copy, deck, cells, header(corner, corners[corner], temp, offset_mv, models[corner]), folder)
        return run_deck(name, folder, kind)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {case: pool.submit(run_case, case) for case in CASES}
        return {case: job.result() for case, job in jobs.items()}


@pytest.fixture(scope="module")
def offset_runs(tmp_path_factory):
    return run_cases(tmp_path_factory.mktemp("offset_startup"))


@pytest.mark.slow
@pytest.mark.parametrize("case", [case_param(case) for case in CASES])
def test_start_up_beats_offset(offset_runs, case):
    result = offset_runs[case]
    assert_ran_clean(result)

    found = figures(result["stdout"])
    assert {"t_start_us", "final_span_mv"} <= found.keys(), show(result)
    assert all(math.isfinite(value) for value in found.values()), show(result)
    assert found["t_start_us"] <= start_up_limit_us(), show(result)
    assert FINAL_SPAN[0] * 1e3 <= found["final_span_mv"] <= FINAL_SPAN[1] * 1e3, show(result)

    # the operating point the post compares against is the running state, not the low-current one
    va_op = read_log(result["folder"] / "run.log", ["va_op_v"])["va_op_v"]
    low, high = RUNNING["va_v"]
    assert low <= va_op <= high, f"va_op_v = {va_op:g}\n{show(result)}"
