import math
import unittest

from visorq.fit import fit_window, read_trace, regeneration_start, regeneration_tau, value_at


def growth(tau, start=1e-3, sign=1, step=1e-12, count=400):
    times = [k * step for k in range(count)]
    return times, [sign * start * math.exp(t / tau) for t in times]


class FitTest(unittest.TestCase):
    def test_known_time_constant(self):
        times, values = growth(40e-12)
        self.assertAlmostEqual(regeneration_tau(times, values, 10e-3, 60e-3) / 40e-12, 1.0, places=6)

    def test_factor_of_two_is_told_apart(self):
        times, values = growth(20e-12)
        tau = regeneration_tau(times, values, 10e-3, 60e-3)
        self.assertLess(abs(tau - 20e-12), 0.2e-12)

    def test_swapped_polarity_gives_the_same_tau(self):
        times, values = growth(35e-12, sign=-1)
        self.assertAlmostEqual(regeneration_tau(times, values, 10e-3, 60e-3) / 35e-12, 1.0, places=6)

    def test_decaying_signal_fails(self):
        times = [k * 1e-12 for k in range(400)]
        values = [0.1 * math.exp(-t / 40e-12) for t in times]
        with self.assertRaises(ValueError):
            regeneration_tau(times, values, 10e-3, 60e-3)

    def test_truncated_record_fails(self):
        times, values = growth(40e-12, count=60)
        with self.assertRaises(ValueError):
            regeneration_tau(times, values, 10e-3, 60e-3)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            regeneration_tau([0.0, 1e-12], [1e-3], 10e-3, 60e-3)
        with self.assertRaises(ValueError):
            regeneration_tau([0.0, 1e-12], [1e-3, 2e-3], 60e-3, 10e-3)


class TraceTest(unittest.TestCase):
    TEXT = " 0.000000e+00  1.000000e-03\n 1.000000e-12  2.000000e-03\n 3.000000e-12  6.000000e-03\n"

    def test_read_and_interpolate(self):
        times, values = read_trace(self.TEXT)
        self.assertEqual(len(times), 3)
        self.assertAlmostEqual(value_at(times, values, 2e-12), 4e-3)
        self.assertAlmostEqual(value_at(times, values, 0.5e-12), 1.5e-3)

    def test_time_outside_the_trace_fails(self):
        times, values = read_trace(self.TEXT)
        with self.assertRaises(ValueError):
            value_at(times, values, 4e-12)

    def test_garbled_or_short_trace_fails(self):
        with self.assertRaises(ValueError):
            read_trace(self.TEXT.replace("2.000000e-03", ""))
        with self.assertRaises(ValueError):
            read_trace(self.TEXT.replace("2.000000e-03", "nonsense"))
        with self.assertRaises(ValueError):
            read_trace(" 0 1e-3\n 1e-12 2e-3\n")
        with self.assertRaises(ValueError):
            read_trace(" 0 1e-3\n 2e-12 2e-3\n 1e-12 3e-3\n")

    def test_start_is_the_dip_after_the_edge(self):
        times = [k * 1e-12 for k in range(400)]
        # 30 mV decaying to a 2 mV dip at 100 ps, then growing with 40 ps
        values = [30e-3 * math.exp(-t / 37e-12) if t < 100e-12 else 2.06e-3 * math.exp((t - 100e-12) / 40e-12)
                  for t in times]
        when, size = regeneration_start(times, values, 0.0)
        self.assertAlmostEqual(size, 2.06e-3, delta=0.1e-3)
        self.assertAlmostEqual(when, 100e-12, delta=2e-12)
        self.assertAlmostEqual(regeneration_start(times, [-v for v in values], 0.0)[1], 2.06e-3, delta=0.1e-3)
        with self.assertRaises(ValueError):
            regeneration_start(times, values, 1.0)

    def test_window_follows_a_large_start(self):
        self.assertEqual(fit_window(3e-3), (10e-3, 60e-3))
        low, high = fit_window(-33e-3)
        self.assertAlmostEqual(low, 66e-3)
        self.assertAlmostEqual(high, 396e-3)


if __name__ == "__main__":
    unittest.main()
