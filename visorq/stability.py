"""Loop-gain figures from an AC sweep.

The loop gain T(f) is the return ratio of a negative feedback loop, positive at DC:
T = -(signal returned) / (signal injected). The phase margin is 180 degrees plus the
phase of T where |T| falls through one, with the phase unwrapped from the lowest
frequency so that a loop rolling off past -180 degrees reads below zero margin.
"""

import cmath
import math
from typing import NamedTuple

from visorq.ngspice import read_wrdata


class LoopError(ValueError):
    pass


class LoopFigures(NamedTuple):
    phase_margin_deg: float
    unity_hz: float
    dc_gain_db: float


def loop_figures(frequencies, gains):
    """Phase margin, unity-gain frequency and low-frequency gain of a sampled loop gain."""
    frequencies = [float(value) for value in frequencies]
    gains = [complex(value) for value in gains]
    _check(frequencies, gains)

    first = gains[0]
    if abs(first) <= 1.0:
        raise LoopError(f"loop gain {abs(first):.3g} at {frequencies[0]:.3g} Hz, not above one")
    if first.real <= 0.0:
        raise LoopError(f"loop gain phase {math.degrees(cmath.phase(first)):.1f} deg at the lowest frequency: not negative feedback")

    phases = _unwrapped_degrees(gains)
    for index in range(1, len(gains)):
        upper, lower = abs(gains[index - 1]), abs(gains[index])
        if upper >= 1.0 > lower:
            break
    else:
        raise LoopError("loop gain never falls through one in the sweep")

    # straight lines in log magnitude and phase against log frequency
    low_log, high_log = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    fraction = math.log10(upper) / (math.log10(upper) - math.log10(lower))
    unity_log = low_log + fraction * (high_log - low_log)
    phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
    return LoopFigures(180.0 + phase, 10.0 ** unity_log, 20.0 * math.log10(abs(first)))


def read_sweep(text):
    """Frequencies and complex values from ngspice wrdata lines: frequency, real, imaginary."""
    try:
        frequencies, reals, imaginaries = read_wrdata(text, 3)
    except ValueError as error:
        raise LoopError(str(error)) from None
    gains = [complex(real, imaginary) for real, imaginary in zip(reals, imaginaries)]
    _check(frequencies, gains)
    return frequencies, gains


def _check(frequencies, gains):
    if len(frequencies) != len(gains):
        raise LoopError(f"{len(frequencies)} frequencies against {len(gains)} gains")
    if len(frequencies) < 2:
        raise LoopError("fewer than two points in the sweep")
    for frequency, gain in zip(frequencies, gains):
        if not (math.isfinite(frequency) and frequency > 0.0):
            raise LoopError(f"frequency {frequency} is not positive and finite")
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
            raise LoopError(f"loop gain {gain} at {frequency:.3g} Hz is not finite")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError("frequencies do not rise")


def _unwrapped_degrees(gains):
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360.0 * round(step / 360.0)
        phases.append(phases[-1] + step)
    return phases
