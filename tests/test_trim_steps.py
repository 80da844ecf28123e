import numpy as np
import pytest

from farl.measure import PROBES, MeasureError, trim_steps
from test_measure import figures, ideal_taps, run_cli, string_probes

CODES = np.arange(64)


def linear(mid, step_pct):
    return mid * (1 + step_pct / 100 * (CODES - 32))


def trim_log(span_sweep, v0_sweep, idd=72.0):
    """run.log of the trim_steps bench: the span sweep at V0 = 900 mV, the V0 sweep at 400 mV."""
    lines = []
    for sweep, values in (("span", span_sweep), ("v0", v0_sweep)):
        for code, value in enumerate(values):
            span, v0 = (value, 900.0) if sweep == "span" else (400.0, value)
            lines += [f"{sweep}_code{code}_span_mv = {span:.10e}", f"{sweep}_code{code}_v0_mv = {v0:.10e}",
                      f"{sweep}_code{code}_va_v = 7.186e-01", f"{sweep}_code{code}_idd_ua = {idd:.6e}"]
    return "\n".join(lines) + "\n"


# steps and ends

def test_trim_equal_steps():
    # 0.14 % a code: code 0 is 32 steps under mid-scale and code 63 is 31 over
    result = trim_steps(linear(400.0, 0.14))
    assert result["step_max_pct"] == pytest.approx(0.14, abs=1e-9)
    assert result["step_min_pct"] == pytest.approx(0.14, abs=1e-9)
    assert result["lo_pct"] == pytest.approx(-4.48, abs=1e-9)
    assert result["hi_pct"] == pytest.approx(4.34, abs=1e-9)


@pytest.mark.parametrize("big, small", [(3, 59), (59, 3)])
def test_trim_unequal_steps_either_order(big, small):
    # 0.2 % a code, with the step above code big 1.5 times and the step above code small half
    steps = np.full(63, 0.2)
    steps[big] = 0.3
    steps[small] = 0.1
    values = 900.0 * np.concatenate(([0.0], np.cumsum(steps))) / 100
    values += 900.0 - values[32]
    result = trim_steps(values)
    assert result["step_max_pct"] == pytest.approx(0.3, abs=1e-9)
    assert result["step_min_pct"] == pytest.approx(0.1, abs=1e-9)
    assert result["step_max_code"] == big
    assert result["step_min_code"] == small
    assert result["hi_pct"] - result["lo_pct"] == pytest.approx(0.2 * 63, abs=1e-9)


def test_trim_falling_step():
    values = linear(400.0, 0.28)
    values[9] = values[8] - 0.1
    assert trim_steps(values)["step_min_pct"] == pytest.approx(-0.025, abs=1e-9)


@pytest.mark.parametrize("values", [linear(400.0, 0.28)[:63], np.where(CODES == 5, np.nan, 400.0),
                                    linear(400.0, 0.28) - 400.0])
def test_trim_bad_sweeps_fail(values):
    with pytest.raises(MeasureError):
        trim_steps(values)


# command line

def test_cli_trim_steps(tmp_path):
    (tmp_path / "run.log").write_text(trim_log(linear(403.2, 0.135), linear(901.8, 0.1)))
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["span_step_max_pct", "span_step_min_pct", "span_lo_pct", "span_hi_pct",
                           "v0_step_max_pct", "v0_step_min_pct", "v0_lo_pct", "v0_hi_pct"]
    assert found == pytest.approx({"span_step_max_pct": 0.135, "span_step_min_pct": 0.135, "span_lo_pct": -4.32,
                                   "span_hi_pct": 4.185, "v0_step_max_pct": 0.1, "v0_step_min_pct": 0.1,
                                   "v0_lo_pct": -3.2, "v0_hi_pct": 3.1}, abs=1e-5)


@pytest.mark.parametrize("old, new", [
    ("span_code7_span_mv", "span_code7_span"),
    ("v0_code63_v0_mv", "v0_code_63_v0_mv"),
])
def test_cli_trim_steps_missing_code_fails(tmp_path, old, new):
    text = trim_log(linear(400.0, 0.28), linear(900.0, 0.19))
    (tmp_path / "run.log").write_text(text.replace(old + " =", new + " ="))
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert old in done.stderr


def test_cli_trim_steps_garbled_fails(tmp_path):
    text = trim_log(linear(400.0, 0.28), linear(900.0, 0.19))
    line = next(line for line in text.splitlines() if line.startswith("v0_code12_v0_mv"))
    (tmp_path / "run.log").write_text(text.replace(line, "v0_code12_v0_mv = 9.0x"))
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "v0_code12_v0_mv" in done.stderr


def test_cli_trim_steps_dead_core_fails(tmp_path):
    # every code at 0.02 uA, a core that never started
    (tmp_path / "run.log").write_text(trim_log(linear(400.0, 0.28), linear(900.0, 0.19), idd=0.02))
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "running state" in done.stderr


def test_cli_trim_steps_transient_fallback_fails(tmp_path):
    text = trim_log(linear(400.0, 0.28), linear(900.0, 0.19))
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + text)
    done = run_cli("trim_steps", tmp_path)
    assert done.returncode == 1
    assert "transient" in done.stderr


# ends of both codes

def ends_log(extremes):
    lines = []
    for extreme, (v0, span) in extremes.items():
        taps = ideal_taps(v0, span)
        lines += [f"{extreme}_va_v = 7.186e-01", f"{extreme}_idd_ua = 7.2e+01"]
        lines += [f"{extreme}_v_{tap} = {value:.10e}" for tap, value in taps.items()]
        # unshunted strings of 9k + 13k above w_0 and 49k + 113k below
        values = string_probes(9e3, 13e3, None) + string_probes(49e3, 113e3, None)
        lines += [f"{extreme}_{name} = {value:.10e}" for name, value in zip(PROBES, values)]
    return "\n".join(lines) + "\n"


def test_cli_trim_ends(tmp_path):
    extremes = {"up": (0.927, 0.418), "down": (0.874, 0.385), "cross": (0.874, 0.418)}
    (tmp_path / "run.log").write_text(ends_log(extremes))
    done = run_cli("trim_ends", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # Isrc / Isink - 1 is (0.043079 / 0.318310) x 162 / 22 - 1 = -0.3431 % at any span
    for extreme, (v0, span) in extremes.items():
        assert found[f"{extreme}_span_mv"] == pytest.approx(span * 1e3)
        assert found[f"{extreme}_v0_mv"] == pytest.approx(v0 * 1e3)
        assert found[f"{extreme}_tap_err_pct"] < 1e-6
        assert found[f"{extreme}_isrc_isnk_pct"] == pytest.approx(-0.3431, abs=1e-3)
    assert not any(name.endswith("func_err_pct") for name in found)


def test_cli_trim_ends_missing_extreme_fails(tmp_path):
    (tmp_path / "run.log").write_text(ends_log({"up": (0.927, 0.418), "down": (0.874, 0.385)}))
    done = run_cli("trim_ends", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "cross_va_v" in done.stderr
