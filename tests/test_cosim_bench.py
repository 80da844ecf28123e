import pytest

from farl import cosim_bench as bench
from farl.measure import MeasureError

VDD = 1.8


def test_serial_word_span_msb_first():
    assert bench.serial_word(12, 19) == [0, 0, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1]


def test_data_stable_half_a_clock_round_every_rising_edge():
    edges = bench.stimulus(12, 19)
    rises = [t for t, level in edges["trim_clk"] if level == 1]
    period = bench.CLOCK_NS * 1e-9
    changes = [t for t, _ in edges["trim_data"]] + [t for t, _ in edges["trim_load"]]
    for rise in rises:
        assert all(abs(change - rise) >= period / 2 - 1e-12 for change in changes)
    # twelve shift edges with the load low, then one with it high
    load_high, load_low = [t for t, level in edges["trim_load"]]
    assert sum(1 for rise in rises if rise < load_high) == 12
    assert sum(1 for rise in rises if load_high < rise < load_low) == 1


def test_pwl_keeps_levels_and_edges():
    text = bench.pwl([(1e-6, 1), (2e-6, 1), (3e-6, 0)], VDD)
    assert text == "pwl(0 0 1e-06 0 1.005e-06 1.8 3e-06 1.8 3.005e-06 0)"


def pins(prefix, span_code, v0_code, low=0.0, high=VDD):
    values = {}
    for name, code in (("span", span_code), ("v0", v0_code)):
        for bit in range(6):
            values[f"{prefix}_{name}_b{bit}"] = high if (code >> bit) & 1 else low
    return values


def test_code_of_reads_the_pins():
    values = pins("loaded", 12, 19)
    assert bench.code_of(values, "loaded", "span", VDD) == 12
    assert bench.code_of(values, "loaded", "v0", VDD) == 19


def test_code_of_fails_between_the_rails():
    values = pins("loaded", 12, 19)
    values["loaded_span_b2"] = 0.9
    with pytest.raises(MeasureError):
        bench.code_of(values, "loaded", "span", VDD)


def settled(span_trim=403.33 * (1 - 20 * 0.002698), pp=0.01):
    values = {"mid_span_mv": 403.33, "mid_v0_mv": 902.07, "mid_span_pp_mv": pp,
              "trim_span_mv": span_trim, "trim_v0_mv": 902.07 * (1 - 13 * 0.001956), "trim_span_pp_mv": pp,
              "end_va_v": 0.718, "end_isrc_a": -72.3e-6}
    values.update(pins("reset", 32, 32))
    values.update(pins("loaded", 12, 19))
    return values


def test_figures_known_answer():
    found = bench.figures(settled(), VDD)
    assert found["reset_span_code"] == 32 and found["reset_v0_code"] == 32
    assert found["load_errors"] == 0
    assert found["span_step_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["v0_step_err_pct"] == pytest.approx(0, abs=1e-9)


def test_figures_count_a_wrong_code():
    values = settled()
    values.update(pins("loaded", 24, 15))
    assert bench.figures(values, VDD)["load_errors"] == 2


def test_figures_fail_on_an_unsettled_window():
    with pytest.raises(MeasureError):
        bench.figures(settled(pp=0.5), VDD)


def test_figures_fail_off_the_running_state():
    values = settled()
    values["end_isrc_a"] = -1e-6
    with pytest.raises(MeasureError):
        bench.figures(values, VDD)
