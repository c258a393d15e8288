import unittest

from visorq.threshold import bracket, ideal_threshold, threshold


def comparator(true_threshold):
    return lambda level: int(level > true_threshold)


class ThresholdTest(unittest.TestCase):
    def test_bisection_trace_finds_known_threshold(self):
        read = comparator(0.0123)
        levels, decisions = [], []
        low, high = -0.048, 0.048
        for _ in range(12):
            probe = (low + high) / 2
            levels.append(probe)
            decisions.append(read(probe))
            if decisions[-1]:
                high = probe
            else:
                low = probe
        estimate, half_width = threshold(levels, decisions)
        self.assertLess(abs(estimate - 0.0123), half_width + 1e-12)
        self.assertLess(half_width, 0.03e-3)

    def test_negative_threshold_keeps_its_sign(self):
        levels = [-0.02, -0.01, -0.005, -0.0075]
        read = comparator(-0.006)
        estimate, _ = threshold(levels, [read(v) for v in levels])
        self.assertAlmostEqual(estimate, -0.00625, places=9)

    def test_order_of_the_trace_does_not_matter(self):
        levels = [0.01, -0.01, 0.002, -0.002]
        read = comparator(0.001)
        forward = threshold(levels, [read(v) for v in levels])
        backward = threshold(levels[::-1], [read(v) for v in levels[::-1]])
        self.assertEqual(forward, backward)
        self.assertEqual(bracket(levels, [read(v) for v in levels]), (-0.002, 0.002))

    def test_swapped_polarity_fails(self):
        levels = [-0.01, 0.01, -0.005, 0.005]
        inverted = [1 - comparator(0.0)(v) for v in levels]
        with self.assertRaises(ValueError):
            threshold(levels, inverted)

    def test_one_sided_trace_fails(self):
        with self.assertRaises(ValueError):
            threshold([0.01, 0.02, 0.03], [1, 1, 1])

    def test_truncated_or_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            threshold([], [])
        with self.assertRaises(ValueError):
            threshold([0.01, 0.02], [0])
        with self.assertRaises(ValueError):
            threshold([0.01, 0.02], [0, 0.6])

    def test_ideal_thresholds(self):
        self.assertAlmostEqual(ideal_threshold(0), -0.525)
        self.assertAlmostEqual(ideal_threshold(7), 0.0)
        self.assertAlmostEqual(ideal_threshold(14), 0.525)
        for wrong in (-1, 15, 3.5):
            with self.assertRaises(ValueError):
                ideal_threshold(wrong)


if __name__ == "__main__":
    unittest.main()
