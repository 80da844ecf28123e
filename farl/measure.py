"""Figures from the benches' run.log and wrdata tables (noise.dat's column is onoise, or ngspice's own onoise_spectrum)."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from farl.ladder import TAPS, WEIGHTS


class MeasureError(Exception):
    """The data can't give a figure, so the run is void."""


# running state of the core
RUNNING = {
    "va_v": (0.45, 0.95),
    "idd_ua": (30.0, 200.0),
    "span_mv": (300.0, 500.0),
}

SPAN_WEIGHT = -WEIGHTS["w_n318"]
SPAN_NOMINAL = 0.4
TEMP_RANGE = (-20.0, 85.0)

# start-up
TRIGGER_V = 1.62
RUN_AFTER_T0 = 150e-6
FINAL_WINDOW = 20e-6
FLAT_FRACTION = 1e-3
FINAL_SPAN = (0.380, 0.420)
OP_AGREEMENT = 0.01
SETTLE_BAND = 0.01
VA_TOLERANCE = 5e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_TAIL = re.compile(rf"(?:[ \t]+\w+=[ \t]*{NUMBER})*[ \t\r]*")

SCALES = {"drift": "temp-sweep", "startup": "time", "stab": "frequency", "psrr": "frequency", "noise": "frequency",
          "step": "time", "kick": "time", "enable": "time", "enable_span_lo": "time", "enable_span_hi": "time",
          "trim_steps": "v-sweep", "trim_load": "time"}

# supply rejection at high frequency
HF_BAND = (1e5, 1e7)

# steps and kicks: each phase runs from an edge to the next, settled over its last stretch
SETTLE_FRACTION = 1e-3
PHASE_WINDOW = {"step": 2e-6, "kick": 0.5e-6}

# trim DACs: one sweep steps both DACs together through every code
TRIM_SWEEPS = {"span": "span", "v0": "v0"}
TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS
TRIM_MID = TRIM_CODES // 2
TRIM_ENDS = ("up", "down", "cross")

# a code change on a running circuit: the band is the final span's, the excursion beyond the
# band between a tap's old and new values is in % of span
TRIM_LOAD_WINDOW = 2e-6
TRIM_LOAD_BAND = 1e-3

# enable: the supply current with en low must be flat to 10 % and 1 pA
OFF_FLAT = 0.1
OFF_FLOOR = 1e-12
# the end pairs' runs, span 000000 with V0 111111 and span 111111 with V0 000000
ENABLE_ENDS = ("span_lo", "span_hi")


# run.log

def _log_value(name, value, tail, path):
    # print writes a complex scalar with a zero imaginary part as "re,-0.000000e+00"
    real = re.fullmatch(rf"({NUMBER})(?:,-?0\.0*e\+00)?", value)
    if not real or not MEASURE_TAIL.fullmatch(tail):
        raise MeasureError(f"{path.name}: {name} is not a number: {(value + tail).strip()!r}")
    number = float(real[1])
    if not np.isfinite(number):
        raise MeasureError(f"{path.name}: {name} is not finite: {value!r}")
    return number


def read_log(path, names):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    values = {}
    for name in names:
        pattern = re.compile(rf"^[ \t]*(?:(?:const|[a-z]+\d+)\.)?{re.escape(name)}[ \t]*=[ \t]*(\S*)(.*)$", re.I | re.M)
        found = {_log_value(name, match[1], match[2], path) for match in pattern.finditer(text)}
        if not found:
            raise MeasureError(f"{path.name} has no value for {name}")
        if len(found) > 1:
            shown = ", ".join(f"{each:g}" for each in sorted(found))
            raise MeasureError(f"{path.name} gives {name} {len(found)} different values ({shown})")
        values[name] = found.pop()
    return values


# wrdata tables

def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    names = lines[0].split()
    if not names or re.fullmatch(NUMBER, names[0]):
        raise MeasureError(f"{path.name} has no header line (wrdata needs wr_vecnames)")
    if len(names) < 2:
        raise MeasureError(f"{path.name} has a scale and no data column")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise MeasureError(f"{path.name} line {number} has {len(cells)} cells for {len(names)} names")
        if not all(re.fullmatch(NUMBER, cell) for cell in cells):
            raise MeasureError(f"{path.name} line {number} holds a cell that is not a number")
        rows.append([float(cell) for cell in cells])
    if len(rows) < 2:
        raise MeasureError(f"{path.name} has {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a number too large to be finite")
    return names, data


def _where(table, name):
    return [index for index, each in enumerate(table[0]) if each == name]


def column(table, name):
    where = _where(table, name)
    if not where:
        raise MeasureError(f"no column {name} in {' '.join(table[0])}")
    if len(where) != 1:
        raise MeasureError(f"column {name} appears {len(where)} times, so it is not a real vector")
    return table[1][:, where[0]]


