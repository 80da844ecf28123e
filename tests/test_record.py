import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from farl.ladder import TAPS, WEIGHTS
from farl.record import (
    RecordError, crossings, ideal_kernel, kernel_from_taps, read_taps, step_edge, worst_shift, zc_shift,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def ideal_taps(v0=0.9, span=0.4):
    return {tap: v0 + WEIGHTS[tap] / 0.318310 * span for tap in TAPS}


def run_cli(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "farl.record", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def write_taps(path, taps, extra=""):
    path.write_text("".join(f"{tap} = {volts}\n" for tap, volts in taps.items()) + extra)
    return path


# kernels

def test_ideal_kernel_is_the_log():
    offsets = np.arange(-2, 3)
    r2 = offsets[:, None] ** 2 + offsets[None, :] ** 2
    expected = -1 / np.pi * (1 - r2 / 2) * np.exp(-r2 / 2)
    kernel = ideal_kernel()
    assert kernel.shape == (5, 5)
    assert np.abs(kernel - expected).max() < 1e-6
    assert kernel[2, 2] == -0.318310
    assert kernel.sum() == pytest.approx(-0.148618, abs=1e-9)


def test_kernel_from_taps_scale_and_sign():
    assert np.abs(kernel_from_taps(ideal_taps()) - ideal_kernel()).max() < 1e-12
    assert np.abs(kernel_from_taps(ideal_taps(v0=0.87, span=0.8)) - 2 * ideal_kernel()).max() < 1e-12


def test_kernel_from_taps_needs_every_tap():
    taps = ideal_taps()
    del taps["w_p039"]
    with pytest.raises(RecordError, match="w_p039"):
        kernel_from_taps(taps)
    with pytest.raises(RecordError):
        kernel_from_taps(dict(ideal_taps(), w_n043=0.85))


# shifts

@pytest.mark.parametrize("scale", [1.0, 1.05])
def test_scaled_ideal_kernel_does_not_shift(scale):
    worst, shifts = zc_shift(scale * ideal_kernel())
    assert len(shifts) == 124
    assert abs(worst) < 1e-12


def test_record_edge_is_slanted():
    # the ideal crossings follow the edge's 5 degree lean over the 124 valid rows
    positions = crossings(step_edge(), ideal_kernel())
    assert np.polyfit(np.arange(len(positions)), positions, 1)[0] == pytest.approx(np.tan(np.radians(5)), rel=0.01)
    assert np.ptp(positions % 1) > 0.9


def test_centre_weight_shift_by_hand():
    # Upright edge between columns 63 and 64, so each row's response at column x is the sum of the
    # kernel's column sums c(dx) over the bright columns x + dx >= 64.
    #   c(0) = -0.318310 + 2 (-0.096532) + 2 (0.043079) = -0.425216
    #   c(1) = -0.096532 + 2 (0) + 2 (0.039193)        = -0.018146
    #   c(2) = 0.043079 + 2 (0.039193) + 2 (0.017490)   = 0.156445
    # At column 63 the response is c(1) + c(2) = 0.138299, at 64 it is c(0) + c(1) + c(2) = -0.286917,
    # so the crossing is at 63 + 0.138299 / 0.425216 = 63.325244. Raising the centre by 0.01 moves
    # only column 64's value, to -0.276917, and the crossing to 63 + 0.138299 / 0.415216 = 63.333077,
    # a shift of +0.007833 px.
    image = step_edge(angle=0, edge=63.5)
    assert np.all(crossings(image, ideal_kernel()) == pytest.approx(63.325244, abs=1e-6))

    kernel = ideal_kernel()
    kernel[2, 2] += 0.01
    worst, shifts = zc_shift(kernel, image)
    assert worst == pytest.approx(0.007833, abs=2e-6)
    assert np.ptp(shifts) < 1e-12


def test_worst_shift_keeps_its_sign():
    assert worst_shift([0.2, -0.7, 0.6]) == -0.7
    assert worst_shift([0.6, -0.7, 0.2]) == -0.7
    assert worst_shift([-0.2, 0.7, -0.6]) == 0.7
    assert worst_shift([-0.6, 0.7, -0.2]) == 0.7
    with pytest.raises(RecordError):
        worst_shift([0.1, np.nan])


@pytest.mark.parametrize("image", [
    np.zeros((128, 128)),
    np.ones((128, 128)),
    np.tile((np.arange(128) // 32 % 2).astype(float), (128, 1)),
], ids=["dark", "bright", "two_edges"])
def test_row_without_one_crossing_fails(image):
    with pytest.raises(RecordError, match="falling zero crossings"):
        crossings(image, ideal_kernel())


# tap files and command line

def test_cli_nominal_and_one_unit_low():
    nominal = run_cli(CASES / "record_nominal.txt")
    assert nominal.returncode == 0
    assert re.fullmatch(r"zc_shift_px = \S+\n", nominal.stdout)
    assert float(nominal.stdout.split(" = ")[1]) < 1e-7
    assert "=" not in nominal.stderr

    low = run_cli(CASES / "record_p017_low.txt")
    assert low.returncode == 0
    worst, _ = zc_shift(kernel_from_taps(read_taps(CASES / "record_p017_low.txt")))
    assert worst < -0.01
    assert low.stdout == f"zc_shift_px = {abs(worst):.6g}\n"


@pytest.mark.parametrize("case, error", [
    ("missing_file", "can't read"),
    ("garbled", "not a number"),
    ("tap_missing", "no voltage for w_n097"),
    ("duplicate", "twice"),
    ("unknown", "not a tap"),
    ("infinite", "not finite"),
])
def test_bad_tap_files_fail(tmp_path, case, error):
    taps = ideal_taps()
    extra = ""
    if case == "garbled":
        taps["w_n097"] = "0.77869x355"
    elif case == "tap_missing":
        del taps["w_n097"]
    elif case == "duplicate":
        extra = "w_p017 = 0.92\n"
    elif case == "unknown":
        extra = "w_p018 = 0.92\n"
    elif case == "infinite":
        taps["w_p043"] = "1e999"
    path = tmp_path / "taps.txt"
    if case != "missing_file":
        write_taps(path, taps, extra)

    with pytest.raises(RecordError, match=error):
        read_taps(path)
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert error in result.stderr


def test_tap_file_skips_comments_and_blank_lines(tmp_path):
    path = write_taps(tmp_path / "taps.txt", ideal_taps(), "\n# a comment\n* another\n")
    assert read_taps(path) == pytest.approx(ideal_taps(), abs=1e-9)
