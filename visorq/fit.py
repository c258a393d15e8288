"""Regeneration time constant from a latch output difference."""

import math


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
