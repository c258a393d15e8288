import unittest

from visorq.delay import read_cases, worst

LOG = """delay_s7_rise_ps = 330.2
delay_s7_fall_ps = 373.2
delay_s14_rise_ps = 323.4
delay_s14_fall_ps = 412.6
vin_error_s7_rise_mv = 0.01
"""


class DelayTest(unittest.TestCase):
    def test_worst_of_four(self):
        self.assertEqual(worst(read_cases(LOG)), ("delay_s14_fall_ps", 412.6))

    def test_worst_in_either_order(self):
        cases = read_cases(LOG)
        swapped = dict(cases, delay_s7_rise_ps=500.0, delay_s14_fall_ps=330.2)
        self.assertEqual(worst(swapped), ("delay_s7_rise_ps", 500.0))
        self.assertEqual(worst(dict(reversed(list(cases.items())))), ("delay_s14_fall_ps", 412.6))

    def test_missing_case_fails(self):
        with self.assertRaises(ValueError):
            read_cases(LOG.replace("delay_s14_rise_ps = 323.4\n", ""))

    def test_garbled_or_impossible_case_fails(self):
        with self.assertRaises(ValueError):
            read_cases(LOG.replace("373.2", "n/a"))
        with self.assertRaises(ValueError):
            read_cases(LOG + "delay_s7_fall_ps = 1\n")
        with self.assertRaises(ValueError):
            worst(dict(read_cases(LOG), delay_s7_fall_ps=-20.0))


if __name__ == "__main__":
    unittest.main()
