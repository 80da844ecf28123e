import numpy as np
import pytest

from farl.ladder import TAPS, WEIGHTS
from farl.measure import MeasureError, phase_settling, worst_psrr_db
from test_measure import figures, run_cli, write_table

V0 = 0.9
SPAN = 0.4


def steady(t):
    return {tap: np.full_like(t, V0 + WEIGHTS[tap] / 0.318310 * SPAN) for tap in TAPS}


def decay(t, edge, size, tau):
    after = t >= edge
    out = np.zeros_like(t)
    out[after] = size * np.exp(-(t[after] - edge) / tau)
    return out


# supply rejection at high frequency

def test_psrr_hf_finds_the_dip():
    # 40 dB of rejection with a resonant dip to 6 dB at 2.5 MHz
    freq = np.logspace(0, 8, 321)
    s = 1j * freq / 2.5e6
    h = 0.01 + 0.49 * s / (s ** 2 + 0.1 * s + 1) * 0.1
    gain = 20 * np.log10(np.abs(h))
    inside = (freq >= 1e5) & (freq <= 1e7)
    rejection, at = worst_psrr_db(freq, h)
    assert rejection == pytest.approx(-gain[inside].max(), abs=1e-9)
    assert at == pytest.approx(2.5e6, rel=0.03)
    assert 5 < rejection < 7


def test_psrr_hf_band_ends_count():
    # rejection falling with frequency is worst at 10 MHz, taken between sweep points
    freq = np.logspace(0, 8, 33)
    h = 1e-3 * (1 + 1j * freq / 1e5)
    rejection, at = worst_psrr_db(freq, h)
    assert at == pytest.approx(1e7)
    assert rejection == pytest.approx(-20 * np.log10(np.abs(1e-3 * (1 + 1j * 100))), abs=0.05)


def test_psrr_hf_band_start_counts():
    # rejection rising with frequency is worst at 100 kHz, taken between sweep points
    freq = np.logspace(0, 8, 33)
    h = 1e-3 / (1 + 1j * freq / 1e3)
    rejection, at = worst_psrr_db(freq, h)
    assert at == pytest.approx(1e5)
    assert rejection == pytest.approx(-20 * np.log10(np.abs(1e-3 / (1 + 1j * 100))), abs=0.05)


def test_psrr_hf_short_sweep_fails():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        worst_psrr_db(freq, np.full(freq.shape, 1e-3 + 0j))


# step and kick settling

def two_phases(slow_first):
    """Every tap kicked at 1 us and again at 6 us. At one edge w_0 rises 10 mV and w_n318 falls
    9 mV (tau 500 ns), so the span moves 19 mV. At the other every tap moves 4 mV together, and
    w_p043 has a second, slower part (2 mV, tau 300 ns)."""
    t = np.arange(0, 11e-6 + 0.5e-9, 1e-9)
    taps = steady(t)
    edges = (1e-6, 6e-6)
    big, small = edges if slow_first else edges[::-1]
    for tap in TAPS:
        taps[tap] = taps[tap] + decay(t, big, 4e-3, 100e-9) + decay(t, small, 4e-3, 100e-9)
    taps["w_0"] += decay(t, big, 6e-3, 100e-9)
    taps["w_n318"] += decay(t, big, -9e-3, 500e-9) - decay(t, big, 4e-3, 100e-9)
    taps["w_p043"] += decay(t, small, 2e-3, 300e-9)
    return t, taps, big, small


@pytest.mark.parametrize("slow_first", [True, False])
def test_settling_known_decays(slow_first):
    t, taps, big, small = two_phases(slow_first)
    phases = {p["edge"]: p for p in phase_settling(t, taps, [1e-6, 6e-6], 5e-6, 0.5e-6)}
    band = 1e-3 * SPAN

    # w_n318 after the big edge: 9 mV at 500 ns, back within 0.4 mV at 500 ns x ln(22.5)
    assert phases[big]["settle"]["w_n318"] == pytest.approx(500e-9 * np.log(9e-3 / band), abs=2e-9)
    # w_p043 after the small edge: 4 mV at 100 ns and 2 mV at 300 ns, solved numerically
    after = np.linspace(0, 3e-6, 300001)
    tail = 4e-3 * np.exp(-after / 100e-9) + 2e-3 * np.exp(-after / 300e-9)
    expected = after[np.nonzero(tail > band)[0][-1]]
    assert phases[small]["settle"]["w_p043"] == pytest.approx(expected, abs=2e-9)
    # the others: 4 mV at 100 ns
    assert phases[small]["settle"]["w_p017"] == pytest.approx(100e-9 * np.log(10), abs=2e-9)

    assert phases[big]["span_excursion"] == pytest.approx(19e-3, rel=1e-4)
    assert phases[small]["span_excursion"] == pytest.approx(0.0, abs=1e-6)
    assert phases[big]["peak"]["w_n318"] == pytest.approx(-9e-3, rel=1e-3)
    assert phases[big]["span"] == pytest.approx(SPAN, rel=1e-5)


