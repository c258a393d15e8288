"""Ideal second-order delta-sigma loop around the modelled comparators."""

import math

import numpy as np

from visorq.model import need, post_trim_threshold
from visorq.threshold import LSB

COMPARATORS = 15
FULL_SCALE = (COMPARATORS + 1) * LSB
# a -3 dBFS tone, inside the stable range of a 16-level second-order loop
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-3 / 20)
SAMPLES_A_REFRESH = 4
MIN_SAMPLES = 2 ** 16
SETTLE_SAMPLES = 1024


def quantizer(comparators):
    """Post-trim thresholds, memories and refresh shares, slice 0 first."""
    ordered = sorted(comparators, key=lambda comparator: comparator.slice_index)
    if [comparator.slice_index for comparator in ordered] != list(range(COMPARATORS)):
        raise ValueError("the quantizer needs slices 0 to 14, each once")
    shares = [need(comparator, "refresh_share") for comparator in ordered]
    if not all(0 < share <= 1 for share in shares):
        raise ValueError(f"a refresh removes a share between 0 and 1 of the X error, got {shares}")
    return ([post_trim_threshold(comparator) for comparator in ordered],
            [comparator.memory for comparator in ordered], shares)


def modulate(inputs, thresholds, memories, shares):
    """Output levels of the error-feedback loop, NTF (1 - z^-1)^2 and STF 1."""
    outputs = np.empty(len(inputs))
    error, last_error = 0.0, 0.0
    previous = 0.0
    shifts = [0.0] * len(thresholds)
    for n, value in enumerate(inputs):
        level = value - 2 * error + last_error

        # Between refreshes X carries (alpha - k) of every move of the level,
        # and each refresh, one in four samples, removes its share of that
        # error. X above its fixed point reads as a lower threshold, taken at
        # unity gain from the input, since alpha and k are within a few percent of one.
        keep = [1 - share for share in shares] if n % SAMPLES_A_REFRESH == 0 else None
        move = level - previous
        for i, memory in enumerate(memories):
            shifts[i] = (shifts[i] * keep[i] if keep else shifts[i]) - memory * move
        previous = level

        count = sum(level > threshold + shift for threshold, shift in zip(thresholds, shifts))
        outputs[n] = (count - COMPARATORS / 2) * LSB
        error, last_error = outputs[n] - level, error
    return outputs


def band_bins(samples, osr):
    """Highest FFT bin inside the band fs / (2 osr)."""
    return int(samples // (2 * osr))


def signal_bin(samples, osr):
    """Odd bin near a quarter of the band, so that the tone repeats only over the whole record."""
    return band_bins(samples, osr) // 4 | 1


def sqnr_db(comparators, osr=25, samples=MIN_SAMPLES, seed=1):
    """In-band SQNR of the loop for a tone at -3 dBFS on an FFT bin.

    At 2**16 samples and an OSR of 25 the band holds bins 0 to 1310. A Hann
    window puts the tone in three bins, and bins 0 and 1 are left out as DC,
    so 1306 bins count as noise.
    """
    return loop_sqnr_db(*quantizer(comparators), osr=osr, samples=samples, seed=seed)


def loop_sqnr_db(thresholds, memories, shares, osr=25, samples=MIN_SAMPLES, seed=1):
    if samples < MIN_SAMPLES:
        raise ValueError(f"the band needs at least {MIN_SAMPLES} samples, got {samples}")
    tone = signal_bin(samples, osr)
    phase = np.random.default_rng(seed).uniform(0, 2 * math.pi)
    n = np.arange(-SETTLE_SAMPLES, samples)
    inputs = AMPLITUDE * np.sin(2 * math.pi * tone * n / samples + phase)
    outputs = modulate(inputs, thresholds, memories, shares)[SETTLE_SAMPLES:]
    return in_band_sqnr_db(outputs, tone, osr)


def in_band_sqnr_db(outputs, tone, osr):
    samples = len(outputs)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(samples) / samples)
    power = np.abs(np.fft.rfft(outputs * window)) ** 2
    top = band_bins(samples, osr)
    if not (2 <= tone - 1 and tone + 1 <= top):
        raise ValueError(f"bin {tone} is not inside the band (bins 2 to {top})")
    signal = power[tone - 1:tone + 2].sum()
    noise = power[2:top + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def textbook_sqnr_db(osr=25, amplitude=AMPLITUDE):
    """Sine power over the in-band noise of an LSB-step quantizer shaped by (1 - z^-1)^2."""
    noise = LSB ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)
