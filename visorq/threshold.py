"""Comparator threshold from decisions at known input levels."""

LSB = 0.075


def ideal_threshold(slice_index):
    """Differential threshold of slice i in volts, (i - 7) x 1 LSB."""
    if not 0 <= slice_index <= 14 or slice_index != int(slice_index):
        raise ValueError(f"no slice {slice_index}")
    return (int(slice_index) - 7) * LSB


def bracket(levels, decisions):
    """Highest level read 0 and lowest level read 1.

    A comparator reads 1 above its threshold, so every level read 1 must lie
    above every level read 0. A trace that breaks this (a swapped output or a
    comparator that flips back) or that never saw both answers raises.
    """
    if len(levels) != len(decisions) or not levels:
        raise ValueError("levels and decisions must be non-empty and of equal length")
    below = [level for level, bit in zip(levels, decisions) if _bit(bit) == 0]
    above = [level for level, bit in zip(levels, decisions) if _bit(bit) == 1]
    if not below or not above:
        raise ValueError("the threshold lies outside the levels tried")
    low, high = max(below), min(above)
    if low >= high:
        raise ValueError(f"decisions are not monotonic: 0 read at {low:.6g} V, 1 at {high:.6g} V")
    return low, high


def threshold(levels, decisions):
    """Threshold estimate, the middle of the tightest bracket, and its half width."""
    low, high = bracket(levels, decisions)
    return (low + high) / 2, (high - low) / 2


def _bit(value):
    if value in (0, 1):
        return int(value)
    raise ValueError(f"decision {value!r} is neither 0 nor 1")
