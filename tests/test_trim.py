import unittest

from visorq.trim import HELD_TESTS, NEIGHBOUR_TESTS, READS, TrimResult, majority, neighbour_code, parse_log, search_code, slice_is_flat


def bisect(true_threshold, center, window, tests):
    low, high, probe, trace = center - window, center + window, center, []
    for _ in range(tests):
        bit = int(probe > true_threshold)
        trace.append((probe, bit))
        if bit:
            high = probe
        else:
            low = probe
        probe = (low + high) / 2
    return trace


def probes(offset, step, code, ideal):
    held = ideal + offset + (code - 7.5) * step
    near = neighbour_code(code, held - ideal)
    near_threshold = held + (near - code) * step
    return bisect(held, ideal, 0.048, 16), near, bisect(near_threshold, held + (near - code) * 0.008, 0.008, 14)


def result(offset, step, code, slice_index=7, point=None):
    """A run whose corner has this offset and step, and its trim point those of point (default the same)."""
    ideal = (slice_index - 7) * 0.075
    reads = [[1, 1, 1] if code >> bit & 1 else [0, 0, 0] for bit in (3, 2, 1, 0)]
    return TrimResult(slice_index, reads, code, *probes(offset, step, code, ideal),
                      *probes(*(point or (offset, step)), code, ideal))


class SearchTest(unittest.TestCase):
    def test_majority(self):
        self.assertEqual(majority([1, 0, 1]), 1)
        self.assertEqual(majority([0, 0, 1]), 0)
        with self.assertRaises(ValueError):
            majority([1, 1])

    def test_code_from_reads_msb_first(self):
        self.assertEqual(search_code([[1, 1, 1], [0, 0, 0], [1, 1, 0], [0, 1, 0]]), 10)
        self.assertEqual(search_code([[0, 0, 0]] * 4), 0)
        self.assertEqual(search_code([[1, 1, 1]] * 4), 15)

    def test_neighbour_lies_toward_the_ideal(self):
        self.assertEqual(neighbour_code(8, -0.002), 9)
        self.assertEqual(neighbour_code(8, 0.002), 7)
        self.assertEqual(neighbour_code(15, -0.002), 14)
        self.assertEqual(neighbour_code(0, 0.002), 1)