def test_settling_missing_trace_fails():
    t = np.linspace(0, 11e-6, 1101)
    taps = steady(t)
    del taps["w_p039"]
    with pytest.raises(MeasureError):
        phase_settling(t, taps, [1e-6], 5e-6, 0.5e-6)


def test_settling_phase_outside_run_fails():
    t = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasureError):
        phase_settling(t, steady(t), [1e-6, 6e-6], 5e-6, 0.5e-6)


def test_settling_unsettled_phase_fails():
    # a 5 us tail, still 3.7 mV out at the end of the phase and moving 0.39 mV over its last 0.5 us
    t = np.linspace(0, 11e-6, 11001)
    taps = steady(t)
    taps["w_n097"] = taps["w_n097"] + decay(t, 1e-6, 10e-3, 5e-6)
    with pytest.raises(MeasureError):
        phase_settling(t, taps, [1e-6], 5e-6, 0.5e-6)


def run_log(edges, phase):
    return ("va_v = 0.72\nidd_ua = 66\nspan_op_mv = 400\n"
            f"edge_1_us = {edges[0]}\nedge_2_us = {edges[1]}\nphase_us = {phase}\n")


@pytest.mark.parametrize("slow_first", [True, False])
def test_cli_kick(tmp_path, slow_first):
    t, taps, big, small = two_phases(slow_first)
    (tmp_path / "run.log").write_text(run_log((1, 6), 5))
    write_table(tmp_path / "kick.dat", ["time"] + TAPS, [t] + [taps[tap] for tap in TAPS])
    done = run_cli("kick", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["kick_settle_ns"] == pytest.approx(500 * np.log(9e-3 / 4e-4), abs=2)
    assert found["kick_peak_n318_mv"] == pytest.approx(-9.0, rel=1e-4)
    assert found["kick_settle_n318_ns"] == pytest.approx(found["kick_settle_ns"])


def step_cli(tmp_path, up, down):
    """The step bench's 20 us phases, w_0 moved by (mV, tau in us) at the up edge and at the down one."""
    t = np.arange(0, 45e-6 + 0.5e-9, 2e-9)
    taps = steady(t)
    taps["w_0"] += decay(t, 5e-6, up[0] * 1e-3, up[1] * 1e-6) - decay(t, 25e-6, down[0] * 1e-3, down[1] * 1e-6)
    (tmp_path / "run.log").write_text(run_log((5, 25), 20))
    write_table(tmp_path / "step.dat", ["time", "vsrc"] + TAPS, [t, np.full_like(t, 1.8)] + [taps[tap] for tap in TAPS])
    done = run_cli("step", tmp_path)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def test_cli_step(tmp_path):
    found = step_cli(tmp_path, (20, 1), (6, 1))
    assert found["step_span_mv"] == pytest.approx(20.0, rel=1e-4)
    assert found["step_settle_us"] == pytest.approx(np.log(20 / 0.4), abs=0.01)
    assert found["step_down_span_mv"] == pytest.approx(6.0, rel=1e-4)
    assert found["step_down_settle_us"] == pytest.approx(np.log(6 / 0.4), abs=0.01)


def test_cli_step_down_edge_worse(tmp_path):
    found = step_cli(tmp_path, (6, 1), (20, 1))
    assert found["step_span_mv"] == pytest.approx(20.0, rel=1e-4)
    assert found["step_settle_us"] == pytest.approx(np.log(20 / 0.4), abs=0.01)
    assert found["step_up_span_mv"] == pytest.approx(6.0, rel=1e-4)
    assert found["step_up_settle_us"] == pytest.approx(np.log(6 / 0.4), abs=0.01)


@pytest.mark.parametrize("slow_edge", ["up", "down"])
def test_cli_step_picks_each_figure_on_its_own_edge(tmp_path, slow_edge):
    # one edge moves the span more but settles sooner (20 mV, 0.2 us), the other the reverse (6 mV, 2 us)
    fast, slow = (20, 0.2), (6, 2)
    found = step_cli(tmp_path, slow if slow_edge == "up" else fast, fast if slow_edge == "up" else slow)
    assert found["step_span_mv"] == pytest.approx(20.0, rel=1e-4)
    assert found["step_settle_us"] == pytest.approx(2 * np.log(6 / 0.4), abs=0.01)
    assert found[f"step_{slow_edge}_settle_us"] == pytest.approx(found["step_settle_us"])


def test_cli_step_garbled_fails(tmp_path):
    (tmp_path / "run.log").write_text(run_log((5, 25), 20))
    (tmp_path / "step.dat").write_text(" time w_0\n 0 0.9\n 1e-6 oops\n")
    done = run_cli("step", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_step_without_edges_fails(tmp_path):
    t = np.arange(0, 45e-6, 1e-8)
    taps = steady(t)
    (tmp_path / "run.log").write_text("va_v = 0.72\nidd_ua = 66\nspan_op_mv = 400\n")
    write_table(tmp_path / "step.dat", ["time"] + TAPS, [t] + [taps[tap] for tap in TAPS])
    done = run_cli("step", tmp_path)
    assert done.returncode == 1
    assert "edge_1_us" in done.stderr
