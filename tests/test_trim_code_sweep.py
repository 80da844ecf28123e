import numpy as np
import pytest

from farl.ladder import TAPS, WEIGHTS
from farl.measure import MeasureError, band_excursion, phase_settling
from test_measure import figures, run_cli, write_table

CODES = np.arange(64)
V0 = 0.9
SPAN = 0.4


def sweep_table(path, span_step_pct=0.135, v0_step_pct=0.10, idd=72e-6, codes=CODES):
    (path / "run.log").write_text("No. of Data Rows : 64\n")
    span = SPAN * (1 + span_step_pct / 100 * (codes - 32))
    v0 = V0 * (1 + v0_step_pct / 100 * (codes - 32))
    write_table(path / "trim_steps.dat", ["v-sweep", "code", "span", "v0", "va", "idd"],
                [codes, codes, span, v0, np.full(len(codes), 0.7186), np.full(len(codes), idd)])
    return span, v0


# code sweep

def test_cli_trim_steps_linear(tmp_path):
    sweep_table(tmp_path)
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # code 0 is 32 steps under mid-scale and code 63 is 31 over
    assert found == pytest.approx({"span_step_max_pct": 0.135, "span_step_min_pct": 0.135, "span_lo_pct": -4.32,
                                   "span_hi_pct": 4.185, "v0_step_max_pct": 0.10, "v0_step_min_pct": 0.10,
                                   "v0_lo_pct": -3.2, "v0_hi_pct": 3.1}, abs=1e-5)


@pytest.mark.parametrize("big, small", [(5, 40), (40, 5)])
def test_cli_trim_steps_unequal_steps_either_order(tmp_path, big, small):
    steps = np.full(63, 0.1)
    steps[big], steps[small] = 0.19, 0.02
    v0 = V0 * np.concatenate(([0.0], np.cumsum(steps))) / 100
    v0 += V0 - v0[32]
    span = SPAN * (1 + 0.135 / 100 * (CODES - 32))
    (tmp_path / "run.log").write_text("No. of Data Rows : 64\n")
    write_table(tmp_path / "trim_steps.dat", ["v-sweep", "code", "span", "v0", "va", "idd"],
                [CODES, CODES, span, v0, np.full(64, 0.7186), np.full(64, 72e-6)])
    found = figures(run_cli("trim_steps", tmp_path).stdout)
    assert found["v0_step_max_pct"] == pytest.approx(0.19, abs=1e-6)
    assert found["v0_step_min_pct"] == pytest.approx(0.02, abs=1e-6)
    assert found["span_step_max_pct"] == pytest.approx(0.135, abs=1e-6)


def test_cli_trim_steps_short_sweep_fails(tmp_path):
    sweep_table(tmp_path, codes=np.arange(32))
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "codes 0 to 63" in done.stderr


def test_cli_trim_steps_dead_core_fails(tmp_path):
    sweep_table(tmp_path, idd=0.02e-6)
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert "running state" in done.stderr


def test_cli_trim_steps_garbled_fails(tmp_path):
    sweep_table(tmp_path)
    path = tmp_path / "trim_steps.dat"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_trim_steps_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 64\n")
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert "trim_steps.dat" in done.stderr


# code change on a running circuit

def tap_levels(v0, span):
    return {tap: v0 + WEIGHTS[tap] / 0.318310 * span for tap in TAPS}