def complex_column(table, name):
    where = _where(table, name)
    if not where:
        raise MeasureError(f"no column {name} in {' '.join(table[0])}")
    if len(where) != 2 or where[1] != where[0] + 1:
        raise MeasureError(f"column {name} is not one adjacent real and imaginary pair")
    return table[1][:, where[0]] + 1j * table[1][:, where[1]]


def scale(table, name):
    if table[0][0] != name:
        raise MeasureError(f"the scale is {table[0][0]}, not {name}")
    return table[1][:, 0]


# running state and taps

def running_state(values):
    for name, (low, high) in RUNNING.items():
        if name not in values:
            raise MeasureError(f"the running state needs {name}")
        if not low <= values[name] <= high:
            raise MeasureError(f"the core is not in its running state: {name} is {values[name]:g}, "
                               f"outside {low:g} to {high:g}")


def running_sweep(span, where):
    """Every point of a sweep must stay in the running state, span in volts."""
    low, high = RUNNING["span_mv"]
    if np.any(np.asarray(span) * 1e3 < low) or np.any(np.asarray(span) * 1e3 > high):
        raise MeasureError(f"the span leaves {low:g} to {high:g} mV {where}")


def worst(values):
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("nothing to pick the worst of")
    if not all(np.isfinite(value) for _, value in items):
        raise MeasureError("a value to pick the worst of is not finite")
    key, value = max(items, key=lambda item: abs(item[1]))
    return key, value


def tap_errors(v):
    missing = [tap for tap in TAPS if tap not in v]
    if missing:
        raise MeasureError(f"no voltage for {', '.join(missing)}")
    if not all(np.isfinite(v[tap]) for tap in TAPS):
        raise MeasureError("a tap voltage is not finite")

    v0 = v["w_0"]
    span = v0 - v["w_n318"]
    if not span > 0:
        raise MeasureError(f"the span is {span * 1e3:g} mV, not positive")

    others = [tap for tap in TAPS if tap != "w_0"]
    errors = {tap: 100 * ((v[tap] - v0) - WEIGHTS[tap] / SPAN_WEIGHT * span) / span for tap in others}
    function = {tap: 100 * (v[tap] - (v0 + WEIGHTS[tap] * SPAN_NOMINAL / SPAN_WEIGHT)) / SPAN_NOMINAL
                for tap in others}
    worst_tap, worst_error = worst(errors)
    return {
        "span_mv": span * 1e3,
        "v0_mv": v0 * 1e3,
        "errors": errors,
        "worst_tap": worst_tap,
        "tap_err_pct": abs(worst_error),
        "func_err_pct": abs(worst(function)[1]),
    }


# source over sink

# ladder strings from w_0: (end tap, middle tap)
STRINGS = {"top": ("w_p043", "w_p017"), "bottom": ("w_n318", "w_n097")}
PROBES = [f"{string}_{at}_{part}_ohm" for string in STRINGS for at in ("end", "mid") for part in ("near", "far")]


def string_resistance(end_near, end_far, mid_near, mid_far):
    """Resistance from w_0 to a string's end tap, from 1 A injected at the end tap and then at the
    middle tap (near is w_0 to the middle tap, far the middle tap to the end). The source or sink on
    the end tap shunts it, so the end injection alone reads low; the middle one gives its share."""
    values = (end_near, end_far, mid_near, mid_far)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a ladder probe is not finite")
    if not (end_near > 0 and end_far > 0 and mid_near > 0):
        raise MeasureError("a ladder probe is not positive, so the injection did not reach the string")
    near = mid_near - mid_far * end_near / end_far
    if not near > 0:
        raise MeasureError("the ladder probes give a string with no resistance")
    return near * (1 + end_far / end_near)


def source_sink_pct(v, probes):
    """Isrc / Isink - 1 in %, from the DC drop and the resistance of each string."""
    missing = [name for name in PROBES if name not in probes]
    if missing:
        raise MeasureError(f"no ladder probe {', '.join(missing)}")
    resistance = {string: string_resistance(*(probes[f"{string}_{at}_{part}_ohm"]
                                              for at in ("end", "mid") for part in ("near", "far")))
                  for string in STRINGS}
    source = (v["w_p043"] - v["w_0"]) / resistance["top"]
    sink = (v["w_0"] - v["w_n318"]) / resistance["bottom"]
    if not (source > 0 and sink > 0):
        raise MeasureError("the ladder currents are not both positive")
    return 100 * (source / sink - 1)


# drift

