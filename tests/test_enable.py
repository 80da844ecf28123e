import numpy as np
import pytest

from farl.ladder import TAPS
from farl.measure import ENABLE_ENDS, MeasureError, enable_edge, enable_settling
from test_measure import figures, ideal_taps, run_cli, write_table

SUPPLY = 1.8
# en rises from 0 at 50 us to the supply at 50.025 us, so it passes half the supply at 50.0125 us
EDGE = 50.0125e-6
OFF_LOG = "off_supply_ua = 0.35\noff_from_us = 30\noff_to_us = 50\n"


def times():
    coarse = np.arange(0, 200e-6 + 1e-9, 50e-9)
    fine = np.arange(49.9e-6, 50.2e-6, 5e-9)
    return np.unique(np.round(np.concatenate((coarse, fine)), 15))


def enable_run(slow_tap, slow_tau=8e-6, tau=5e-6):
    """Every tap at 0 V with en low, then rising exponentially to its ideal value from the edge."""
    t = times()
    en = np.clip((t - 50e-6) / 25e-9, 0, 1) * SUPPLY
    after = np.clip(t - EDGE, 0, None)
    taps = {}
    for tap, final in ideal_taps().items():
        time_constant = slow_tau if tap == slow_tap else tau
        taps[tap] = final * (1 - np.exp(-after / time_constant))
    return t, en, taps


def expected_start(slow_tap, slow_tau=8e-6):
    # within 1 % of the 400 mV span, 4 mV, of its own final value
    return slow_tau * np.log(ideal_taps()[slow_tap] / 4e-3)


def write_table_of(path, t, en, taps, va, idd, idd_off):
    on = t > EDGE
    names = ["time", "en", "vsupply"] + TAPS + ["va", "pg", "idd"]
    columns = [t, en, np.full_like(t, SUPPLY)] + [taps[tap] for tap in TAPS]
    columns += [np.where(on, va, 0.0), np.where(on, 1.05, SUPPLY), np.where(on, idd, idd_off)]
    write_table(path, names, columns)


def write_run(folder, t, en, taps, va=0.72, idd=70e-6, log=OFF_LOG, idd_off=0.35e-6, ends=None):
    """pg at the supply and idd_off drawn while en is low, then the given running state; the end
    pairs' runs repeat the mid-scale run unless ends gives their taps by pair."""
    (folder / "run.log").write_text(log)
    write_table_of(folder / "enable.dat", t, en, taps, va, idd, idd_off)
    for pair in ENABLE_ENDS:
        write_table_of(folder / f"enable_{pair}.dat", t, en, (ends or {}).get(pair, taps), va, idd, idd_off)


def test_edge_between_samples():
    t, en, _ = enable_run("w_n318")
    assert enable_edge(t, en, np.full_like(t, SUPPLY)) == pytest.approx(EDGE, abs=1e-12)


def test_edge_needs_en_low_first():
    t, en, _ = enable_run("w_n318")
    with pytest.raises(MeasureError):
        enable_edge(t, SUPPLY - en, np.full_like(t, SUPPLY))


def test_edge_that_falls_back_fails():
    t, en, _ = enable_run("w_n318")
    en[t > 150e-6] = 0.0
    with pytest.raises(MeasureError):
        enable_edge(t, en, np.full_like(t, SUPPLY))


# the slowest tap first in TAPS or last
@pytest.mark.parametrize("slow_tap", ["w_p043", "w_n318"])
def test_settling_known_rise(slow_tap):
    t, _, taps = enable_run(slow_tap)
    settle, tap, span = enable_settling(t, taps, EDGE)
    assert tap == slow_tap
    assert settle == pytest.approx(expected_start(slow_tap), abs=5e-9)
    assert span == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("slow_tap", ["w_p043", "w_n318"])
