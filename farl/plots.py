"""Datasheet plots from a run folder of signoff/farl.toml."""

import io
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from scipy.signal import convolve2d

from farl import record
from farl.ladder import TAPS
from farl.measure import HF_BAND, SETTLE_FRACTION, MeasureError, column, complex_column, read_log, read_table, scale

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
DEFAULT_RUN = "build/signoff/farl"

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLY_MV = {"tt": 1800, "ss_cold": 1620, "ff_hot": 1980}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
ERROR_TAPS = ["w_p043", "w_p039", "w_p017", "w_n097"]
TAP_LIMIT_PCT = 0.5
RAMPS_US = [10, 100]
TAP_COLOURS = dict(zip(TAPS, ("tab:purple", "tab:pink", "tab:orange", "black", "tab:green", "tab:blue")))
PSRR_HF_MIN_DB = 20
TEMPS = [-20, 85]

SIZE = (6, 3.5)
DPI = 100
PALETTE = 64
STYLE = {"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True, "grid.alpha": 0.3}


class PlotError(Exception):
    """A section of the run folder is missing or unreadable, so the plot is not made."""


# reading

def _existing(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return path


def _load(path, scale_name, pick):
    """The scale of a wrdata table and what pick takes from it."""
    try:
        table = read_table(_existing(path))
        return scale(table, scale_name), pick(table)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def _figures(path, names):
    try:
        return read_log(_existing(path), names)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def _noise_density(table):
    present = [name for name in ("onoise", "onoise_spectrum") if name in table[0]]
    if len(present) != 1:
        raise MeasureError("needs exactly one of onoise and onoise_spectrum")
    return column(table, present[0])


def view(run):
    netlists = run / "netlists"
    if (netlists / "farl_core.schematic.spice").is_file():
        return "schematic"
    if (netlists / "farl_core.spice").is_file():
        return "extracted core, schematic start-up and buffer"
    raise PlotError(f"{netlists} holds no farl_core netlist, so the view of the run is unknown")


# figures

# the run as the captions name it, the folder unless a label is given
RUN_LABEL = None


def source(run):
    return RUN_LABEL or str(run)


def _save(figure, output, caption):
    lines = textwrap.wrap(caption, 115)
    figure.text(0.01, 0.015, "\n".join(lines), fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.01 + 0.033 * len(lines), 1, 1))

    # A 64-colour palette cuts each file to about a quarter of matplotlib's own.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(output, optimize=True)


def plot_span_temp(run, output):
    folders = [_existing(run / "spec" / "model" / corner) for corner in CORNERS]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)

    for corner, folder in zip(CORNERS, folders):
        supply = SUPPLY_MV[corner]
        for kind, line in (("transistor", "-"), ("model", "--")):
            temp, span = _load(folder / f"{kind}_{supply}.dat", "temp-sweep", lambda table: column(table, "span"))
            label = f"{corner}, {supply / 1000:.2f} V" if kind == "transistor" else None
            axes.plot(temp, span * 1e3, line, color=COLOURS[corner], marker="." if kind == "transistor" else None,
                      label=label)

    axes.plot([], [], "--", color="0.4", label="Verilog-A model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("span (mV)")
    axes.set_title("Span over temperature, each corner at its own supply")
    axes.legend(loc="best")
    _save(figure, output, f"Transistors ({view(run)}) and model (dashed), from {source(run)}")
    return folders


def tap_errors(run, corner):
    """Signed tap errors (% of span) of the corner's nominal run, and one row a mismatch sample.

    Every dc row has samples, so the nominal comes from the function bench, whose settled
    power-up gives the same figures through the same post script."""
    names = [f"tap_err_{tap[2:]}_pct" for tap in ERROR_TAPS]
    dc = run / "spec" / "dc"
    nominal = _figures(run / "spec" / "function" / corner / "post.log", names)

    found = {}
    for folder in dc.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match:
            found[int(match[1])] = folder
    if len(found) < 2 or sorted(found) != list(range(1, len(found) + 1)):
        raise PlotError(f"{dc} needs {corner}_sample_1 to _N with N at least 2, and has {sorted(found)}")
    samples = np.array([[_figures(found[number] / "post.log", names)[name] for name in names]
                        for number in sorted(found)])
    return np.array([nominal[name] for name in names]), samples


def plot_tap_errors(run, output):
    errors = {corner: tap_errors(run, corner) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    positions = np.arange(len(ERROR_TAPS))

    for index, corner in enumerate(CORNERS):
        nominal, samples = errors[corner]
        where = positions + (index - 1) * 0.22
        axes.errorbar(where, samples.mean(axis=0), yerr=3 * samples.std(axis=0, ddof=1), fmt="_", markersize=8,
                      capsize=3, color=COLOURS[corner], label=f"{corner}, mean ± 3 sigma of {len(samples)}")
        axes.plot(where, nominal, "o", color=COLOURS[corner], markersize=4)

    axes.plot([], [], "o", color="0.4", markersize=4, label="nominal, function bench")
    for limit in (-TAP_LIMIT_PCT, TAP_LIMIT_PCT):
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=1)
    axes.set_xticks(positions, ERROR_TAPS)
    axes.set_xlim(-0.6, len(ERROR_TAPS) - 0.4)
    axes.set_ylim(-0.65, 0.65)
    axes.set_ylabel("tap error (% of span)")
    axes.set_title("Signed tap errors against the ±0.5 % limit")
    axes.legend(loc="upper center", ncol=2)
    _save(figure, output, f"dc bench samples and function bench ({view(run)}), from {source(run)}")

    spec = run / "spec"
    return [spec / "function" / corner for corner in CORNERS] + [spec / "dc" / f"{corner}_sample_*" for corner in CORNERS]


def plot_startup(run, output):
    startup = run / "spec" / "startup"
    figure, panels = plt.subplots(1, len(CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    folders = []

    for axes, corner in zip(panels, CORNERS):
        for ramp, line in zip(RAMPS_US, ("-", "--")):
            for temp, colour in zip(TEMPS, ("tab:blue", "tab:red")):
                folder = startup / f"{corner}_ramp_us_{ramp}_temp_{temp}"
                time, span = _load(folder / "startup.dat", "time", lambda table: column(table, "span"))
                axes.plot(time * 1e6, span * 1e3, line, color=colour, linewidth=1,
                          label=f"{ramp} us ramp, {temp} C")
                folders.append(folder)
        axes.set_title(f"{corner}, {SUPPLY_MV[corner] / 1000:.2f} V")
        axes.set_xlabel("time from ramp start (us)")

    panels[0].set_ylabel("span (mV)")
    panels[0].legend(loc="lower right")
    _save(figure, output, f"Start-up transient ({view(run)}), from {source(run)}")
    return folders


def plot_psrr_noise(run, output):
    figure, (rejection, noise) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    folders = []

    for corner in CORNERS:
        folder = run / "spec" / "psrr" / corner
        freq, response = _load(folder / "psrr.dat", "frequency", lambda table: complex_column(table, "span"))
        rejection.semilogx(freq, -20 * np.log10(np.abs(response)), color=COLOURS[corner], label=corner)
        folders.append(folder)

        folder = run / "spec" / "noise" / corner
        freq, density = _load(folder / "noise.dat", "frequency", _noise_density)
        noise.loglog(freq, density * 1e9, color=COLOURS[corner], label=corner)
        folders.append(folder)

    rejection.axvspan(*HF_BAND, color="0.9", zorder=0)
    rejection.axhline(PSRR_HF_MIN_DB, color="0.5", linestyle=":", linewidth=1)
    rejection.set_title("Span rejection of supply")
    rejection.set_ylabel("rejection (dB)")
    noise.set_title("Span noise density (.noise)")
    noise.set_ylabel("noise (nV/sqrt(Hz))")
    for axes in (rejection, noise):
        axes.set_xlabel("frequency (Hz)")
        axes.legend(loc="best")
    _save(figure, output, f"Small-signal runs ({view(run)}), from {source(run)}")
    return folders


def _edges(folder):
    values = _figures(folder / "run.log", ["edge_1_us", "edge_2_us", "phase_us", "span_op_mv"])
    return values["edge_1_us"] * 1e-6, values["phase_us"] * 1e-6, values["span_op_mv"] * 1e-3


def _plot_taps(run, output, bench, title, caption, unit, scale_time, shown_fraction, bands=True):
    """Each tap against its value just before the first edge, one panel a corner, over the first
    part of the phase."""
    figure, panels = plt.subplots(1, len(CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    folders = []

    for axes, corner in zip(panels, CORNERS):
        folder = run / "spec" / bench / corner
        edge, phase, span = _edges(folder)
        time, taps = _load(folder / f"{bench}.dat", "time", lambda table: {tap: column(table, tap) for tap in TAPS})
        shown = (time >= edge - 0.05 * phase) & (time <= edge + shown_fraction * phase)
        for tap in TAPS:
            before = np.interp(edge, time, taps[tap])
            axes.plot((time[shown] - edge) * scale_time, (taps[tap][shown] - before) * 1e3,
                      color=TAP_COLOURS[tap], linewidth=1, label=tap)
        band = SETTLE_FRACTION * span * 1e3
        for level in (-band, band) if bands else ():
            axes.axhline(level, color="0.5", linestyle=":", linewidth=0.8)
        axes.set_title(f"{corner}, {SUPPLY_MV[corner] / 1000:.2f} V")
        axes.set_xlabel(f"time from the edge ({unit})")
        folders.append(folder)

    panels[0].set_ylabel("tap minus its value before (mV)")
    panels[-1].legend(loc="best", ncol=2)
    figure.suptitle(title, fontsize=9)
    marks = ", dotted lines at 0.1 % of span" if bands else ""
    _save(figure, output, f"{caption} ({view(run)}){marks}, from {source(run)}")
    return folders


def plot_step(run, output):
    return _plot_taps(run, output, "step", "Taps after a 50 mV supply step up (1 ns edge)",
                      "Supply step", "us", 1e6, 0.5)


def plot_kick(run, output):
    return _plot_taps(run, output, "kick", "Taps after a 50 fC kick into each (2.5 V through 20 fF, rising)",
                      "Kick", "ns", 1e9, 0.5)


def plot_trim_load(run, output):
    return _plot_taps(run, output, "trim_load", "Taps after both codes go 100000 to 011111 (1 ns edges, circuit running)",
                      "Code change through the MSB carry", "us", 1e6, 0.25, bands=False)


def plot_record(run, output):
    folders = [_existing(run / "spec" / "model" / corner) for corner in CORNERS]
    results = {}
    for corner, folder in zip(CORNERS, folders):
        path = _existing(folder / "model_taps.txt")
        try:
            kernel = record.kernel_from_taps(record.read_taps(path))
            results[corner] = (kernel, *record.zc_shift(kernel))
        except record.RecordError as error:
            raise PlotError(f"{path}: {error}") from None
    corner = max(CORNERS, key=lambda name: abs(results[name][1]))
    kernel, worst, shifts = results[corner]

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    rows = np.arange(len(shifts)) + record.HALF
    axes.plot(rows, shifts, color=COLOURS[corner], linewidth=1)
    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_xlabel("image row")
    axes.set_ylabel("crossing shift, realised minus ideal (px)")
    axes.set_title(f"Zero crossings of a {record.SIZE} x {record.SIZE} step edge at {corner}, "
                   f"largest {worst:+.4f} px")

    # the realised response near the edge, with its crossings
    image = record.step_edge()
    response = convolve2d(image, kernel, mode="valid")
    edge = record.crossings(image, kernel)[:24] - record.HALF
    left = int(round(edge.mean())) - 6
    bound = np.abs(response).max()
    inset = axes.inset_axes((0.8, 0.09, 0.18, 0.22))
    inset.imshow(response[:24, left:left + 12], cmap="RdBu", vmin=-bound, vmax=bound, aspect="auto",
                 extent=(left - 0.5, left + 11.5, 23.5, -0.5))
    inset.plot(edge, np.arange(24), "k.", markersize=2)
    inset.set_xticks([])
    inset.set_yticks([])
    inset.grid(False)
    inset.set_title("response, rows 2 to 25", fontsize=6)

    largest = ", ".join(f"{name} {abs(results[name][1]):.4f}" for name in CORNERS)
    _save(figure, output, f"Verilog-A model's taps (largest shift {largest} px), from {source(run)}")
    return folders


PLOTS = {
    "plot_span_temp.png": plot_span_temp,
    "plot_tap_errors.png": plot_tap_errors,
    "plot_startup.png": plot_startup,
    "plot_psrr_noise.png": plot_psrr_noise,
    "plot_record.png": plot_record,
    "plot_step.png": plot_step,
    "plot_kick.png": plot_kick,
    "plot_trim_load.png": plot_trim_load,
}


def main(argv=None):
    global RUN_LABEL
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 2:
        print("usage: python3 -m farl.plots [RUN [LABEL]]", file=sys.stderr)
        return 1
    run = Path(args[0] if args else DEFAULT_RUN)
    RUN_LABEL = args[1] if len(args) > 1 else None
    if not (run / "spec").is_dir():
        print(f"farl.plots: {run / 'spec'} is missing, so {run} is not a run folder of signoff", file=sys.stderr)
        return 1

    # A plot that can't be made fails the command, and the others are still drawn.
    failed = 0
    plt.rcParams.update(STYLE)
    for name, plot in PLOTS.items():
        output = DOC / name
        try:
            folders = plot(run, output)
        except PlotError as error:
            print(f"farl.plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{output.relative_to(ROOT)} from {', '.join(str(folder) for folder in folders)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
