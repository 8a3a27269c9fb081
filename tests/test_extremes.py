# ------------------------------------------------------------------------------
# test_extremes.py  Worst-run picking against hand-made runs
# ------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import extremes  # noqa: E402

WANTED = ["rail_error_mv:max:lower,upper", "lx_sw_min_v:min:lower,upper"]


def pick(lines, wanted=WANTED):
    return extremes.extremes(extremes.read_runs(lines), extremes.parse_wanted(wanted))


class Worst(unittest.TestCase):

    def test_upper_worse(self):
        figures = pick(["run_rail_error_mv__lower = 7.5", "run_rail_error_mv__upper = 12",
                        "run_lx_sw_min_v__lower = -0.25", "run_lx_sw_min_v__upper = -0.05"])
        self.assertEqual(figures["rail_error_mv"], 12.0)
        self.assertEqual(figures["lx_sw_min_v"], -0.25)

    def test_lower_worse(self):
        figures = pick(["run_rail_error_mv__lower = 12", "run_rail_error_mv__upper = 7.5",
                        "run_lx_sw_min_v__lower = -0.05", "run_lx_sw_min_v__upper = -0.25"])
        self.assertEqual(figures["rail_error_mv"], 12.0)
        self.assertEqual(figures["lx_sw_min_v"], -0.25)

    def test_unlisted_run_ignored(self):
        figures = pick(["run_rail_error_mv__lower = 1", "run_rail_error_mv__upper = 2",
                        "run_rail_error_mv__spare = 50",
                        "run_lx_sw_min_v__lower = 0", "run_lx_sw_min_v__upper = 0"])
        self.assertEqual(figures["rail_error_mv"], 2.0)


class Bad(unittest.TestCase):

    def fails(self, lines, wanted=WANTED):
        with self.assertRaises(extremes.ExtremeError):
            pick(lines, wanted)

    def test_missing_run(self):
        self.fails(["run_rail_error_mv__lower = 7.5",
                    "run_lx_sw_min_v__lower = -0.25", "run_lx_sw_min_v__upper = -0.05"])

    def test_nothing_printed(self):
        self.fails(["Total analysis time (seconds) = 1.0"])

    def test_garbled(self):
        self.fails(["run_rail_error_mv__lower = 7.5", "run_rail_error_mv__upper = 1.2.3",
                    "run_lx_sw_min_v__lower = 0", "run_lx_sw_min_v__upper = 0"])

    def test_empty_value(self):
        self.fails(["run_rail_error_mv__lower = 7.5", "run_rail_error_mv__upper =",
                    "run_lx_sw_min_v__lower = 0", "run_lx_sw_min_v__upper = 0"])

    def test_twice(self):
        self.fails(["run_rail_error_mv__lower = 7.5", "run_rail_error_mv__lower = 8",
                    "run_rail_error_mv__upper = 1",
                    "run_lx_sw_min_v__lower = 0", "run_lx_sw_min_v__upper = 0"])

    def test_bad_argument(self):
        self.fails(["run_rail_error_mv__lower = 1"], ["rail_error_mv:worst:lower"])
        self.fails(["run_rail_error_mv__lower = 1"], ["rail_error_mv:max"])
        self.fails(["run_rail_error_mv__lower = 1"], [])


if __name__ == "__main__":
    unittest.main()
