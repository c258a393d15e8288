import math
import unittest

from visorq.model import (CORNER, TRIM_POINT, Comparator, comparator_from, gap, post_trim_threshold,
                          read_figures, threshold, trim)


def comparator(offset, step, corner=None, slice_index=7):
    """Trim-point figures offset and step, and the corner's (default the same)."""
    corner_offset, corner_step = corner or (offset, step)
    return Comparator(slice_index, offset=corner_offset, step=corner_step,
                      trim_point_offset=offset, trim_point_step=step)


class ThresholdTest(unittest.TestCase):
    def test_offset_and_step_about_the_ideal(self):
        part = comparator(0.002, 0.008, corner=(0.005, 0.009), slice_index=14)
        self.assertAlmostEqual(threshold(part, 7, TRIM_POINT), 0.525 + 0.002 - 0.004, places=12)
        self.assertAlmostEqual(threshold(part, 15, CORNER), 0.525 + 0.005 + 7.5 * 0.009, places=12)
        self.assertAlmostEqual(threshold(part, 0, CORNER), 0.525 + 0.005 - 7.5 * 0.009, places=12)

    def test_unknown_place_fails(self):
        with self.assertRaises(ValueError):
            threshold(comparator(0.0, 0.008), 7, "slow")

    def test_missing_figures_fail(self):
        bare = Comparator(7)
        with self.assertRaises(ValueError):
            threshold(bare, 7, TRIM_POINT)
        with self.assertRaises(ValueError):
            trim(Comparator(7, offset=0.0, step=0.008))
        with self.assertRaises(ValueError):
            bare.memory


class TrimTest(unittest.TestCase):
    def test_offset_on_a_code_boundary(self):
        # offset 8 mV, step 8 mV: code 7 puts the threshold exactly on the
        # 4 mV force, where D reads 0, so the search keeps code 6 (-4 mV)
        self.assertEqual(trim(comparator(0.008, 0.008)).code, 6)
        self.assertEqual(trim(comparator(0.008 + 1e-6, 0.008)).code, 6)
        self.assertEqual(trim(comparator(0.008 - 1e-6, 0.008)).code, 7)
        self.assertAlmostEqual(post_trim_threshold(comparator(0.008, 0.008)), -0.004, places=12)

    def test_beyond_the_range_each_way(self):
        high = trim(comparator(0.090, 0.008, slice_index=0))
        low = trim(comparator(-0.090, 0.008, slice_index=14))
        self.assertEqual((high.code, high.out_of_range), (0, True))
        self.assertEqual((low.code, low.out_of_range), (15, True))
        self.assertAlmostEqual(post_trim_threshold(comparator(0.090, 0.008, slice_index=0)),
                               -0.525 + 0.090 - 0.060, places=12)

    def test_stuck_comparator(self):
        # a dead trim DAC leaves the threshold where it is
        above = trim(comparator(0.020, 0.0))
        below = trim(comparator(-0.020, 0.0))
        self.assertEqual((above.code, above.out_of_range), (0, True))
        self.assertEqual((below.code, below.out_of_range), (15, True))
        self.assertEqual(trim(comparator(math.inf, 0.008)).code, 0)

    def test_truncating_search_is_gone(self):
        # offset +3.8 mV, step 7.5 mV: a force at the ideal level ended at code 6, -7.45 mV
        part = comparator(0.0038, 0.0075)
        outcome = trim(part)
        self.assertEqual(outcome.code, 7)
        self.assertFalse(outcome.out_of_range)
        self.assertAlmostEqual(post_trim_threshold(part), 0.00005, places=9)

    def test_code_from_the_trim_point_applied_at_the_corner(self):
        # trim point 10 mV, corner 17 mV, both 8 mV a code: the trim point
        # gives code 6, while a search at the corner would give code 5
        part = comparator(0.010, 0.008, corner=(0.017, 0.008))
        self.assertEqual(trim(part).code, 6)
        self.assertEqual(trim(comparator(0.017, 0.008)).code, 5)
        self.assertAlmostEqual(post_trim_threshold(part), 0.017 - 1.5 * 0.008, places=12)

    def test_gap_either_side(self):
        part = comparator(0.010, 0.008, corner=(0.017, 0.008), slice_index=3)
        model = -0.300 + 0.005
        self.assertAlmostEqual(gap(part, model + 0.0008), 0.0008, places=12)
        self.assertAlmostEqual(gap(part, model - 0.0011), 0.0011, places=12)


class FiguresTest(unittest.TestCase):
    NAMES = ("alpha_tran", "k_near", "convergence", "x_error_crossing_mv")
    LOG = """Circuit: switch
alpha_tran = 0.981
k = 0.982
k_near = 9.770000e-01
convergence = 0.30
x_error_crossing_mv = -0.40
"""

    def test_reads_named_lines(self):
        figures = read_figures(self.LOG, self.NAMES)
        self.assertEqual(figures, {"alpha_tran": 0.981, "k_near": 0.977, "convergence": 0.3,
                                   "x_error_crossing_mv": -0.4})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            read_figures(self.LOG.replace("convergence", "converge"), self.NAMES)

    def test_garbled_figure_fails(self):
        for bad in ("$&convergence", "nan", "0.3x", "inf"):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                read_figures(self.LOG.replace("0.30", bad), self.NAMES)

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(ValueError):
            read_figures(self.LOG + "k_near = 0.5\n", self.NAMES)


class ComparatorFromTest(unittest.TestCase):
    CORNER = {"offset_mv": 12.0, "step_mv": 8.5, "trim_code": 6}
    POINT = {"offset_mv": 10.0, "step_mv": 8.0}
    SWITCH = {"alpha_tran": 0.981, "k_near": 0.977, "convergence": 0.3, "x_error_crossing_mv": -0.4}

    def test_units_and_places(self):
        part = comparator_from(4, self.CORNER, self.POINT, self.SWITCH)
        self.assertEqual(part.slice_index, 4)
        self.assertAlmostEqual(part.offset, 0.012)
        self.assertAlmostEqual(part.step, 0.0085)
        self.assertAlmostEqual(part.trim_point_offset, 0.010)
        self.assertAlmostEqual(part.trim_point_step, 0.008)
        self.assertAlmostEqual(part.memory, 0.004)
        self.assertAlmostEqual(part.residual, -0.0004)
        self.assertIsNone(part.regeneration_tau)

    def test_missing_or_garbled_figure_fails(self):
        cases = [
            ({"step_mv": 8.5}, self.POINT, self.SWITCH),
            (self.CORNER, {**self.POINT, "step_mv": "8.0"}, self.SWITCH),
            (self.CORNER, self.POINT, {**self.SWITCH, "convergence": math.nan}),
            (self.CORNER, self.POINT, {key: value for key, value in self.SWITCH.items() if key != "k_near"}),
        ]
        for corner, point, switch in cases:
            with self.subTest(corner=corner, point=point, switch=switch), self.assertRaises(ValueError):
                comparator_from(7, corner, point, switch)


if __name__ == "__main__":
    unittest.main()
