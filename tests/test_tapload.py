import re

import pytest

from farl import tapload
from farl.ladder import TAPS
from farl.ngspice import BenchError

# the sizing band at each tap's worst corner and voltage
LEAST_PF = (1.00, 1.05)

LOAD_LINE = re.compile(r"^X\w+ (\w+) 0 (farl_tapload\w*)\s*$", re.M)

# decks whose load lines are not yet each tap's own load; each stays in as a listed miss
MISSES = {}


@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tapload")
    loads = {tap: tapload.load_name(tap) for tap in TAPS}
    return {name: tapload.measure(folder / name, corner, loads) for name, corner in tapload.corners().items()}


# the range each load is sized for

def test_ranges_cover_the_trim_ends():
    low, _ = tapload.tap_range("w_n318")
    _, high = tapload.tap_range("w_p043")
    assert low <= 0.45 and high >= 0.985
    for tap in TAPS:
        low, high = tapload.tap_range(tap)
        nominal = 0.9 + tapload.WEIGHTS[tap] / 0.318310 * 0.4
        assert low < nominal < high


def test_every_corner_is_measured(corner_runs):
    assert set(corner_runs) == {"tt", "ss_cold", "ff_hot"}


# the loads

@pytest.mark.parametrize("tap", TAPS)
def test_each_load_holds_a_picofarad_over_its_range(corner_runs, tap):
    points = [(name, volts, pf) for name, found in corner_runs.items() for volts, pf in found[tap]]
    least = min(points, key=lambda point: point[2])
    assert LEAST_PF[0] <= least[2] <= LEAST_PF[1], f"{tap}: least {least[2]:.4f} pF at {least[1]:.3f} V, {least[0]}"


def test_narrow_load_is_short_at_w_n318(tmp_path):
    # the measurement sees the gate's voltage dependence: w_0's load (w=10.2, about the old single
    # load) is 1 pF near 0.9 V only
    corner = tapload.corners()["ss_cold"]
    found = tapload.measure(tmp_path, corner, {"w_0": "farl_tapload_0", "w_n318": "farl_tapload_0"})
    assert min(pf for _, pf in found["w_n318"]) < 0.65
    assert min(pf for _, pf in found["w_0"]) == pytest.approx(1.02, abs=0.02)


def test_missing_load_voids_the_run(tmp_path):
    with pytest.raises(BenchError):
        tapload.measure(tmp_path, tapload.corners()["tt"], {"w_0": "farl_tapload_nosuch"})


# the decks

def deck_param(path):
    name = str(path.relative_to(tapload.ROOT))
    marks = [pytest.mark.xfail(reason=MISSES[name], strict=True)] if name in MISSES else []
    return pytest.param(path, id=name, marks=marks)


DECKS = sorted([*(tapload.ROOT / "benches").glob("*.sp"), *(tapload.ROOT / "crossings").glob("*.sp")])


@pytest.mark.parametrize("path", [deck_param(path) for path in DECKS if "farl_tapload" in path.read_text()
                                  and path.name != "tapload.sp"])
def test_deck_loads_each_tap_with_its_own_load(path):
    found = LOAD_LINE.findall(path.read_text())
    assert len(found) == 6, f"{path.name}: {len(found)} load lines"
    for node, load in found:
        tap = "w_0" if node == "out" else node
        assert load == tapload.load_name(tap), f"{path.name}: {node} carries {load}"