def box_drift_ppm(temp, span, t_ref=27.0):
    temp = np.asarray(temp, dtype=float)
    span = np.asarray(span, dtype=float)
    if temp.shape != span.shape or temp.ndim != 1:
        raise MeasureError("temperature and span differ in shape")
    if len(temp) < 3:
        raise MeasureError(f"{len(temp)} temperatures, at least 3 are needed")
    if np.any(np.diff(temp) <= 0):
        raise MeasureError("the temperatures do not increase")
    if not temp[0] <= t_ref <= temp[-1]:
        raise MeasureError(f"{t_ref:g} C is outside the sweep ({temp[0]:g} to {temp[-1]:g} C)")

    reference = np.interp(t_ref, temp, span)
    if not reference > 0:
        raise MeasureError(f"the span at {t_ref:g} C is not positive")
    return (span.max() - span.min()) / reference / (temp[-1] - temp[0]) * 1e6


# start-up

def _increasing_time(t, *traces):
    t = np.asarray(t, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]
    if any(trace.shape != t.shape for trace in traces) or t.ndim != 1 or len(t) < 2:
        raise MeasureError("the traces differ in length or are too short")
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise MeasureError("time does not increase")
    return t, traces


def settled(t, y, window=FINAL_WINDOW):
    """Time-weighted mean and peak-to-peak of y over the last window of the run."""
    start = t[-1] - window
    if start < t[0]:
        raise MeasureError(f"the run is shorter than the {window * 1e6:g} us final window")
    later = t > start
    times = np.concatenate(([start], t[later]))
    values = np.concatenate(([np.interp(start, t, y)], y[later]))
    return np.trapezoid(values, times) / window, values.max() - values.min()


def startup_time_us(t, vsrc, span, vdd_corner, span_op, va=None, va_op=None):
    if (va is None) != (va_op is None):
        raise MeasureError("the va trace and va_op go together")
    t, (vsrc, span) = _increasing_time(t, vsrc, span)

    # time origin on the source ramp
    level = min(vdd_corner, TRIGGER_V)
    # Compare with 1 uV of slack, because at ss_cold the ramp ends exactly at 1.62 V and the
    # written value can round just below it.
    reached = np.nonzero(vsrc >= level - 1e-6)[0]
    if not reached.size:
        raise MeasureError(f"the source never reaches {level:g} V")
    first = reached[0]
    if first == 0:
        raise MeasureError(f"the source is at {level:g} V from the start, so there is no ramp")
    fraction = np.clip((level - vsrc[first - 1]) / (vsrc[first] - vsrc[first - 1]), 0.0, 1.0)
    t0 = t[first - 1] + fraction * (t[first] - t[first - 1])

    # A deck that stops at exactly t0 + 150 us ends there only to rounding, so allow 1 ns.
    if t[-1] < t0 + RUN_AFTER_T0 - 1e-9:
        raise MeasureError(f"the run ends {(t[-1] - t0) * 1e6:.4g} us after t0, "
                           f"less than {RUN_AFTER_T0 * 1e6:g} us")

    # final span, void unless settled in the right state
    final, ripple = settled(t, span)
    if ripple > FLAT_FRACTION * abs(final):
        raise MeasureError(f"the span moves {ripple * 1e3:.4g} mV over the last {FINAL_WINDOW * 1e6:g} us, "
                           f"more than {FLAT_FRACTION * 100:g} % of final")
    if not FINAL_SPAN[0] <= final <= FINAL_SPAN[1]:
        raise MeasureError(f"the final span is {final * 1e3:.4g} mV, outside {FINAL_SPAN[0] * 1e3:g} "
                           f"to {FINAL_SPAN[1] * 1e3:g} mV (a false state)")
    if abs(final - span_op) > OP_AGREEMENT * abs(span_op):
        raise MeasureError(f"the final span {final * 1e3:.4g} mV differs from the operating point's "
                           f"{span_op * 1e3:.4g} mV by more than {OP_AGREEMENT * 100:g} %")
    if va is not None:
        _, (va,) = _increasing_time(t, va)
        final_va = settled(t, va)[0]
        if abs(final_va - va_op) > VA_TOLERANCE:
            raise MeasureError(f"the final va {final_va:.4g} V differs from the operating point's "
                               f"{va_op:.4g} V by more than {VA_TOLERANCE * 1e3:g} mV")

    # last exit from the 1 % band
    band = SETTLE_BAND * final
    outside = np.abs(span - final) > band
    if outside[-1]:
        raise MeasureError("the span is outside 1 % of final at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    edge = final + band if span[last] > final else final - band
    crossing = t[last] + (edge - span[last]) * (t[last + 1] - t[last]) / (span[last + 1] - span[last])
    return max(crossing - t0, 0.0) * 1e6


# loop gain, rejection and noise

def _sweep(freq, *responses):
    freq = np.asarray(freq, dtype=float)
    responses = [np.asarray(response) for response in responses]
    if any(response.shape != freq.shape for response in responses) or freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("the frequency sweep and its responses differ in length or are too short")
    if not freq[0] > 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies are not positive and increasing")
    return freq, responses


def phase_margin_deg(freq, loop):
    """(margin in degrees, unity-gain frequency in Hz) at the crossing with the least margin."""
    freq, (loop,) = _sweep(freq, loop)
    magnitude = np.abs(loop)
    if not np.all(magnitude > 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if not magnitude[0] > 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.4g} at the lowest frequency, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 30:
        raise MeasureError(f"the loop phase starts at {phase[0]:.1f} deg, not near 0 (is the probe's sign wrong?)")

    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if not crossings.size:
        raise MeasureError("the loop gain never crosses 1 in the sweep")

    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    results = []
    for k in crossings:
        fraction = -log_magnitude[k] / (log_magnitude[k + 1] - log_magnitude[k])
        ugf = 10 ** (log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        results.append((margin, ugf))
    return min(results)


def psrr_db(freq, h, at=None):
    freq, (h,) = _sweep(freq, h)
    magnitude = np.abs(h)
    if not np.all(magnitude > 0):
        raise MeasureError("the supply response is zero at some frequency")
    if at is None:
        if freq[0] > 10:
            raise MeasureError(f"the sweep starts at {freq[0]:g} Hz, too high for a DC figure")
        return -20 * np.log10(magnitude[0])
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return -np.interp(np.log10(at), np.log10(freq), 20 * np.log10(magnitude))


def worst_psrr_db(freq, h, band=HF_BAND):
    """(least rejection in dB, its frequency in Hz) over the band, its ends interpolated."""
    freq, (h,) = _sweep(freq, h)
    low, high = band
    if not freq[0] <= low or not freq[-1] >= high * (1 - 1e-6):
        raise MeasureError(f"the sweep ({freq[0]:g} to {freq[-1]:g} Hz) does not cover {low:g} to {high:g} Hz")
    magnitude = np.abs(h)
    if not np.all(magnitude > 0):
        raise MeasureError("the supply response is zero at some frequency")
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [min(high, freq[-1])]))
    gain = np.interp(np.log10(points), np.log10(freq), 20 * np.log10(magnitude))
    where = int(np.argmax(gain))
    return -gain[where], points[where]


