import pytest

from farl import cosim_bench as bench
from farl.measure import MeasureError

VDD = 1.8


def test_serial_word_span_msb_first():
    assert bench.serial_word(24, 38) == [0, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0]


def test_inputs_launched_a_quarter_clock_after_each_falling_edge():
    edges = bench.stimulus(24, 38)
    falls = [t for t, level in edges["trim_clk"] if level == 0]
    rises = [t for t, level in edges["trim_clk"] if level == 1]
    period = bench.CLOCK_NS * 1e-9
    changes = [t for t, _ in edges["trim_data"]] + [t for t, _ in edges["trim_load"]]
    for change in changes:
        before = max((fall for fall in falls if fall <= change), default=rises[0] - period / 2)
        assert change - before == pytest.approx(period / 4, abs=1e-12)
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
    values = pins("loaded", 24, 38)
    assert bench.code_of(values, "loaded", "span", VDD) == 24
    assert bench.code_of(values, "loaded", "v0", VDD) == 38


def test_code_of_fails_between_the_rails():
    values = pins("loaded", 24, 38)
    values["loaded_span_b3"] = 0.9
    with pytest.raises(MeasureError):
        bench.code_of(values, "loaded", "span", VDD)


SPAN_MOVE = 1 - 8 * 0.00137
V0_MOVE = 1 + 6 * 0.00102

# the same sample's operating points, a little off the transient's windows
REFERENCE = {"at_mid": {"span_mv": 403.40, "v0_mv": 902.10}, "at_code": {"span_mv": 403.40 * SPAN_MOVE,
                                                                        "v0_mv": 902.10 * V0_MOVE}}


def settled(span_trim=403.33 * SPAN_MOVE, pp=0.01):
    values = {"mid_span_mv": 403.33, "mid_v0_mv": 902.07, "mid_span_pp_mv": pp,
              "trim_span_mv": span_trim, "trim_v0_mv": 902.07 * V0_MOVE, "trim_span_pp_mv": pp,
              "end_va_v": 0.718, "end_isrc_a": -72.3e-6}
    values.update(pins("reset", 32, 32))
    values.update(pins("loaded", 24, 38))
    return values


def test_figures_known_answer():
    found = bench.figures(settled(), VDD, REFERENCE)
    assert found["reset_span_code"] == 32 and found["reset_v0_code"] == 32
    assert found["load_errors"] == 0
    assert found["span_step_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["v0_step_err_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_figures_move_against_the_reference(sign):
    # the co-simulated span moves 0.02 % of span more or less than the operating points say
    found = bench.figures(settled(span_trim=403.33 * (SPAN_MOVE + sign * 0.0002)), VDD, REFERENCE)
    assert found["span_step_err_pct"] == pytest.approx(sign * 0.02, abs=1e-9)


def test_figures_count_a_wrong_code():
    values = settled()
    values.update(pins("loaded", 48, 30))
    assert bench.figures(values, VDD, REFERENCE)["load_errors"] == 2


def test_figures_fail_on_an_unsettled_window():
    with pytest.raises(MeasureError):
        bench.figures(settled(pp=0.5), VDD, REFERENCE)


def test_figures_fail_off_the_running_state():
    values = settled()
    values["end_isrc_a"] = -1e-6
    with pytest.raises(MeasureError):
        bench.figures(values, VDD, REFERENCE)
