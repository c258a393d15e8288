"""Behavioural model of the fifteen comparators, built from block simulation figures."""

import math
import re
from dataclasses import dataclass
from typing import Optional

from visorq.search import NOMINAL_STEP, search
from visorq.threshold import ideal_threshold

TRIM_POINT = "trim point"
CORNER = "corner"


@dataclass(frozen=True)
class Comparator:
    """One slice in volts and seconds. None marks a figure that no bench measured."""

    slice_index: int
    offset: Optional[float] = None
    step: Optional[float] = None
    trim_point_offset: Optional[float] = None
    trim_point_step: Optional[float] = None
    alpha: Optional[float] = None
    k: Optional[float] = None
    refresh_share: Optional[float] = None
    residual: Optional[float] = None
    regeneration_tau: Optional[float] = None
    noise: Optional[float] = None

    @property
    def memory(self):
        """Share of an input move that X carries until the refresh removes it."""
        return need(self, "alpha") - need(self, "k")

    def figures_at(self, where):
        if where == TRIM_POINT:
            return need(self, "trim_point_offset"), need(self, "trim_point_step")
        if where == CORNER:
            return need(self, "offset"), need(self, "step")
        raise ValueError(f"no figures at {where!r}; use {TRIM_POINT!r} or {CORNER!r}")


def need(comparator, name):
    value = getattr(comparator, name)
    if value is None:
        raise ValueError(f"slice {comparator.slice_index} has no {name}")
    return value


def threshold(comparator, code, where):
    offset, step = comparator.figures_at(where)
    return ideal_threshold(comparator.slice_index) + offset + (code - 7.5) * step


def trim(comparator):
    """Outcome of the production search on the trim-point figures."""
    force = ideal_threshold(comparator.slice_index) + NOMINAL_STEP / 2
    return search(lambda code: int(force > threshold(comparator, code, TRIM_POINT)))


def post_trim_threshold(comparator):
    """Threshold at the corner with the code searched at the trim point."""
    return threshold(comparator, trim(comparator).code, CORNER)


def gap(comparator, transistor_threshold):
    return abs(post_trim_threshold(comparator) - transistor_threshold)


# measurement figures

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of the named "name = number" lines of a log.

    A name that is missing, printed twice, or whose value is not a finite
    number raises, so that an unexpanded $&vector or a nan never reaches the model.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def comparator_from(slice_index, corner, trim_point, switch):
    """Comparator from the trim figures at the corner and at the trim point, and the switch bench's.

    corner and trim_point hold the trim bench's offset_mv and step_mv; switch
    holds alpha_tran, k_near, convergence and x_error_crossing_mv as printed.
    k is the pair held near the threshold, since a comparator decides there.
    """
    def figure(figures, name, where):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}: {name} is missing or not a number ({value!r})")
        return float(value)

    return Comparator(
        slice_index=slice_index,
        offset=figure(corner, "offset_mv", CORNER) * 1e-3,
        step=figure(corner, "step_mv", CORNER) * 1e-3,
        trim_point_offset=figure(trim_point, "offset_mv", TRIM_POINT) * 1e-3,
        trim_point_step=figure(trim_point, "step_mv", TRIM_POINT) * 1e-3,
        alpha=figure(switch, "alpha_tran", "switch"),
        k=figure(switch, "k_near", "switch"),
        refresh_share=figure(switch, "convergence", "switch"),
        residual=figure(switch, "x_error_crossing_mv", "switch") * 1e-3,
    )