def integrated_noise_v(freq, density, f1=10.0, f2=1e6):
    freq, (density,) = _sweep(freq, density)
    density = density.astype(float)
    # ngspice's decade sweeps can end a hair inside their limits
    if freq[0] > f1 * (1 + 1e-6) or freq[-1] < f2 * (1 - 1e-6):
        raise MeasureError(f"the sweep ({freq[0]:g} to {freq[-1]:g} Hz) does not cover {f1:g} to {f2:g} Hz")
    if np.any(density < 0):
        raise MeasureError("the noise density is negative somewhere")

    power = density ** 2
    inside = (freq > f1) & (freq < f2)
    points = np.concatenate(([f1], freq[inside], [f2]))
    values = np.concatenate(([np.interp(f1, freq, power)], power[inside], [np.interp(f2, freq, power)]))
    return float(np.sqrt(np.trapezoid(values, points)))


def largest_noise(path, count=5):
    """The devices with the most integrated output noise in ngspice's noise2 printout, largest
    first. A device's total is a name that its sources extend (.id, _thermal and so on)."""
    found = {}
    for match in re.finditer(rf"^onoise_total[._](\S+) = ({NUMBER})", Path(path).read_text(errors="replace"), re.M):
        found[match[1]] = float(match[2])
    extended = set()
    for name in found:
        for index, character in enumerate(name):
            if character in "._":
                extended.add(name[:index])
    totals = [(name, value) for name, value in found.items() if name in extended]
    return sorted(totals, key=lambda item: -item[1])[:count]


def snr_db(span_v, rms_v):
    if not span_v > 0 or not rms_v > 0:
        raise MeasureError(f"span {span_v:g} V and noise {rms_v:g} V rms must both be positive")
    return 20 * np.log10(span_v / rms_v)


# supply steps and kicks

