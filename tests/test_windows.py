# ------------------------------------------------------------------------------
# test_windows.py  Window combination against hand-worked answers
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import windows  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "windows", "known.log")


def case_lines():
    with open(CASE, encoding="utf-8") as handle:
        return handle.read().splitlines()


def swapped(lines, name):
    # exchange one figure between the two windows
    rail = f"win_{name}_rail = "
    battery = f"win_{name}_battery = "
    values = {}
    for line in lines:
        if line.startswith(rail):
            values["rail"] = line[len(rail):]
        if line.startswith(battery):
            values["battery"] = line[len(battery):]
    out = []
    for line in lines:
        if line.startswith(rail):
            line = rail + values["battery"]
        elif line.startswith(battery):
            line = battery + values["rail"]
        out.append(line)
    return out


class KnownAnswer(unittest.TestCase):
    # rail window nets +30 uW, battery window -10 uW, so x = 0.25

    def setUp(self):
        self.figures = windows.combine(windows.read_windows(case_lines()))

    def test_rail_share(self):
        self.assertAlmostEqual(self.figures["rail_share_pct"], 25.0, places=9)

    def test_battery_power(self):
        self.assertAlmostEqual(self.figures["battery_power_uw"], 29.5, places=9)

    def test_efficiency(self):
        self.assertAlmostEqual(self.figures["efficiency_pct"], 100 * 64.5 / 65, places=9)

    def test_bias_power(self):
        self.assertAlmostEqual(self.figures["bias_power_uw"], 3.825, places=9)

    def test_weighted_means(self):
        self.assertAlmostEqual(self.figures["vpv_avg_v"], 0.455, places=9)
        self.assertAlmostEqual(self.figures["fpv_khz"], 75.0, places=9)

    def test_rail_window_gate_charge(self):
        self.assertAlmostEqual(self.figures["gate_charge_vbat_pc"], 12.0, places=9)


class WorstWindow(unittest.TestCase):

    def check(self, lines):
        figures = windows.combine(windows.read_windows(lines))
        self.assertAlmostEqual(figures["lx_sw_max_v"], 1.90, places=9)
        self.assertAlmostEqual(figures["lx_sw_min_v"], -0.20, places=9)
        self.assertAlmostEqual(figures["ring_mv"], 9.0, places=9)
        self.assertAlmostEqual(figures["above_vbat_ns"], 1.2, places=9)

    def test_battery_worse(self):
        self.check(case_lines())

    def test_rail_worse(self):
        lines = case_lines()
        for name in ("lxmax_v", "lxmin_v", "ring_mv", "above_ns"):
            lines = swapped(lines, name)
        self.check(lines)


class BadInput(unittest.TestCase):

    def fails(self, lines, text):
        with self.assertRaises(windows.WindowError) as caught:
            windows.combine(windows.read_windows(lines))
        self.assertIn(text, str(caught.exception))

    def test_missing_window(self):
        lines = [line for line in case_lines() if not line.startswith("win_prail_uw_battery")]
        self.fails(lines, "prail_uw_battery")

    def test_missing_everything(self):
        self.fails(["Total analysis time (seconds) = 1.0"], "missing")

    def test_garbled_value(self):
        lines = [line.replace("= 68", "= 6.8.1") for line in case_lines()]
        self.fails(lines, "not a number")

    def test_nan_value(self):
        lines = [line.replace("= 80", "= nan") for line in case_lines()]
        self.fails(lines, "not a number")

    def test_truncated_line(self):
        lines = case_lines() + ["win_ppv_uw_rail ="]
        self.fails(lines, "")

    def test_printed_twice(self):
        lines = case_lines() + ["win_ppv_uw_rail = 81"]
        self.fails(lines, "twice")

    def test_windows_swapped(self):
        lines = swapped(swapped(case_lines(), "prail_uw"), "pload_uw")
        self.fails(lines, "do not hold the rail")

    def test_rail_rising_in_battery_window(self):
        lines = [line.replace("win_prail_uw_battery = 28", "win_prail_uw_battery = 45")
                 for line in case_lines()]
        self.fails(lines, "rises")


class CommandLine(unittest.TestCase):

    def run_script(self, path):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "windows.py"), path],
                              capture_output=True, text=True)

    def test_prints_figures(self):
        result = self.run_script(CASE)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("battery_power_uw = 29.5", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_script(os.path.join(ROOT, "tests", "cases", "windows", "absent.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_empty_log_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
            handle.write("")
        try:
            result = self.run_script(handle.name)
        finally:
            os.unlink(handle.name)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
