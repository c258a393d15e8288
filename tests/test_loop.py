import unittest

import numpy as np

from visorq.loop import (band_bins, in_band_sqnr_db, loop_sqnr_db, modulate, quantizer, signal_bin, sqnr_db,
                         textbook_sqnr_db)
from visorq.model import Comparator
from visorq.threshold import LSB
from visorq.search import NOMINAL_STEP

IDEAL = [(i - 7) * LSB for i in range(15)]
NO_MEMORY = [0.0] * 15
SHARES = [0.3] * 15


def column(offset=NOMINAL_STEP / 2, step=NOMINAL_STEP, alpha=0.98, k=0.98, share=0.3):
    """Fifteen comparators alike; half a step of offset lands the threshold on the ideal level."""
    return [Comparator(i, offset=offset, step=step, trim_point_offset=offset, trim_point_step=step,
                       alpha=alpha, k=k, refresh_share=share) for i in range(15)]


class IdealLoopTest(unittest.TestCase):
    def test_textbook_figure(self):
        # LSB 75 mV, -3 dBFS, NTF (1 - z^-1)^2, OSR 25
        self.assertAlmostEqual(textbook_sqnr_db(), 79.84, places=2)

    def test_ideal_quantizer_meets_the_textbook(self):
        self.assertLess(abs(loop_sqnr_db(IDEAL, NO_MEMORY, SHARES) - textbook_sqnr_db()), 2.0)

    def test_half_the_oversampling_costs_fifteen_db(self):
        full = loop_sqnr_db(IDEAL, NO_MEMORY, SHARES, osr=25)
        half = loop_sqnr_db(IDEAL, NO_MEMORY, SHARES, osr=12.5)
        self.assertAlmostEqual(full - half, 50 * np.log10(2), delta=2.0)

    def test_modelled_column_at_ideal_thresholds(self):
        thresholds, memories, _ = quantizer(column())
        np.testing.assert_allclose(thresholds, IDEAL, atol=1e-12)
        self.assertEqual(memories, NO_MEMORY)
        self.assertLess(abs(sqnr_db(column()) - textbook_sqnr_db()), 2.0)


class ModulatorTest(unittest.TestCase):
    def test_levels_follow_a_steady_input(self):
        for shift in (0.0, 0.02):
            outputs = modulate(np.full(4096, 0.1), [t + shift for t in IDEAL], NO_MEMORY, SHARES)
            self.assertAlmostEqual(outputs[64:].mean(), 0.1, delta=1e-3)
            levels = outputs / LSB + 7.5
            np.testing.assert_allclose(levels, np.round(levels), atol=1e-9)

    def test_memory_leaves_a_steady_input_alone(self):
        outputs = modulate(np.full(4096, -0.2), IDEAL, [0.03] * 15, [0.2] * 15)
        self.assertAlmostEqual(outputs[64:].mean(), -0.2, delta=1e-3)


class SpectrumTest(unittest.TestCase):
    def test_band_and_tone(self):
        self.assertEqual(band_bins(2 ** 16, 25), 1310)
        self.assertEqual(signal_bin(2 ** 16, 25), 327)

    def test_known_tone_over_known_noise(self):
        samples = 2 ** 16
        n = np.arange(samples)
        tone = np.sin(2 * np.pi * 327 * n / samples)
        noise = 1e-3 * np.random.default_rng(3).standard_normal(samples)
        # white noise: the band holds 1306 of the 32768 noise bins
        expected = 10 * np.log10(0.5 / (1e-6 * 1306 / 32768))
        self.assertAlmostEqual(in_band_sqnr_db(tone + noise, 327, 25), expected, delta=0.5)

    def test_tone_outside_the_band_fails(self):
        with self.assertRaises(ValueError):
            in_band_sqnr_db(np.zeros(2 ** 16), 1400, 25)
        with self.assertRaises(ValueError):
            in_band_sqnr_db(np.zeros(2 ** 16), 2, 25)


class QuantizerTest(unittest.TestCase):
    def test_slices_in_any_order(self):
        parts = column()
        parts[3] = Comparator(3, offset=0.010, step=0.008, trim_point_offset=0.010, trim_point_step=0.008,
                              alpha=0.99, k=0.95, refresh_share=0.2)
        forward = quantizer(parts)
        backward = quantizer(list(reversed(parts)))
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward[0][3], -0.300 + 0.010 - 1.5 * 0.008, places=12)
        self.assertAlmostEqual(forward[1][3], 0.04, places=12)

    def test_incomplete_column_fails(self):
        with self.assertRaises(ValueError):
            quantizer(column()[:14])
        with self.assertRaises(ValueError):
            quantizer(column()[:14] + column()[:1])

    def test_missing_or_impossible_figures_fail(self):
        with self.assertRaises(ValueError):
            quantizer(column(share=None))
        with self.assertRaises(ValueError):
            quantizer(column(share=1.5))
        with self.assertRaises(ValueError):
            quantizer(column(k=None))

    def test_short_record_fails(self):
        with self.assertRaises(ValueError):
            loop_sqnr_db(IDEAL, NO_MEMORY, SHARES, samples=2 ** 12)


if __name__ == "__main__":
    unittest.main()
