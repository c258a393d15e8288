import unittest

from visorq.ngspice import failure, read_wrdata, transient_op


class NgspiceTest(unittest.TestCase):
    def test_failures_are_found(self):
        self.assertIsNone(failure("Note: Simulation executed from .control section\nNo. of Data Rows : 108\n"))
        self.assertIsNotNone(failure("Error: measure  q3  find(AT) : out of interval\n"))
        self.assertIsNotNone(failure("doAnalyses: TRAN:  Timestep too small; time = 1.8e-07\n"))
        self.assertIsNotNone(failure("tran simulation(s) aborted\n"))

    def test_transient_operating_point_fails(self):
        log = "Warning: singular matrix\nTransient op started\nTransient op finished successfully\n"
        self.assertTrue(transient_op(log))
        self.assertIn("transient operating point", failure(log))
        self.assertFalse(transient_op("Initial Transient Solution\n"))

    def test_columns(self):
        times, values = read_wrdata(" 0.0 1e-3\n\n 1e-12 2e-3\n", 2)
        self.assertEqual(times, [0.0, 1e-12])
        self.assertEqual(values, [1e-3, 2e-3])

    def test_wrong_width_or_garbage_fails(self):
        with self.assertRaises(ValueError):
            read_wrdata(" 0.0 1e-3\n 1e-12\n", 2)
        with self.assertRaises(ValueError):
            read_wrdata(" 0.0 1e-3 x\n", 3)


if __name__ == "__main__":
    unittest.main()