def test_cli_enable(tmp_path, slow_tap):
    t, en, taps = enable_run(slow_tap)
    write_run(tmp_path, t, en, taps)
    done = run_cli("enable", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["idd_off_ua"] == pytest.approx(0.35)
    assert found["en_start_us"] == pytest.approx(expected_start(slow_tap) * 1e6, abs=5e-3)
    assert found["off_tap_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["off_pg_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["en_span_mv"] == pytest.approx(400.0, rel=1e-6)
    for pair in ENABLE_ENDS:
        assert found[f"en_start_{pair}_us"] == pytest.approx(expected_start(slow_tap) * 1e6, abs=5e-3)
        assert found[f"en_span_{pair}_mv"] == pytest.approx(400.0, rel=1e-6)


# the end pairs: each is judged on its own run, whichever of the two is slower
@pytest.mark.parametrize("slow_pair", ["span_lo", "span_hi"])
def test_cli_enable_end_pair_slower(tmp_path, slow_pair):
    t, en, taps = enable_run("w_n318")
    _, _, slow = enable_run("w_p043", slow_tau=10e-6)
    write_run(tmp_path, t, en, taps, ends={slow_pair: slow})
    done = run_cli("enable", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["en_start_us"] == pytest.approx(expected_start("w_n318") * 1e6, abs=5e-3)
    assert found[f"en_start_{slow_pair}_us"] == pytest.approx(expected_start("w_p043", 10e-6) * 1e6, abs=5e-3)
    other = next(pair for pair in ENABLE_ENDS if pair != slow_pair)
    assert found[f"en_start_{other}_us"] == pytest.approx(expected_start("w_n318") * 1e6, abs=5e-3)


@pytest.mark.parametrize("pair", ["span_lo", "span_hi"])
def test_cli_enable_missing_end_pair_fails(tmp_path, pair):
    t, en, taps = enable_run("w_n318")
    write_run(tmp_path, t, en, taps)
    (tmp_path / f"enable_{pair}.dat").unlink()
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_enable_dead_core_at_an_end_pair_fails(tmp_path):
    # mid-scale starts, but with the codes at span_hi every tap stays at 0 V
    t, en, taps = enable_run("w_n318")
    write_run(tmp_path, t, en, taps, ends={"span_hi": {tap: np.zeros_like(t) for tap in TAPS}})
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_enable_missing_current_fails(tmp_path):
    t, en, taps = enable_run("w_n318")
    write_run(tmp_path, t, en, taps, log="off_from_us = 30\noff_to_us = 50\n")
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert "off_supply_ua" in done.stderr
    assert done.stdout == ""


def test_cli_enable_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text(OFF_LOG)
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_enable_garbled_fails(tmp_path):
    (tmp_path / "run.log").write_text(OFF_LOG)
    (tmp_path / "enable.dat").write_text(" time en vsupply\n 0 0 1.8\n 1e-6 oops 1.8\n")
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_enable_window_after_edge_fails(tmp_path):
    t, en, taps = enable_run("w_n318")
    write_run(tmp_path, t, en, taps, log="off_supply_ua = 0.35\noff_from_us = 40\noff_to_us = 60\n")
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert "window" in done.stderr


def test_cli_enable_unsettled_off_phase_fails(tmp_path):
    # the supply current still falls from 2 uA to 0.35 uA through the window with en low
    t, en, taps = enable_run("w_n318")
    falling = 0.35e-6 + 1.65e-6 * np.clip(50e-6 - t, 0, None) / 50e-6
    write_run(tmp_path, t, en, taps, idd_off=falling)
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert "not settled" in done.stderr


def test_cli_enable_dead_core_fails(tmp_path):
    # en rises, but the core stays off: every tap at 0 V and the supply current at 1 uA
    t, en, _ = enable_run("w_n318")
    taps = {tap: np.zeros_like(t) for tap in TAPS}
    write_run(tmp_path, t, en, taps, va=0.0, idd=1e-6)
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_enable_low_current_core_fails(tmp_path):
    # the taps come up, but va and the supply current say the core sits in its low-current state
    t, en, taps = enable_run("w_n318")
    write_run(tmp_path, t, en, taps, va=0.1, idd=10e-6)
    done = run_cli("enable", tmp_path)
    assert done.returncode == 1
    assert "running state" in done.stderr
