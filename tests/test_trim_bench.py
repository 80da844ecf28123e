import pytest

from farl import trim_bench as bench
from farl.measure import MeasureError


# code pick

def test_pick_known_answers():
    # 0.65 % high with 0.283 % steps is two steps down; 0.45 % low with 0.2 % steps is 2.2, so two up
    assert bench.pick(402.6, 400.0, 0.283) == bench.MID - 2
    assert bench.pick(896.0, 900.0, 0.2) == bench.MID + 2
    assert bench.pick(400.0, 400.0, 0.283) == bench.MID


def test_pick_both_directions_are_symmetric():
    high = bench.pick(400.0 * 1.0113, 400.0, 0.283)
    low = bench.pick(400.0 / 1.0113, 400.0, 0.283)
    assert high == bench.MID - 4 and low == bench.MID + 4


def test_pick_clips_at_both_ends():
    assert bench.pick(300.0, 400.0, 0.283) == bench.TOP
    assert bench.pick(500.0, 400.0, 0.283) == 0


@pytest.mark.parametrize("measured, step", [(0.0, 0.283), (-400.0, 0.283), (400.0, 0.0)])
def test_pick_refuses_nonsense(measured, step):
    with pytest.raises(bench.BenchError):
        bench.pick(measured, 400.0, step)


def test_bits_msb_first():
    assert bench.bits(32) == [1, 0, 0, 0, 0, 0]
    assert bench.bits(1) == [0, 0, 0, 0, 0, 1]
    assert bench.code_params(63, 0) == {**{f"span_b{b}": 1 for b in range(6)}, **{f"v0_b{b}": 0 for b in range(6)}}
    with pytest.raises(bench.BenchError):
        bench.bits(64)


# deck

def test_deck_ties_every_code_pin_and_keeps_the_sample():
    text = bench.trim_deck("header.sp", "netlist.sp", 3, 61, [("at_trim", 27, 1.8)])
    lines = text.splitlines()
    pins = [f"span_b{b}" for b in range(6)] + [f"v0_b{b}" for b in range(6)]
    for pin in pins:
        assert f"E{pin} {pin} 0 vdd 0 {{{pin}}}" in lines
    # starts at mid-scale, changes codes only by alterparam and reset
    assert ".param span_b5=1 span_b4=0 span_b3=0 span_b2=0 span_b1=0 span_b0=0 v0_b5=1 v0_b4=0 v0_b3=0 v0_b2=0 v0_b1=0 v0_b0=0" in lines
    assert "alterparam span_b1=1" in lines and "alterparam v0_b1=0" in lines
    assert lines.index("reset") < lines.index("print at_trim_span_mv")


# reading a point

def log_text(name, span=402.6, v0=900.9, va=0.718, idd=71.8):
    return (f"{name}_span_mv = {span}\n{name}_v0_mv = {v0}\n"
            f"{name}_va_v = {va}\n{name}_idd_ua = {idd}\n")


def test_read_point(tmp_path):
    path = tmp_path / "trimmed.log"
    path.write_text(log_text("at_trim"))
    assert bench.read_point(path, "at_trim")["span_mv"] == pytest.approx(402.6)


def test_read_point_fails_on_missing_or_garbled(tmp_path):
    path = tmp_path / "trimmed.log"
    path.write_text(log_text("at_trim").replace("at_trim_v0_mv = 900.9\n", ""))
    with pytest.raises(MeasureError):
        bench.read_point(path, "at_trim")
    path.write_text(log_text("at_trim").replace("900.9", "9o0.9"))
    with pytest.raises(MeasureError):
        bench.read_point(path, "at_trim")


def test_read_point_fails_off_the_running_state(tmp_path):
    path = tmp_path / "trimmed.log"
    path.write_text(log_text("at_trim", span=0.2, va=0.01, idd=0.5))
    with pytest.raises(MeasureError):
        bench.read_point(path, "at_trim")
