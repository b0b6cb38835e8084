"""Time-domain measurements on transient waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def window(t, v, t_start=None, t_stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = np.ones(len(t), dtype=bool)
    if t_start is not None:
        keep &= t >= t_start
    if t_stop is not None:
        keep &= t <= t_stop
    if np.count_nonzero(keep) < 3:
        raise MeasureError("window holds fewer than three points")
    return t[keep], v[keep]


def crossings(t, v, level=0.0, rising=True):
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    if rising:
        hits = np.where((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        hits = np.where((d[:-1] > 0) & (d[1:] <= 0))[0]
    fraction = d[hits] / (d[hits] - d[hits + 1])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency(t, v, t_start=None, t_stop=None):
    t, v = window(t, v, t_start, t_stop)
    edges = crossings(t, v - np.mean(v))
    if len(edges) < 3:
        raise MeasureError("fewer than two whole cycles in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_peaks(t, v, t_start=None, t_stop=None):
    t, v = window(t, v, t_start, t_stop)
    edges = crossings(t, v - np.mean(v))
    if len(edges) < 2:
        raise MeasureError("no whole cycle in the window")
    peaks = []
    times = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t < stop)
        if np.count_nonzero(inside) < 2:
            continue
        peaks.append((np.max(v[inside]) - np.min(v[inside])) / 2.0)
        times.append(stop)
    if not peaks:
        raise MeasureError("cycles hold too few points")
    return np.array(times), np.array(peaks)


def peak_amplitude(t, v, t_start=None, t_stop=None):
    return float(np.mean(cycle_peaks(t, v, t_start, t_stop)[1]))


def startup_time(t, v, t_kick, final, fraction=0.9):
    if final <= 0:
        raise MeasureError("final amplitude must be positive")
    t = np.asarray(t, dtype=float)
    v = np.abs(np.asarray(v, dtype=float))
    # a differential swing has no mean to remove, so |v| is compared directly
    reached = np.where((t >= t_kick) & (v >= fraction * final))[0]
    if len(reached) == 0:
        raise MeasureError(f"never reaches {fraction:.0%} of {final:.4g}")
    return float(t[reached[0]] - t_kick)


def worst_index(values, kind):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    if kind == "min":
        return int(np.argmin(values))
    if kind == "max":
        return int(np.argmax(values))
    raise MeasureError(f"unknown kind {kind!r}")


def worst(values, kind):
    return float(np.asarray(values, dtype=float)[worst_index(values, kind)])


def print_figures(figures, digits=6):
    """Print each figure as `name = value`, the form the sign-off reads; a
    value that is not finite stops the script instead."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def flip_point(values, decisions):
    """Level where a 0/1 decision flips from 0 (below) to 1 (above), as the middle of
    the closest pair of trials either side, and the gap between them."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.size != decisions.size or not np.all(np.isfinite(values)):
        raise MeasureError("trials and decisions do not pair up")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    low, high = values[decisions == 0], values[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("every trial gave the same decision, so the flip lies outside them")
    below, above = np.max(low), np.min(high)
    if not below < above:
        raise MeasureError("decisions are not monotonic in the level")
    return float((below + above) / 2), float(above - below)