def phase_settling(t, taps, edges, phase, window, band_fraction=SETTLE_FRACTION):
    """Each edge starts a phase of the given length. In each, every tap's final value is its mean
    over the phase's last window, which must be flat within a quarter of the band, and the band is
    band_fraction of the final span there.
    Returns, per phase, the largest span excursion from its final value, each tap's settling time
    (its last exit from the band, from the edge) and each tap's peak excursion, all in volts and
    seconds."""
    missing = [tap for tap in TAPS if tap not in taps]
    if missing:
        raise MeasureError(f"no trace for {', '.join(missing)}")
    t, traces = _increasing_time(t, *(taps[tap] for tap in TAPS))
    traces = dict(zip(TAPS, traces))
    if not edges:
        raise MeasureError("no edge to measure from")
    if not 0 < window < phase:
        raise MeasureError(f"the final window {window:g} s does not fit a {phase:g} s phase")

    results = []
    for edge in edges:
        end = edge + phase
        if edge < t[0] or end > t[-1] * (1 + 1e-9):
            raise MeasureError(f"the phase from {edge * 1e6:g} us to {end * 1e6:g} us is outside the run")
        # The next edge starts the next phase. Only the last phase, ending with the run, keeps the
        # run's final point.
        last_phase = end >= t[-1] * (1 - 1e-9)
        inside = (t >= edge) & ((t < end) | (last_phase & (t >= t[-1])))
        times = t[inside]
        if len(times) < 10:
            raise MeasureError(f"the phase from {edge * 1e6:g} us has {len(times)} points")

        final = {}
        for tap, trace in traces.items():
            value, ripple = settled(times, trace[inside], window)
            final[tap] = (value, ripple)
        span_final = final["w_0"][0] - final["w_n318"][0]
        if not span_final > 0:
            raise MeasureError(f"the span after the edge at {edge * 1e6:g} us is not positive")
        band = band_fraction * span_final

        settle = {}
        peak = {}
        for tap, trace in traces.items():
            value, ripple = final[tap]
            if ripple > band / 4:
                raise MeasureError(f"{tap} moves {ripple * 1e3:.3g} mV over the last {window * 1e6:g} us of "
                                   f"the phase from {edge * 1e6:g} us, so it does not settle in the phase")
            error = trace[inside] - value
            peak[tap] = error[np.argmax(np.abs(error))]
            outside = np.nonzero(np.abs(error) > band)[0]
            if not outside.size:
                settle[tap] = 0.0
                continue
            last = outside[-1]
            if last + 1 >= len(times):
                raise MeasureError(f"{tap} is outside its band at the end of the phase from {edge * 1e6:g} us")
            # interpolate to the band's edge on the way back in
            level = band if error[last] > 0 else -band
            fraction = (error[last] - level) / (error[last] - error[last + 1])
            settle[tap] = times[last] + fraction * (times[last + 1] - times[last]) - edge

        span = traces["w_0"][inside] - traces["w_n318"][inside]
        results.append({"edge": edge, "span_excursion": float(np.max(np.abs(span - span_final))),
                        "settle": settle, "peak": peak, "span": span_final})
    return results


def _phases(folder, kind):
    _running_from_log(folder)
    values = read_log(folder / "run.log", ["edge_1_us", "edge_2_us", "phase_us"])
    table, time = _table(folder, kind)
    taps = {tap: column(table, tap) for tap in TAPS}
    edges = [values["edge_1_us"] * 1e-6, values["edge_2_us"] * 1e-6]
    return phase_settling(time, taps, edges, values["phase_us"] * 1e-6, PHASE_WINDOW[kind])


def _step(folder):
    phases = _phases(folder, "step")
    figures = {"step_span_mv": max(p["span_excursion"] for p in phases) * 1e3,
               "step_settle_us": max(worst(p["settle"])[1] for p in phases) * 1e6}
    for name, p in zip(("up", "down"), phases):
        figures[f"step_{name}_span_mv"] = p["span_excursion"] * 1e3
        figures[f"step_{name}_settle_us"] = worst(p["settle"])[1] * 1e6
    return figures


def _kick(folder):
    phases = _phases(folder, "kick")
    figures = {"kick_settle_ns": max(worst(p["settle"])[1] for p in phases) * 1e9}
    for tap in TAPS:
        figures[f"kick_peak_{tap[2:]}_mv"] = worst([p["peak"][tap] for p in phases])[1] * 1e3
        figures[f"kick_settle_{tap[2:]}_ns"] = max(p["settle"][tap] for p in phases) * 1e9
    return figures


# trim DACs

def trim_steps(values):
    """Steps and ends of one DAC's sweep, values indexed by code, each in % of the mid-scale value."""
    values = np.asarray(values, dtype=float)
    if values.shape != (TRIM_CODES,):
        raise MeasureError(f"{values.size} codes, {TRIM_CODES} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code's value is not finite")
    mid = values[TRIM_MID]
    if not mid > 0:
        raise MeasureError(f"the mid-scale value is {mid:g}, not positive")
    steps = 100 * np.diff(values) / mid
    return {
        "step_max_pct": steps.max(),
        "step_min_pct": steps.min(),
        "lo_pct": 100 * (values[0] - mid) / mid,
        "hi_pct": 100 * (values[-1] - mid) / mid,
        "step_max_code": int(np.argmax(steps)),
        "step_min_code": int(np.argmin(steps)),
    }

