import importlib.util
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_logic = load("trim_logic")
trim_flow = load("trim_flow")
Comparator = trim_logic.Comparator


def search_log(searches=3, mismatches=0, listed=None):
    lines = [f"mismatch: search 0 comparator {index} code 3, expected 4"
             for index in range(mismatches if listed is None else listed)]
    lines += [f"tb searches {searches}", f"tb checks {15 * searches}", f"tb mismatches {mismatches}"]
    return "\n".join(lines) + "\n"


class CaseTest(unittest.TestCase):
    def test_boundary_offsets(self):
        # threshold on the forced level at code 9: D reads 0 there, so the
        # search ends one code lower unless the threshold sits 1 uV below
        for step in (5000, 8000, 11000):
            at = trim_logic.boundary_offset(9, step, 0)
            self.assertEqual(Comparator(at, step).expected().code, 8)
            self.assertEqual(Comparator(at + 1, step).expected().code, 8)
            self.assertEqual(Comparator(at - 1, step).expected().code, 9)

    def test_boundary_at_the_ends(self):
        low = Comparator(trim_logic.boundary_offset(0, 8000, 0), 8000).expected()
        self.assertEqual((low.code, low.out_of_range), (0, True))
        top = Comparator(trim_logic.boundary_offset(15, 8000, -1), 8000).expected()
        self.assertEqual((top.code, top.out_of_range), (15, True))

    def test_beyond_range_and_faulty_decisions(self):
        self.assertEqual(Comparator(90000, 11000).expected(), trim_logic.search(lambda code: 0))
        self.assertTrue(Comparator(90000, 11000).expected().out_of_range)
        self.assertEqual(Comparator(-90000, 11000).expected().code, 15)
        self.assertEqual(Comparator(0, 8000, "stuck_high").expected().code, 15)
        self.assertEqual(Comparator(0, 8000, "stuck_low").expected().code, 0)
        unknown = Comparator(0, 8000, "unknown").expected()
        self.assertEqual((unknown.code, unknown.out_of_range, unknown.unknown), (0, True, True))

    def test_one_read_in_three_does_not_move_the_code(self):
        for offset in (-40000, -3000, 0, 12345, 51000):
            clean = Comparator(offset, 7000).expected()
            wrong = Comparator(offset, 7000, "wrong_third").expected()
            lost = Comparator(offset, 7000, "unknown_third").expected()
            self.assertEqual((wrong.code, wrong.unknown), (clean.code, False))
            self.assertEqual((lost.code, lost.unknown), (clean.code, True))

    def test_searches_are_seeded_and_full(self):
        searches = trim_logic.build_searches()
        self.assertEqual(searches, trim_logic.build_searches())
        self.assertNotEqual(searches, trim_logic.build_searches(seed=1))
        self.assertGreaterEqual(len(searches), 3)
        self.assertTrue(all(len(comparators) == 15 for comparators in searches))
        comparators = [comparator for group in searches for comparator in group]
        self.assertTrue(all(5000 <= comparator.step_uv <= 11000 for comparator in comparators))
        modes = {comparator.mode for comparator in comparators}
        self.assertLessEqual({"normal", "stuck_high", "stuck_low", "unknown"}, modes)
        codes = {comparator.expected().code for comparator in comparators}
        self.assertEqual(codes, set(range(16)))

    def test_case_file(self):
        text = trim_logic.case_file([[Comparator(90000, 8000)] * 15, [Comparator(0, 8000, "unknown")] * 15])
        lines = text.splitlines()
        self.assertEqual(lines[0], "2")
        self.assertEqual(len(lines), 31)
        self.assertEqual(lines[1], "0 90000 8000 0 1 0")
        self.assertEqual(lines[16], "3 0 8000 0 1 1")
        with self.assertRaises(ValueError):
            trim_logic.case_file([[Comparator(0, 8000)] * 14])


class LogicLogTest(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(trim_logic.parse_search_log(search_log(), 3), (45, 0))
        self.assertEqual(trim_logic.parse_search_log(search_log(mismatches=2), 3), (45, 2))

    def test_missing_or_garbled_line_fails(self):
        for broken in (search_log().replace("tb checks 45\n", ""),
                       search_log().replace("tb mismatches 0", "tb mismatches none"),
                       search_log() + "tb mismatches 0\n",
                       "error: case file ends in search 1 at comparator 3\n" + search_log(),
                       ""):
            with self.assertRaises(ValueError):
                trim_logic.parse_search_log(broken, 3)

    def test_short_run_or_uncounted_mismatch_fails(self):
        with self.assertRaises(ValueError):
            trim_logic.parse_search_log(search_log(searches=2), 3)
        with self.assertRaises(ValueError):
            trim_logic.parse_search_log(search_log(mismatches=1, listed=2), 3)

    def test_reset_log(self):
        self.assertEqual(trim_logic.parse_reset_log("samples 42\nreset_unknowns = 0\n"), 0)
        self.assertEqual(trim_logic.parse_reset_log("reset_unknowns = 7\n"), 7)
        for broken in ("samples 42\n", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 0\n"):
            with self.assertRaises(ValueError):
                trim_logic.parse_reset_log(broken)


class FlowReportTest(unittest.TestCase):
    REPORTS = {
        "6_report.json": {"finish__timing__setup__ws": 0.3967, "finish__timing__hold__ws": 0.0567},
        "5_2_route.json": {"detailedroute__route__drc_errors": 0},
    }

    def reports(self, report=None, **changes):
        reports = {name: dict(values) for name, values in self.REPORTS.items()}
        if report:
            reports[report].update(changes)
        return reports

    def test_figures(self):
        self.assertEqual(trim_flow.read_figures(self.reports()),
                         {"setup_slack_ns": 0.3967, "hold_slack_ns": 0.0567, "violations": 0})
        late = trim_flow.read_figures(self.reports("6_report.json", finish__timing__setup__ws=-0.12))
        self.assertEqual(late["setup_slack_ns"], -0.12)
        self.assertEqual(trim_flow.read_figures(self.reports("5_2_route.json", detailedroute__route__drc_errors=3))
                         ["violations"], 3)

    def test_missing_report_or_key_fails(self):
        reports = self.reports()
        del reports["5_2_route.json"]
        with self.assertRaises(ValueError):
            trim_flow.read_figures(reports)
        reports = self.reports()
        del reports["6_report.json"]["finish__timing__hold__ws"]
        with self.assertRaises(ValueError):
            trim_flow.read_figures(reports)

    def test_garbled_value_fails(self):
        for report, key, value in (("6_report.json", "finish__timing__setup__ws", "N/A"),
                                   ("6_report.json", "finish__timing__hold__ws", None),
                                   ("5_2_route.json", "detailedroute__route__drc_errors", 1.5),
                                   ("5_2_route.json", "detailedroute__route__drc_errors", True)):
            with self.assertRaises(ValueError):
                trim_flow.read_figures(self.reports(report, **{key: value}))

    def test_unreadable_report_fails(self):
        with self.assertRaises(ValueError):
            trim_flow.load_reports(Path("/nonexistent/logs"))


if __name__ == "__main__":
    unittest.main()
