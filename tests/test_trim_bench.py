import pytest

from farl import trim_bench as bench
from farl.measure import MeasureError


# code pick

def test_pick_known_answers():
    # 0.65 % high with 0.283 % steps is two steps down; 0.45 % low with 0.2 % steps is 2.2, so two up
    assert bench.pick(402.6, 400.0, 0.283) == 30
    assert bench.pick(896.0, 900.0, 0.2) == 34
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
    text = bench.trim_deck("header.sp", "netlist.sp", 3, 29, [("at_trim", 27, 1.8)])
    lines = text.splitlines()
    pins = [f"span_b{b}" for b in range(6)] + [f"v0_b{b}" for b in range(6)]
    for pin in pins:
        assert f"E{pin} {pin} 0 vdd 0 {{{pin}}}" in lines
    # starts at mid-scale, changes codes only by alterparam and reset
    assert (".param span_b5=1 span_b4=0 span_b3=0 span_b2=0 span_b1=0 span_b0=0 "
            "v0_b5=1 v0_b4=0 v0_b3=0 v0_b2=0 v0_b1=0 v0_b0=0") in lines
    assert "alterparam span_b1=1" in lines and "alterparam v0_b1=0" in lines
    assert lines.index("reset") < lines.index("print at_trim_span_mv")


def test_deck_loads_each_tap_with_its_own_load():
    lines = bench.trim_deck("header.sp", "netlist.sp", 3, 29, [("at_trim", 27, 1.8)]).splitlines()
    assert "Xl1 w_p043 0 farl_tapload_p043" in lines and "Xl6 w_n318 0 farl_tapload_n318" in lines


def test_deck_checks_the_sample_after_its_last_reset():
    lines = bench.trim_deck("header.sp", "netlist.sp", 3, 29, [("at_trim", 27, 1.8), ("at_corner", -20, 1.62)])
    lines = lines.splitlines()
    last_reset = len(lines) - 1 - lines[::-1].index("reset")
    assert lines.count("reset") == 2
    assert last_reset > lines.index("print at_corner_span_mv")
    assert last_reset < lines.index("print back_at_mid_span_mv")
    # the codes go back to mid-scale before that reset, and the trim's own point follows it
    between = lines[lines.index("print at_corner_v0_mv"):last_reset]
    assert "alterparam span_b5=1" in between and "alterparam v0_b0=0" in between
    after = lines[last_reset:]
    assert "option temp=27" in after and "alter vsrc dc=1.8" in after and "op" in after


# the same-sample guard

def fake_runs(monkeypatch, mid, again, back):
    """Stands in for ngspice: the first deck gives mid, the second gives its points."""
    def run(folder, name, text):
        log = folder / (name.removesuffix(".sp") + ".log")
        if name == "mid.sp":
            log.write_text(log_text("at_mid", span=mid))
        else:
            log.write_text(log_text("at_mid", span=again) + log_text("at_trim", span=400.1) +
                           log_text("at_corner", span=399.5) + log_text("back_at_mid", span=back))
        return log
    monkeypatch.setattr(bench, "run_ngspice", run)


def test_same_sample_passes(tmp_path, monkeypatch):
    fake_runs(monkeypatch, 402.6, 402.6, 402.6)
    figures = bench.run(tmp_path, "header.sp", "netlist.sp", -20, 1.62)
    assert figures["span_trim_mv"] == pytest.approx(400.1) and figures["span_code"] < bench.MID


@pytest.mark.parametrize("again, back", [(402.6, 402.7), (402.7, 402.6)])
def test_changed_sample_fails(tmp_path, monkeypatch, again, back):
    fake_runs(monkeypatch, 402.6, again, back)
    with pytest.raises(bench.BenchError, match="sample changed"):
        bench.run(tmp_path, "header.sp", "netlist.sp", -20, 1.62)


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
