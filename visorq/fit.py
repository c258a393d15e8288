"""Regeneration time constant from a latch output difference."""

import math

from visorq.ngspice import read_wrdata


def regeneration_tau(times, values, low, high):
    """Time constant of exp(t / tau) growth between two levels of |values|.

    The fit is a least-squares line through ln|v| against t over the samples
    whose magnitude lies between low and high. It raises when the signal never
    spans that window, when fewer than three samples fall inside it, or when the
    magnitude does not grow.
    """
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    magnitudes = [abs(v) for v in values]
    start = _first_index(magnitudes, lambda m: m >= low)
    stop = _first_index(magnitudes, lambda m: m >= high)
    if start is None or stop is None:
        raise ValueError("the output never spans the fit window")
    points = [(t, math.log(m)) for t, m in zip(times[start:stop + 1], magnitudes[start:stop + 1])
              if low <= m <= high]
    if len(points) < 3:
        raise ValueError("fewer than three samples inside the fit window")
    slope = _slope(points)
    if slope <= 0:
        raise ValueError("the output does not regenerate")
    return 1 / slope


def _first_index(sequence, condition):
    for index, item in enumerate(sequence):
        if condition(item):
            return index
    return None


def _slope(points):
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    if spread == 0:
        raise ValueError("samples share one time")
    return sum((t - mean_t) * (y - mean_y) for t, y in points) / spread


def fit_window(start, floor=10e-3, ratio=6):
    """Fit levels: from 10 mV, or from twice the starting imbalance when that is larger, up by a factor of 6."""
    low = max(floor, 2 * abs(start))
    return low, ratio * low


def regeneration_start(times, values, after):
    """Time and size of the smallest |value| from `after` until the output first reaches half its largest magnitude.

    The latch loses part of its tracked imbalance while the clock switches the tail
    over, so regeneration starts from this minimum rather than from the level at
    the clock edge.
    """
    kept = [(t, abs(v)) for t, v in zip(times, values) if t >= after]
    if len(kept) < 3:
        raise ValueError("fewer than three samples after the clock edge")
    peak = max(m for _, m in kept)
    if peak <= 0:
        raise ValueError("the output never leaves zero")
    smallest = kept[0]
    for time, magnitude in kept:
        if magnitude >= peak / 2:
            break
        if magnitude < smallest[1]:
            smallest = (time, magnitude)
    return smallest


def read_trace(text):
    """Times and values from ngspice wrdata output of one vector; a malformed line raises."""
    times, values = read_wrdata(text, 2)
    if len(times) < 3:
        raise ValueError("the trace holds fewer than three samples")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time runs backwards")
    return times, values


def value_at(times, values, when):
    """Linear interpolation; a time outside the trace raises."""
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"{when} s lies outside the trace")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]