def load_run(tmp_path, kick_down=0.0, kick_up=0.0, tau=1e-6):
    """A code change at 10 us (V0 1 mV down) and back at 50 us, each tap settling with time
    constant tau, w_0 first moving kick volts the wrong way."""
    t = np.linspace(0, 90e-6, 9001)
    before, after = tap_levels(0.900, 0.400), tap_levels(0.899, 0.3995)
    taps = {}
    for tap in TAPS:
        trace = np.full_like(t, before[tap])
        for edge, start, end, kick in ((10e-6, before, after, kick_down), (50e-6, after, before, kick_up)):
            later = t >= edge
            shape = np.exp(-(t[later] - edge) / tau)
            trace[later] = end[tap] + (start[tap] - end[tap]) * shape
            if tap == "w_0":
                fast = (t[later] - edge) / (tau / 20)
                trace[later] += np.sign(start[tap] - end[tap]) * kick * fast * np.e * np.exp(-fast)
        taps[tap] = trace
    msb = np.where((t >= 10e-6) & (t < 50e-6), 0.0, 1.8)
    write_table(tmp_path / "trim_load.dat", ["time", "msb", *TAPS], [t, msb, *(taps[tap] for tap in TAPS)])
    (tmp_path / "run.log").write_text("va_v = 0.7186\nidd_ua = 72\nspan_op_mv = 400\n"
                                      "edge_1_us = 10\nedge_2_us = 50\nphase_us = 40\n")
    return t, taps


def test_band_excursion_inside_band_is_zero():
    t = np.linspace(0, 40e-6, 4001)
    trace = np.where(t < 10e-6, 1.0, 0.999 + 0.001 * np.exp(-(t - 10e-6) / 1e-6))
    excursion, old, new = band_excursion(t, trace, 10e-6, 40e-6, 2e-6)
    assert excursion == pytest.approx(0.0, abs=1e-12)
    assert old == pytest.approx(1.0)
    assert new == pytest.approx(0.999, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_band_excursion_either_way(sign):
    # a 0.3 mV move away from a 1 mV step, either above the old value or below the new one
    t = np.linspace(0, 40e-6, 40001)
    trace = np.where(t < 10e-6, 1.0, 0.999)
    bump = (t >= 10e-6) & (t < 11e-6)
    trace[bump] = 1.0003 if sign > 0 else 0.9987
    assert band_excursion(t, trace, 10e-6, 40e-6, 2e-6)[0] == pytest.approx(3e-4, abs=1e-9)


def test_band_excursion_outside_run_fails():
    t = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError):
        band_excursion(t, np.ones_like(t), 1e-6, 40e-6, 2e-6)


def test_cli_trim_load_clean(tmp_path):
    load_run(tmp_path)
    done = run_cli("trim_load", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    # w_p043 moves most (1 mV of V0 and 0.135 of 0.5 mV of span), back within 0.1 % of the
    # final span after tau ln(move / band)
    move = 1e-3 + 0.5e-3 * WEIGHTS["w_p043"] / 0.318310
    assert found["settle_us"] == pytest.approx(np.log(move / 0.3995e-3), rel=2e-3)


@pytest.mark.parametrize("down, up", [(0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)])
def test_cli_trim_load_worse_edge_either_order(tmp_path, down, up):
    load_run(tmp_path, kick_down=down, kick_up=up)
    found = figures(run_cli("trim_load", tmp_path).stdout)
    assert found["down_excursion_pct"] > found["up_excursion_pct"] if down > up else \
        found["up_excursion_pct"] > found["down_excursion_pct"]
    assert found["excursion_pct"] == max(found["down_excursion_pct"], found["up_excursion_pct"])
    assert 100 * max(down, up) / 0.4 * 0.8 < found["excursion_pct"] < 100 * max(down, up) / 0.4 * 1.01


def test_cli_trim_load_without_code_change_fails(tmp_path):
    load_run(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("edge_1_us = 10", "edge_1_us = 20"))
    done = run_cli("trim_load", tmp_path)
    assert done.returncode == 1
    assert "MSB" in done.stderr


def test_phase_settling_first_phase_ignores_the_runs_end():
    # two phases whose final values differ; the first phase must not see the run's last point
    t = np.linspace(0, 45e-6, 4501)
    taps = {tap: np.where(t < 25e-6, 0.9, 0.95) + WEIGHTS[tap] for tap in TAPS}
    phases = phase_settling(t, taps, [5e-6, 25e-6], 20e-6, 2e-6)
    assert all(value == 0.0 for value in phases[0]["settle"].values())
