"""Figures taken from swept and transient waveforms."""
import math

import numpy as np

from .data import MeasureError

PHASE_A, PHASE_B, GAP, OVERLAP = "A", "B", "gap", "overlap"


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise MeasureError("columns must be one-dimensional and of equal length")
    if len(arrays[0]) < 2:
        raise MeasureError("fewer than two samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("NaN or infinite sample")
    return arrays


def _covers(t, t_start, t_stop):
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:g} to {t_stop:g}")

    # allow the rounding of a printed end time
    slack = 1e-7 * (t_stop - t_start)
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} is outside the data ({t[0]:g} to {t[-1]:g})")


def _sorted_sweep(x, y):
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep repeats a point")
    return x, y


def box_drift_ppm(temp, v, t_nominal=27.0):
    """Box-method drift in ppm/C, against v interpolated at t_nominal."""
    temp, v = _sorted_sweep(*_arrays(temp, v))
    if not temp[0] <= t_nominal <= temp[-1]:
        raise MeasureError(f"nominal {t_nominal:g} C is outside the sweep")
    v_nominal = np.interp(t_nominal, temp, v)
    if v_nominal == 0:
        raise MeasureError("value at the nominal temperature is zero")
    return (v.max() - v.min()) / abs(v_nominal) / (temp[-1] - temp[0]) * 1e6


def window_mean(t, v, t_start, t_stop):
    """Trapezoidal time average of v from t_start to t_stop."""
    t, v = _arrays(t, v)
    _covers(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (t_stop - t_start))


def folded_ripple_pp(t, v, period, t_start, n_periods, points=256):
    """Peak-to-peak of the detrended waveform averaged over n_periods folds."""
    t, v = _arrays(t, v)
    if period <= 0 or n_periods < 1 or int(n_periods) != n_periods or points < 4:
        raise MeasureError("bad period, period count or grid")
    n_periods = int(n_periods)
    _covers(t, t_start, t_start + n_periods * period)

    # uniform grid, exactly n_periods long
    offset = np.arange(n_periods * points) * (period / points)
    grid = np.interp(t_start + offset, t, v)

    # linear trend over the whole window
    slope, intercept = np.polyfit(offset / period, grid, 1)
    grid = grid - (slope * offset / period + intercept)

    folded = grid.reshape(n_periods, points).mean(axis=0)
    return float(folded.max() - folded.min())


def chop_error_mv(vref_v, vref_static_v):
    """Chopped Vref against the static-phase mean, in mV, either sign."""
    return abs(vref_v - vref_static_v) * 1e3


def _crossings(t, v, threshold):
    """Times and directions (+1 rising, -1 falling) of threshold crossings."""
    high = v > threshold
    index = np.flatnonzero(high[1:] != high[:-1])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
    return times, np.where(high[index + 1], 1, -1)


def crossing_times(t, v, threshold, direction):
    """Times at which v crosses threshold rising (direction +1) or falling (-1)."""
    t, v = _arrays(t, v)
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction!r}")
    times, directions = _crossings(t, v, threshold)
    return times[directions == direction]


def _phase_segments(t, phi1, phi2, threshold):
    """(state, begin, end) of every stretch of constant phase state."""
    times1, directions1 = _crossings(t, phi1, threshold)
    times2, directions2 = _crossings(t, phi2, threshold)
    events = sorted([(time, 1, direction) for time, direction in zip(times1, directions1)]
                    + [(time, 2, direction) for time, direction in zip(times2, directions2)])

    high = {1: bool(phi1[0] > threshold), 2: bool(phi2[0] > threshold)}
    segments = []
    begin = t[0]
    for time, phase, direction in events + [(t[-1], 0, 0)]:
        if time > begin:
            state = _state(high[1], high[2])
            if segments and segments[-1][0] == state:
                segments[-1][2] = time
            else:
                segments.append([state, begin, time])
            begin = time
        if phase:
            high[phase] = direction > 0
    return segments


def _state(high1, high2):
    if high1 and high2:
        return OVERLAP
    if high1:
        return PHASE_A
    if high2:
        return PHASE_B
    return GAP


def count_chop_periods(t, phi1, phi2, threshold, t_start, t_stop):
    """Complete A, gap, B, gap cycles whose next phase A begins in the window."""
    # A cycle is counted where it ends, so it may begin before t_start. Taking
    # it at its start instead would need a period of data after t_stop.
    t, phi1, phi2 = _arrays(t, phi1, phi2)
    _covers(t, t_start, t_stop)
    segments = _phase_segments(t, phi1, phi2, threshold)
    cycle = [PHASE_A, GAP, PHASE_B, GAP, PHASE_A]

    count = 0
    for index in range(1, len(segments) - 4):
        states = [segment[0] for segment in segments[index:index + 5]]
        if states == cycle and t_start < segments[index + 4][1] <= t_stop:
            count += 1
    return count


def phase_gaps(t, phi1, phi2, threshold, t_start, t_stop):
    """Gaps in s from each phase's fall in the window to the other's rise."""
    t, phi1, phi2 = _arrays(t, phi1, phi2)
    _covers(t, t_start, t_stop)
    edges = {1: _crossings(t, phi1, threshold), 2: _crossings(t, phi2, threshold)}

    gaps = []
    for phase, other in ((1, 2), (2, 1)):
        times, directions = edges[phase]
        rises = times[directions > 0]
        other_rises = edges[other][0][edges[other][1] > 0]
        for fall in times[directions < 0]:
            if not t_start <= fall <= t_stop:
                continue

            # the other phase's rise that belongs to this pulse lies between
            # this phase's own rise before the fall and its next rise
            before = rises[rises < fall]
            after = rises[rises > fall]
            low = before[-1] if len(before) else t[0]
            high = after[0] if len(after) else math.inf
            partner = other_rises[(other_rises > low) & (other_rises < high)]
            if len(partner):
                gaps.append((fall, partner[0] - fall))
    return np.array([gap for _, gap in sorted(gaps)])


def min_gap_ns(gaps):
    """Smallest phase gap in ns."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.size == 0:
        raise MeasureError("no phase gap found")
    return float(gaps.min() * 1e9)


def worst_sample(values, sense):
    """(index or key, value) of the worst sample; sense is max, min or abs."""
    if sense not in ("max", "min", "abs"):
        raise MeasureError(f"unknown sense {sense!r}")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no samples")
    for key, value in items:
        if not isinstance(value, (int, float, np.number)) or math.isnan(value):
            raise MeasureError(f"sample {key!r} is not a number: {value!r}")

    score = {"max": lambda value: value, "min": lambda value: -value, "abs": abs}[sense]
    return max(items, key=lambda item: score(item[1]))
