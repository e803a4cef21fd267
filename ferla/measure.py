"""Figures computed from ngspice results."""
import math
import os

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be computed from the data given."""


# least time from an edge to the value taken as final
FINAL_AFTER = 3e-6

# farthest a loop's phase may start from 0 deg
DC_PHASE_LIMIT = 45.0


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale.

    Returns a dict of arrays: 'x' for the scale and one entry per column name.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled ({error})") from None
    if data.size == 0:
        raise MeasureError(f"{path}: empty")
    if data.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, index + 1]
    return table


def read_values(path, names):
    """Read 'name = value' lines that a deck wrote with echo, all names required."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line:
                continue
            key, _, text = line.partition("=")
            try:
                values[key.strip()] = float(text.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


def law(x, x0):
    """Y = X/(X+X0), the Michaelis-Menten law."""
    x = np.asarray(x, dtype=float)
    x0 = np.asarray(x0, dtype=float)
    if np.any(x + x0 <= 0):
        raise MeasureError("X + X0 must be positive")
    return x / (x + x0)


def transfer_error(x, x0, vout, voref=1.2, vfs=1.2):
    """Worst |Vout - (VOREF + VFS*Y)| in percent of VFS, and its index."""
    vout = np.asarray(vout, dtype=float)
    if vout.size == 0:
        raise MeasureError("no points")
    error = (vout - (voref + vfs * law(x, x0))) / vfs * 100.0
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), worst, error


def value_at(t, v, when):
    """Linear interpolation of v at time when, inside the record."""
    t = np.asarray(t, dtype=float)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the record {t[0]:g} to {t[-1]:g}")
    return float(np.interp(when, t, v))


def crossings(t, v, level, rising):
    """Times at which v passes level, upwards if rising, else downwards, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.size < 2 or t.size != v.size:
        raise MeasureError("a crossing needs matching time and value arrays")
    before, after = v[:-1], v[1:]
    found = (before < 0) & (after >= 0) if rising else (before >= 0) & (after < 0)
    index = np.nonzero(found)[0]
    return [float(t[k] + (t[k + 1] - t[k]) * before[k] / (before[k] - after[k])) for k in index]


def settle_time(t, v, edge, end, band, hold=0.1):
    """Time from edge until v stays within band of its value at end.

    The value at end is taken as final, so end must lie at least FINAL_AFTER
    after the edge. The signal must also have stayed inside the band for the
    share hold of the window before end, or it is taken as still moving.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= edge < end <= t[-1]:
        raise MeasureError(f"window {edge:g} to {end:g} outside the record")
    if end - edge < FINAL_AFTER * (1 - 1e-9):
        raise MeasureError(f"final value taken {end - edge:g} s after the edge, under {FINAL_AFTER:g} s")
    if band <= 0:
        raise MeasureError("band must be positive")
    final = value_at(t, v, end)
    inside = (t >= edge) & (t <= end)
    times = t[inside]
    if times.size < 2:
        raise MeasureError(f"{times.size} samples from {edge:g} to {end:g} s, too few to judge settling")
    outside = np.abs(v[inside] - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(times) or times[last + 1] > end - hold * (end - edge):
        raise MeasureError("not settled within the window")

    # interpolate the crossing back into the band
    t1, t2 = times[last], times[last + 1]
    d1 = abs(v[inside][last] - final) - band
    d2 = abs(v[inside][last + 1] - final) - band
    crossing = t1 + (t2 - t1) * d1 / (d1 - d2) if d1 != d2 else t2
    return float(crossing - edge)


def loop_phase(freq, loop):
    """Magnitude and unwrapped phase (radians) of a loop gain T(f) that starts
    as negative feedback, T = -(returned/injected) near +|T| at low frequency."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 3 or freq.size != loop.size:
        raise MeasureError("loop gain needs matching frequency and gain arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise MeasureError("loop gain holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain frequencies do not rise")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    # Refuse a loop that does not start as negative feedback. Within 45 deg of
    # zero also means that the sweep starts below the dominant pole.
    phase = np.unwrap(np.angle(loop))
    start = math.degrees(phase[0])
    if abs(start) > DC_PHASE_LIMIT:
        raise MeasureError(f"loop phase {start:.1f} deg at {freq[0]:g} Hz, not negative feedback"
                           f" (T = -returned/injected must start within {DC_PHASE_LIMIT:g} deg of 0)")
    return magnitude, phase


def phase_margin(freq, loop):
    """Phase margin in degrees of a loop gain T(f), given as complex values.

    The margin at a unity-gain crossing is 180 deg plus the phase of T there,
    with the phase unwrapped from the lowest frequency. Every crossing counts,
    falling or rising, and the worst one is returned.
    """
    magnitude, phase = loop_phase(freq, loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")

    # Refuse a sweep that ends with the loop above unity, where a crossing
    # may lie beyond its end.
    if magnitude[-1] > 1:
        raise MeasureError(f"loop gain {magnitude[-1]:.3g} at the sweep end, still above unity")

    # find every unity-gain crossing, falling or rising
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0] + 1

    # interpolate each on log scales between k-1 and k
    margins = []
    for k in crossings:
        m1, m2 = math.log(magnitude[k - 1]), math.log(magnitude[k])
        share = m1 / (m1 - m2) if m1 != m2 else 1.0
        crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
        margins.append(180.0 + math.degrees(crossing_phase))
    return float(min(margins))


def loop_peak(freq, loop):
    """Highest |T| of a negative-feedback loop gain and its frequency.

    A loop whose |T| stays below unity at every frequency has no phase margin
    and cannot encircle -1, so it is judged by this peak instead.
    """
    magnitude, _ = loop_phase(freq, loop)
    k = int(np.argmax(magnitude))
    return float(magnitude[k]), float(np.asarray(freq, dtype=float)[k])


def window(t, v, start, stop):
    """Samples of v over [start, stop], with the end points interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return grid, values


def mean_value(t, v, start, stop):
    """Time average of v over [start, stop]."""
    grid, values = window(t, v, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def window_min(t, v, start, stop):
    """Lowest value of v over [start, stop]."""
    return float(window(t, v, start, stop)[1].min())


def junction_extremes(t, devices, start, stop):
    """Lowest VCE and highest VBC over [start, stop] of bipolars given as
    (collector, base, emitter) voltage arrays on the time scale t."""
    t = np.asarray(t, dtype=float)
    if not devices:
        raise MeasureError("no devices")
    vce_min, vbc_max = math.inf, -math.inf
    for collector, base, emitter in devices:
        collector, base, emitter = (np.asarray(v, dtype=float) for v in (collector, base, emitter))
        if not collector.size == base.size == emitter.size == t.size:
            raise MeasureError("terminal voltages and time scale differ in length")
        if not (np.all(np.isfinite(collector)) and np.all(np.isfinite(base)) and np.all(np.isfinite(emitter))):
            raise MeasureError("terminal voltages hold nan or inf")
        vce_min = min(vce_min, window_min(t, collector - emitter, start, stop))
        vbc_max = max(vbc_max, -window_min(t, collector - base, start, stop))
    return vce_min, vbc_max


def rms_noise(freq, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"spectrum {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (freq >= low) & (freq <= high)
    grid = freq[inside]
    power = density[inside] ** 2
    # integrate on log frequency, where ngspice spaces its points
    return float(math.sqrt(np.trapezoid(power * grid, np.log(grid))))
