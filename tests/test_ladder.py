from pathlib import Path

from farl.ladder import SEGMENTS, TAPS, WEIGHTS, netlist, tap_units, units_below_v0

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_generated():
    assert (ROOT / "design" / "farl_ladder.sp").read_text() == netlist()


def test_units_give_the_weights():
    units = tap_units()
    assert units_below_v0() == 162
    assert sum(SEGMENTS) == 184
    # quantisation to whole units, worst case 0.08 % of span on w_n097
    for tap in TAPS:
        ideal = WEIGHTS[tap] / 0.318310
        assert abs(units[tap] / 162 - ideal) < 0.0009, tap
    assert abs(units["w_n097"] / 162 - WEIGHTS["w_n097"] / 0.318310) > 0.0007


def test_netlist_counts_units():
    lines = netlist().splitlines()
    active = [line for line in lines if line.startswith("XR") and not line.startswith("XRD")]
    assert len(active) == 184
    assert all(" vss sky130_fd_pr__res_high_po w=1.41 l=4.15" in line for line in active)
