import math
import unittest

from visorq.stability import LoopError, loop_figures, read_sweep


def sweep(start=1.0, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10.0 ** (index / per_decade) for index in range(count + 1)]


def poles(gain, *corners):
    def loop(frequency):
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * frequency / corner
        return value
    return loop


def exact_unity(loop, low=1.0, high=1e12):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low


class LoopFiguresTest(unittest.TestCase):
    def check(self, loop, expected_margin):
        frequencies = sweep()
        figures = loop_figures(frequencies, [loop(frequency) for frequency in frequencies])
        unity = exact_unity(loop)
        self.assertAlmostEqual(figures.phase_margin_deg, expected_margin, delta=0.5)
        self.assertAlmostEqual(figures.unity_hz / unity, 1.0, delta=0.02)
        return figures

    def test_one_pole(self):
        loop = poles(1000, 1e3)
        figures = self.check(loop, 180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))))
        self.assertAlmostEqual(figures.dc_gain_db, 60.0, delta=0.01)
        self.assertAlmostEqual(figures.unity_hz, 1e6, delta=1e4)

    def test_two_poles(self):
        loop = poles(1000, 1e3, 1.5e6)
        unity = exact_unity(loop)
        margin = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1.5e6))
        self.assertTrue(50 < margin < 70)
        self.check(loop, margin)

    def test_three_poles_unstable(self):
        loop = poles(1000, 1e4, 1e5, 1e6)
        unity = exact_unity(loop)
        margin = 180 - sum(math.degrees(math.atan(unity / corner)) for corner in (1e4, 1e5, 1e6))
        self.assertLess(margin, 0)
        self.check(loop, margin)

    def test_never_crosses_unity(self):
        frequencies = sweep(stop=1e5)
        loop = poles(1000, 1e3)
        with self.assertRaises(LoopError):
            loop_figures(frequencies, [loop(frequency) for frequency in frequencies])

    def test_below_unity_at_start(self):
        frequencies = sweep()
        with self.assertRaises(LoopError):
            loop_figures(frequencies, [poles(0.5, 1e3)(frequency) for frequency in frequencies])

    def test_positive_feedback(self):
        frequencies = sweep()
        with self.assertRaises(LoopError):
            loop_figures(frequencies, [-poles(1000, 1e3)(frequency) for frequency in frequencies])

    def test_bad_arrays(self):
        with self.assertRaises(LoopError):
            loop_figures([], [])
        with self.assertRaises(LoopError):
            loop_figures([1.0, 2.0], [100.0])
        with self.assertRaises(LoopError):
            loop_figures([2.0, 1.0], [100.0, 0.1])
        with self.assertRaises(LoopError):
            loop_figures([1.0, 2.0], [100.0, float("nan")])


class ReadSweepTest(unittest.TestCase):
    def test_reads_columns(self):
        frequencies, gains = read_sweep(" 1.0e+00  2.0e+01 -1.0e+00\n 1.0e+01  3.0e+00 -4.0e+00\n")
        self.assertEqual(frequencies, [1.0, 10.0])
        self.assertEqual(gains, [complex(20, -1), complex(3, -4)])

    def test_garbled(self):
        for text in ["", "\n\n", "1.0 2.0\n10.0 3.0\n", "1.0 2.0 x\n10.0 3.0 1.0\n", "1.0 2.0 0.0\n", "1 2 3 4\n5 6 7 8\n"]:
            with self.subTest(text=text), self.assertRaises(LoopError):
                read_sweep(text)


if __name__ == "__main__":
    unittest.main()