def band_excursion(t, trace, edge, end, window):
    """How far the trace leaves the band between its settled value before the edge and its
    settled value at the end of the phase, in volts (0 when it stays inside), with both values."""
    t, (trace,) = _increasing_time(t, trace)
    if edge - window < t[0] or end > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the phase from {edge * 1e6:g} us with its {window * 1e6:g} us before the edge "
                           f"is outside the run")
    before = t < edge
    old = settled(t[before], trace[before], window)[0]
    inside = (t >= edge) & (t <= end)
    new = settled(t[inside], trace[inside], window)[0]
    low, high = min(old, new), max(old, new)
    moved = trace[inside]
    return max(0.0, float(np.max(moved - high)), float(np.max(low - moved))), old, new


def _trim_load(folder):
    _running_from_log(folder)
    values = read_log(folder / "run.log", ["edge_1_us", "edge_2_us", "phase_us"])
    table, time = _table(folder, "trim_load")
    taps = {tap: column(table, tap) for tap in TAPS}
    edges = [values["edge_1_us"] * 1e-6, values["edge_2_us"] * 1e-6]
    phase = values["phase_us"] * 1e-6

    # the code really changes at each edge
    msb, supply_half = column(table, "msb"), column(table, "msb")[0] / 2
    for edge in edges:
        near = (time >= edge - 1e-6) & (time <= edge + 1e-6)
        if not (np.any(msb[near] > supply_half) and np.any(msb[near] < supply_half)):
            raise MeasureError(f"the MSB does not change within 1 us of the edge at {edge * 1e6:g} us")

    phases = phase_settling(time, taps, edges, phase, TRIM_LOAD_WINDOW, band_fraction=TRIM_LOAD_BAND)
    figures = {}
    worst_excursion = 0.0
    for name, edge, result in zip(("down", "up"), edges, phases):
        excursions = {tap: band_excursion(time, taps[tap], edge, edge + phase, TRIM_LOAD_WINDOW)[0]
                      for tap in TAPS}
        tap, excursion = max(excursions.items(), key=lambda item: item[1])
        figures[f"{name}_excursion_pct"] = 100 * excursion / result["span"]
        figures[f"{name}_settle_us"] = worst(result["settle"])[1] * 1e6
        worst_excursion = max(worst_excursion, figures[f"{name}_excursion_pct"])
        print(f"note: {name} edge, {tap} leaves its band furthest", file=sys.stderr)
    figures["excursion_pct"] = worst_excursion
    figures["settle_us"] = max(figures["down_settle_us"], figures["up_settle_us"])
    return figures


# enable

def enable_edge(t, en, supply):
    """Time at which en first rises through half the supply, interpolated. en must start low and
    stay high from then on."""
    t, (en, supply) = _increasing_time(t, en, supply)
    gap = en - supply / 2
    if gap[0] > 0:
        raise MeasureError("en starts above half the supply, so there is no phase with en low")
    high = np.nonzero(gap > 0)[0]
    if not high.size:
        raise MeasureError("en never rises through half the supply")
    first = high[0]
    if not np.all(gap[first:] > 0):
        raise MeasureError("en falls back under half the supply after its edge")
    fraction = gap[first - 1] / (gap[first - 1] - gap[first])
    return t[first - 1] + fraction * (t[first] - t[first - 1])


def enable_settling(t, taps, edge):
    """(time from the edge until the last tap stays within SETTLE_BAND of the final span of its
    own final value, that tap, the final span), from one phase that runs to the end of the run."""
    phase = phase_settling(t, taps, [edge], t[-1] - edge, FINAL_WINDOW, band_fraction=SETTLE_BAND)[0]
    tap, settle = max(phase["settle"].items(), key=lambda item: item[1])
    return settle, tap, phase["span"]