class FiguresTest(unittest.TestCase):
    def test_known_offset_and_step(self):
        figures = result(offset=0.0031, step=0.0079, code=7).figures()
        self.assertAlmostEqual(figures["step_mv"], 7.9, delta=0.01)
        self.assertAlmostEqual(figures["offset_mv"], 3.1, delta=0.01)
        self.assertAlmostEqual(figures["threshold_signed_mv"], 3.1 - 0.5 * 7.9, delta=0.01)
        self.assertAlmostEqual(figures["gap_mv"], 0.0, delta=0.01)

    def test_negative_offset_keeps_its_sign(self):
        figures = result(offset=-0.0212, step=0.008, code=10, slice_index=14).figures()
        self.assertAlmostEqual(figures["offset_mv"], -21.2, delta=0.01)
        self.assertAlmostEqual(figures["threshold_signed_mv"], -21.2 + 2.5 * 8, delta=0.01)

    def test_gap_to_the_best_code(self):
        figures = result(offset=0.0, step=0.008, code=9).figures()
        self.assertAlmostEqual(figures["threshold_error_mv"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["gap_mv"], 8.0, delta=0.01)

    def test_reads_that_disagree_with_the_code_fail(self):
        wrong = result(offset=0.0, step=0.008, code=8)
        wrong.code = 9
        with self.assertRaises(ValueError):
            wrong.figures()

    def test_neighbour_on_the_wrong_side_fails(self):
        run = result(offset=0.002, step=0.008, code=8)
        run.neighbour_code = 2 * run.code - run.neighbour_code
        with self.assertRaises(ValueError):
            run.figures()

    def test_reversed_trim_step_fails(self):
        run = result(offset=0.002, step=0.008, code=8)
        run.neighbour = [(level, 1 - bit) for level, bit in run.neighbour]
        with self.assertRaises(ValueError):
            run.figures()


class ModelTest(unittest.TestCase):
    def test_same_code_gives_no_gap(self):
        # offset +3.8 mV, step 7.5 mV at the trim point: the search ends at 7
        figures = result(0.0040, 0.0070, 7, point=(0.0038, 0.0075)).figures()
        self.assertEqual(figures["model_code"], 7)
        self.assertLess(figures["model_gap_mv"], 1e-6)

    def test_another_code_costs_a_corner_step(self):
        # the transistors held 8 where the trim-point figures give 7
        figures = result(0.0040, 0.0070, 8, point=(0.0038, 0.0075)).figures()
        self.assertEqual(figures["model_code"], 7)
        self.assertAlmostEqual(figures["model_gap_mv"], figures["step_mv"], places=3)

    def test_trim_point_reversed_step_fails(self):
        run = result(0.004, 0.007, 7)
        run.point_neighbour = [(level, 1 - bit) for level, bit in run.point_neighbour]
        with self.assertRaises(ValueError):
            run.figures()


class LogTest(unittest.TestCase):
    LOG = "\n".join([
        "trace preset 0.78 0.781 0.779",
        "trace search 3 1.2 1.19 1.2",
        "trace search 2 0 0.01 0",
        "trace search 1 0 0 0",
        "trace search 0 1.2 0 1.2",
        "trace code 9",
    ] + [f"trace held {0.001 * k} {1.2 if k > 2 else 0.0}" for k in range(HELD_TESTS)]
      + ["trace neighbour_code 8"]
      + [f"trace neighbour {-0.001 * k} {1.2 if k < 3 else 0.0}" for k in range(NEIGHBOUR_TESTS)]
      + [f"trace point_held {0.001 * k} {1.2 if k > 1 else 0.0}" for k in range(HELD_TESTS)]
      + ["trace point_neighbour_code 8"]
      + [f"trace point_neighbour {-0.001 * k} {1.2 if k < 2 else 0.0}" for k in range(NEIGHBOUR_TESTS)]
      + ["trace latch point 1.2 0.62"] * (READS * 4 + HELD_TESTS + NEIGHBOUR_TESTS)
      + ["trace latch corner 0 -0.58"] * (HELD_TESTS + NEIGHBOUR_TESTS))

    def test_parse(self):
        run = parse_log(self.LOG, 7, 1.2)
        self.assertEqual(run.code, 9)
        self.assertEqual(run.reads_by_bit[0], [1, 1, 1])
        self.assertEqual(run.reads_by_bit[3], [1, 0, 1])
        self.assertEqual(run.neighbour_code, 8)
        self.assertEqual(len(run.held), HELD_TESTS)
        self.assertEqual(len(run.latch), READS * 4 + 2 * (HELD_TESTS + NEIGHBOUR_TESTS))

    def test_converter_against_latch(self):
        figures = parse_log(self.LOG, 7, 1.2).figures()
        self.assertEqual(figures["converter_misses"], 0)
        self.assertEqual(figures["converter_checks"], READS * 4 + 2 * (HELD_TESTS + NEIGHBOUR_TESTS))
        wrong = self.LOG.replace("trace latch corner 0 -0.58", "trace latch corner 1.2 -0.58", 1)
        self.assertEqual(parse_log(wrong, 7, 1.2).figures()["converter_misses"], 1)
        undecided = self.LOG.replace("trace latch corner 0 -0.58", "trace latch corner 1.2 -0.02", 1)
        figures = parse_log(undecided, 7, 1.2).figures()
        self.assertEqual(figures["converter_misses"], 0)
        self.assertEqual(figures["converter_checks"], READS * 4 + 2 * (HELD_TESTS + NEIGHBOUR_TESTS) - 1)

    def test_missing_latch_trace_fails(self):
        with self.assertRaises(ValueError):
            parse_log(self.LOG.replace("trace latch corner 0 -0.58\n", "", 1), 7, 1.2)

    def test_truncated_log_fails(self):
        with self.assertRaises(ValueError):
            parse_log(self.LOG.rsplit("\n", 3)[0], 7, 1.2)
        with self.assertRaises(ValueError):
            parse_log(self.LOG.replace("trace point_neighbour_code 8", ""), 7, 1.2)

    def test_trim_point_run_stands_for_the_corner(self):
        lines = [line for line in self.LOG.split("\n")
                 if not line.startswith(("trace held", "trace neighbour", "trace latch corner"))]
        run = parse_log("\n".join(lines + ["trace corner trim_point"]), 7, 1.2)
        self.assertEqual(run.held, run.point_held)
        self.assertEqual(run.neighbour_code, 8)
        with self.assertRaises(ValueError):
            parse_log("\n".join(lines + ["trace corner trim_point"]), 7, 1.08)
        with self.assertRaises(ValueError):
            parse_log(self.LOG + "\ntrace corner trim_point", 7, 1.2)

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            parse_log(self.LOG.replace("trace code 9", "trace code"), 7, 1.2)
        with self.assertRaises(ValueError):
            parse_log(self.LOG.replace("trace search 1 0 0 0", "trace search 1 0 0"), 7, 1.2)
        with self.assertRaises(ValueError):
            parse_log(self.LOG.replace("trace held 0.004 1.2", "trace held 0.004 1.5"), 7, 1.2)



class SliceNamesTest(unittest.TestCase):
    SCHEMATIC = ".subckt vq_slice A B\nxsp A B VSS vq_subtractor\n.ends\n"
    EXTRACTED = ".subckt vq_slice A B\nC0 xsp_a VSS 1f\n.ends\n"

    def test_schematic_slice_is_hierarchical(self):
        self.assertFalse(slice_is_flat(self.SCHEMATIC))

    def test_extracted_slice_is_flat(self):
        self.assertTrue(slice_is_flat(self.EXTRACTED))

    def test_netlist_without_the_slice_fails(self):
        with self.assertRaises(ValueError):
            slice_is_flat(".subckt vq_bias A\n.ends\n")

    def test_slice_with_neither_naming_fails(self):
        with self.assertRaises(ValueError):
            slice_is_flat(".subckt vq_slice A\nR1 A VSS 1k\n.ends\n")


if __name__ == "__main__":
    unittest.main()
