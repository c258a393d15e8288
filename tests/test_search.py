import unittest

from visorq.search import TOP_CODE, majority, search


def comparator(threshold_at):
    return lambda code: int(0.004 > threshold_at(code))


class SearchTest(unittest.TestCase):
    def test_majority_of_three(self):
        self.assertEqual(majority([1, 0, 1]), 1)
        self.assertEqual(majority([0, 1, 0]), 0)
        self.assertEqual(majority([1, None, 0]), 0)

    def test_code_rounds_to_the_nearest(self):
        # offset +3.8 mV and step 7.5 mV: code 8 gives +7.55 mV, code 7 +0.05 mV
        outcome = search(comparator(lambda code: 0.0038 + (code - 7.5) * 0.0075))
        self.assertEqual(outcome.code, 7)
        self.assertFalse(outcome.out_of_range)

    def test_beyond_range_either_way_is_flagged(self):
        high = search(comparator(lambda code: 0.090 + (code - 7.5) * 0.008))
        low = search(comparator(lambda code: -0.090 + (code - 7.5) * 0.008))
        self.assertEqual((high.code, high.out_of_range), (0, True))
        self.assertEqual((low.code, low.out_of_range), (TOP_CODE, True))

    def test_stuck_outputs_end_at_the_ends(self):
        self.assertEqual(search(lambda code: 1).code, TOP_CODE)
        self.assertEqual(search(lambda code: 0).code, 0)

    def test_unknown_read_is_flagged_and_no_vote(self):
        outcome = search(lambda code: None)
        self.assertTrue(outcome.unknown)
        self.assertEqual(outcome.code, 0)

    def test_even_vote_and_bad_read_fail(self):
        with self.assertRaises(ValueError):
            search(lambda code: 1, reads=2)
        with self.assertRaises(ValueError):
            search(lambda code: 0.5)


if __name__ == "__main__":
    unittest.main()
