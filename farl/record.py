"""Step-edge record: zero-crossing shift of the realised LoG kernel against the ideal one."""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.signal import convolve2d

from farl.ladder import TAPS, WEIGHTS
from farl.measure import NUMBER, SPAN_NOMINAL, SPAN_WEIGHT


class RecordError(Exception):
    """The taps or the image can't give a shift, so the record is void."""


# tap at each squared distance from the centre
TAP_AT_R2 = {0: "w_n318", 1: "w_n097", 2: "w_0", 4: "w_p043", 5: "w_p039", 8: "w_p017"}
HALF = 2

SIZE = 128
ANGLE_DEG = 5.0


# kernels

def _kernel(weights):
    offsets = range(-HALF, HALF + 1)
    return np.array([[weights[TAP_AT_R2[dx * dx + dy * dy]] for dx in offsets] for dy in offsets], dtype=float)


def ideal_kernel():
    return _kernel(WEIGHTS)


def kernel_from_taps(taps):
    missing = [tap for tap in TAPS if tap not in taps]
    if missing:
        raise RecordError(f"no voltage for {', '.join(missing)}")
    unknown = [name for name in taps if name not in TAPS]
    if unknown:
        raise RecordError(f"{', '.join(unknown)} is not a tap of the ladder")
    if not all(np.isfinite(taps[tap]) for tap in TAPS):
        raise RecordError("a tap voltage is not finite")

    v0 = taps["w_0"]
    return _kernel({tap: (taps[tap] - v0) * SPAN_WEIGHT / SPAN_NOMINAL for tap in TAPS})


# image

def _ramp_integral(u):
    return np.where(u <= 0, 0.0, np.where(u >= 1, u - 0.5, u * u / 2))


def step_edge(size=SIZE, angle=ANGLE_DEG, edge=None):
    """Dark (0) left of a straight edge and bright (1) right of it, each pixel holding its exact
    bright fraction. Pixel centres sit on whole coordinates. The edge passes column `edge` (by
    default the centre) at the middle row and leans by `angle` degrees from vertical. At 5 degrees
    it moves 11 columns over 128 rows, so the rows sample the whole range of sub-pixel phases."""
    middle = (size - 1) / 2
    if edge is None:
        edge = middle
    slope = np.tan(np.radians(angle))
    rows, columns = np.mgrid[0:size, 0:size].astype(float)

    # how far each pixel's right side lies past the edge, at its top and bottom
    top = columns + 0.5 - (edge + slope * (rows - 0.5 - middle))
    bottom = top - slope
    if slope == 0:
        return np.clip(top, 0.0, 1.0)

    # mean of clip(u, 0, 1) over the pixel's height, exact because u is linear in the row
    fraction = (_ramp_integral(top) - _ramp_integral(bottom)) / (top - bottom)
    return np.where(np.minimum(top, bottom) >= 1, 1.0, fraction)


# crossings and shift

def crossings(image, kernel):
    """Column of the falling zero crossing in each row of the valid response, in the image's
    coordinates. A row with none, or with more than one, voids the record."""
    image = np.asarray(image, dtype=float)
    kernel = np.asarray(kernel, dtype=float)
    if kernel.shape != (2 * HALF + 1, 2 * HALF + 1):
        raise RecordError(f"the kernel is {kernel.shape}, not 5 x 5")
    if image.ndim != 2 or min(image.shape) <= 2 * HALF + 1:
        raise RecordError(f"the image is {image.shape}, too small for a 5 x 5 kernel")
    if not (np.all(np.isfinite(image)) and np.all(np.isfinite(kernel))):
        raise RecordError("the image or the kernel is not finite")

    response = convolve2d(image, kernel, mode="valid")
    positions = []
    for row, values in enumerate(response):
        found = np.nonzero((values[:-1] > 0) & (values[1:] < 0))[0]
        if len(found) != 1:
            raise RecordError(f"image row {row + HALF} has {len(found)} falling zero crossings, not one")
        k = found[0]
        positions.append(k + values[k] / (values[k] - values[k + 1]))
    return np.array(positions) + HALF


def worst_shift(shifts):
    shifts = np.asarray(shifts, dtype=float)
    if not shifts.size:
        raise RecordError("no shifts to pick the worst of")
    if not np.all(np.isfinite(shifts)):
        raise RecordError("a shift is not finite")
    return float(shifts[np.argmax(np.abs(shifts))])


def zc_shift(kernel, image=None):
    if image is None:
        image = step_edge()
    shifts = crossings(image, kernel) - crossings(image, ideal_kernel())
    return worst_shift(shifts), shifts


# tap file

def read_taps(path):
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None

    taps = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text[0] in "*#":
            continue
        match = re.fullmatch(r"(\w+)[ \t]*=[ \t]*(\S+)", text)
        if not match:
            raise RecordError(f"{path.name} line {number} is not a tap name and a voltage")
        name, value = match[1], match[2]
        if name not in TAPS:
            raise RecordError(f"{path.name} line {number}: {name} is not a tap of the ladder")
        if name in taps:
            raise RecordError(f"{path.name} gives {name} twice")
        if not re.fullmatch(NUMBER, value):
            raise RecordError(f"{path.name} line {number}: {name} is not a number: {value!r}")
        volts = float(value)
        if not np.isfinite(volts):
            raise RecordError(f"{path.name} line {number}: {name} is not finite")
        taps[name] = volts

    missing = [tap for tap in TAPS if tap not in taps]
    if missing:
        raise RecordError(f"{path.name} has no voltage for {', '.join(missing)}")
    return taps


# command line

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print("usage: python3 -m farl.record TAPFILE", file=sys.stderr)
        return 1

    try:
        signed, shifts = zc_shift(kernel_from_taps(read_taps(args[0])))
    except RecordError as error:
        print(f"farl.record: {error}", file=sys.stderr)
        return 1

    # Notes go to stderr and hold no '=', because signoff reads every "name = number" line of
    # stdout as a figure.
    print(f"zc_shift_px = {abs(signed):.6g}")
    row = int(np.argmax(np.abs(shifts))) + HALF
    print(f"note: the largest shift is {signed:+.6g} px (realised minus ideal) in image row {row}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