def _enable(folder):
    values = read_log(folder / "run.log", ["off_supply_ua", "off_from_us", "off_to_us"])
    table, time = _table(folder, "enable")
    supply = column(table, "vsupply")
    edge = enable_edge(time, column(table, "en"), supply)

    # en low: the window lies before the edge, and the supply current is flat over it
    start, end = values["off_from_us"] * 1e-6, values["off_to_us"] * 1e-6
    if not time[0] <= start < end <= edge:
        raise MeasureError(f"the supply current's window ({start * 1e6:g} to {end * 1e6:g} us) is not "
                           f"inside the phase with en low (up to {edge * 1e6:.4g} us)")
    if values["off_supply_ua"] < 0:
        raise MeasureError(f"the supply current with en low is {values['off_supply_ua']:g} uA, negative")
    off = (time >= start) & (time <= end)
    if off.sum() < 10:
        raise MeasureError(f"the window with en low holds {off.sum()} points")
    current = column(table, "idd")[off]
    if np.ptp(current) > OFF_FLAT * abs(current.mean()) + OFF_FLOOR:
        raise MeasureError(f"the supply current moves {np.ptp(current) * 1e9:.4g} nA in the window with en low, "
                           f"so the circuit has not settled there")
    highest_tap = max(column(table, tap)[off].max() for tap in TAPS)
    pg_below = (supply[off] - column(table, "pg")[off]).max()

    # en high: settled taps, and the core in its running state at the end
    taps = {tap: column(table, tap) for tap in TAPS}
    settle, last_tap, span = enable_settling(time, taps, edge)
    running_state({"va_v": settled(time, column(table, "va"))[0],
                   "idd_ua": settled(time, column(table, "idd"))[0] * 1e6,
                   "span_mv": span * 1e3})
    print(f"note: the last tap to settle is {last_tap}", file=sys.stderr)
    figures = {"idd_off_ua": values["off_supply_ua"], "en_start_us": settle * 1e6, "off_tap_mv": highest_tap * 1e3,
               "off_pg_mv": pg_below * 1e3, "en_span_mv": span * 1e3}
    for pair in ENABLE_ENDS:
        figures.update(_enable_end(folder, pair))
    return figures


def _enable_end(folder, pair):
    """Start time and final span of one end pair's run, which repeats the mid-scale run's stimulus."""
    table, time = _table(folder, f"enable_{pair}")
    edge = enable_edge(time, column(table, "en"), column(table, "vsupply"))
    taps = {tap: column(table, tap) for tap in TAPS}
    settle, last_tap, span = enable_settling(time, taps, edge)
    try:
        running_state({"va_v": settled(time, column(table, "va"))[0],
                       "idd_ua": settled(time, column(table, "idd"))[0] * 1e6,
                       "span_mv": span * 1e3})
    except MeasureError as error:
        raise MeasureError(f"{pair}: {error}") from None
    print(f"note: with the codes at {pair} the last tap to settle is {last_tap}", file=sys.stderr)
    return {f"en_start_{pair}_us": settle * 1e6, f"en_span_{pair}_mv": span * 1e3}


# command line

def converged_in_dc(path):
    """ngspice falls back to a transient 'op' when Newton fails, and that one need not have
    settled on the core's slow pg node, so such an operating point voids the run."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if "Transient op started" in text:
        raise MeasureError("the operating point did not converge in DC and came from ngspice's transient fallback")


def _mentions(path, names):
    text = Path(path).read_text(errors="replace")
    return any(re.search(rf"^[ \t]*{re.escape(name)}[ \t]*=", text, re.M) for name in names)


def _running_from_log(folder):
    values = read_log(folder / "run.log", ["va_v", "idd_ua", "span_op_mv"])
    running_state({"va_v": values["va_v"], "idd_ua": values["idd_ua"], "span_mv": values["span_op_mv"]})
    return values


def _table(folder, kind):
    table = read_table(folder / f"{kind}.dat")
    return table, scale(table, SCALES[kind])


def _tap_figures(folder, prefix=""):
    """The taps figures from a run.log whose names all start with prefix."""
    log = folder / "run.log"
    names = ["va_v", "idd_ua"] + ["v_" + tap for tap in TAPS]
    found = read_log(log, [prefix + name for name in names])
    values = {name: found[prefix + name] for name in names}
    result = tap_errors({tap: values["v_" + tap] for tap in TAPS})
    running_state({"va_v": values["va_v"], "idd_ua": values["idd_ua"], "span_mv": result["span_mv"]})

    figures = {name: result[name] for name in ("span_mv", "tap_err_pct", "func_err_pct", "v0_mv")}
    for tap in ("w_p043", "w_p039", "w_p017", "w_n097"):
        figures[f"tap_err_{tap[2:]}_pct"] = result["errors"][tap]

    # The function bench shares this post and has no ladder probes. A deck that has some must
    # have all of them.
    probes = [prefix + name for name in PROBES]
    if _mentions(log, probes):
        found = read_log(log, probes)
        figures["isrc_isnk_pct"] = source_sink_pct({tap: values["v_" + tap] for tap in TAPS},
                                                   {name: found[prefix + name] for name in PROBES})
    return figures


def _taps(folder):
    return _tap_figures(folder)


def _trim_ends(folder):
    figures = {}
    for extreme in TRIM_ENDS:
        found = _tap_figures(folder, f"{extreme}_")
        if "isrc_isnk_pct" not in found:
            raise MeasureError(f"no ladder probes for the {extreme} codes")
        # The trim moves span and V0 on purpose, so the error against 400 mV and 900 mV is left out.
        del found["func_err_pct"]
        figures.update({f"{extreme}_{name}": value for name, value in found.items()})
    return figures


def _drift(folder):
    _running_from_log(folder)
    table, temp = _table(folder, "drift")
    span = column(table, "span")
    if len(temp) > 1 and temp[-1] < temp[0]:
        raise MeasureError(f"the sweep runs down from {temp[0]:g} to {temp[-1]:g} C; "
                           f"sweep the temperature upwards")
    if temp[0] > TEMP_RANGE[0] + 1e-6 or temp[-1] < TEMP_RANGE[1] - 1e-6:
        raise MeasureError(f"the sweep ({temp[0]:g} to {temp[-1]:g} C) does not reach "
                           f"{TEMP_RANGE[0]:g} and {TEMP_RANGE[1]:g} C")
    running_sweep(span, "somewhere in the sweep")
    return {"drift_ppm": box_drift_ppm(temp, span)}


def _startup(folder):
    values = read_log(folder / "run.log", ["vdd_corner", "span_op_mv", "va_op_v"])
    table, time = _table(folder, "startup")
    span = column(table, "span")
    t_start = startup_time_us(time, column(table, "vsrc"), span, values["vdd_corner"],
                              values["span_op_mv"] * 1e-3, va=column(table, "va"), va_op=values["va_op_v"])
    return {"t_start_us": t_start, "final_span_mv": settled(time, span)[0] * 1e3}


def _stab(folder):
    _running_from_log(folder)
    table, freq = _table(folder, "stab")
    margin, ugf = phase_margin_deg(freq, complex_column(table, "loop"))
    return {"pm_deg": margin, "ugf_khz": ugf * 1e-3}


def _psrr(folder):
    _running_from_log(folder)
    table, freq = _table(folder, "psrr")
    response = complex_column(table, "span")
    hf, at = worst_psrr_db(freq, response)
    return {"psrr_dc_db": psrr_db(freq, response), "psrr_100k_db": psrr_db(freq, response, at=1e5),
            "psrr_hf_db": hf, "psrr_hf_khz": at * 1e-3}


def _noise(folder):
    values = _running_from_log(folder)
    table, freq = _table(folder, "noise")
    present = [name for name in ("onoise", "onoise_spectrum") if name in table[0]]
    if len(present) != 1:
        raise MeasureError("noise.dat needs exactly one of onoise and onoise_spectrum")
    rms = integrated_noise_v(freq, column(table, present[0]))
    if (folder / "noise_parts.txt").is_file():
        for device, value in largest_noise(folder / "noise_parts.txt"):
            print(f"note: noise from {device}, {value * 1e6:.1f} uV rms", file=sys.stderr)
    return {"snr_db": snr_db(values["span_op_mv"] * 1e-3, rms), "noise_uv": rms * 1e6}


def _trim_steps(folder):
    table, code = _table(folder, "trim_steps")
    if len(code) != TRIM_CODES or np.any(np.abs(code - np.arange(TRIM_CODES)) > 1e-6):
        raise MeasureError(f"the sweep does not run through the codes 0 to {TRIM_CODES - 1} in steps of 1")
    span, va, idd = column(table, "span"), column(table, "va"), column(table, "idd")
    for index in range(TRIM_CODES):
        try:
            running_state({"va_v": va[index], "idd_ua": idd[index] * 1e6, "span_mv": span[index] * 1e3})
        except MeasureError as error:
            raise MeasureError(f"code {index}: {error}") from None

    figures = {}
    for sweep, name in TRIM_SWEEPS.items():
        result = trim_steps(column(table, name))
        for figure in ("step_max_pct", "step_min_pct", "lo_pct", "hi_pct"):
            figures[f"{sweep}_{figure}"] = result[figure]
        print(f"note: {sweep} steps from {result['step_min_pct']:.4f} % (code {result['step_min_code']} up) "
              f"to {result['step_max_pct']:.4f} % (code {result['step_max_code']} up)", file=sys.stderr)
    return figures


KINDS = {"taps": _taps, "drift": _drift, "startup": _startup, "stab": _stab, "psrr": _psrr, "noise": _noise,
         "step": _step, "kick": _kick, "enable": _enable, "trim_steps": _trim_steps, "trim_ends": _trim_ends,
         "trim_load": _trim_load}

# Notes go to stderr and hold no '=', because signoff reads every "name = number" line of a post
# script's output as a figure.
NOTES = {"noise": "note: snr_db and noise_uv are an estimate from .noise (small-signal noise at the operating point)"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.measure",
                                     description="Print a bench's figures from run.log and KIND.dat.")
    parser.add_argument("kind", choices=list(KINDS))
    parser.add_argument("folder", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"farl.measure {args.kind}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        converged_in_dc(Path(folder) / "run.log")
        figures = KINDS[args.kind](Path(folder))
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} came out not finite")
    except MeasureError as error:
        print(f"farl.measure {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    if args.kind in NOTES:
        print(NOTES[args.kind], file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
