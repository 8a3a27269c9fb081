# ------------------------------------------------------------------------------
# test_cost.py  Packet cost against a hand-made run
# ------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cost  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "cost")


def lines(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.readlines()


class Known(unittest.TestCase):

    def test_transistors_through_hierarchy(self):
        self.assertEqual(cost.count_transistors(lines("netlist.spice")), 9)

    def test_per_packet(self):
        figures = cost.cost(lines("run.log"), lines("netlist.spice"))
        self.assertEqual(figures["packets"], 3)
        self.assertAlmostEqual(figures["iterations_per_packet"], 2000)
        self.assertAlmostEqual(figures["points_per_packet"], 200)
        self.assertAlmostEqual(figures["rejected_per_packet"], 100)
        self.assertAlmostEqual(figures["device_evaluations_per_packet_m"], 0.018)

    def test_blocks_printed_last_first(self):
        text = lines("run.log")
        figures = cost.cost(text[:1] + text[6:11] + text[1:6] + text[11:], lines("netlist.spice"))
        self.assertAlmostEqual(figures["iterations_per_packet"], 2000)

    def test_swapped_marks(self):
        swap = {"cost_mark first\n": "cost_mark last\n", "cost_mark last\n": "cost_mark first\n"}
        text = [swap.get(line, line) for line in lines("run.log")]
        with self.assertRaises(cost.CostError):
            cost.cost(text, lines("netlist.spice"))


class Broken(unittest.TestCase):

    def test_missing_mark(self):
        with self.assertRaises(cost.CostError):
            cost.cost(lines("run.log")[:6] + ["cost_packets = 3\n"], lines("netlist.spice"))

    def test_garbled_counter(self):
        text = [line.replace("= 7000", "= 7e3") for line in lines("run.log")]
        with self.assertRaises(cost.CostError):
            cost.cost(text, lines("netlist.spice"))

    def test_no_packets(self):
        text = [line for line in lines("run.log") if not line.startswith("cost_packets")]
        with self.assertRaises(cost.CostError):
            cost.cost(text, lines("netlist.spice"))

    def test_no_transistor(self):
        with self.assertRaises(cost.CostError):
            cost.cost(lines("run.log"), ["c1 a 0 1p\n"])

    def test_missing_folder(self):
        self.assertEqual(cost.main(["cost.py", os.path.join(CASES, "absent")]), 1)


if __name__ == "__main__":
    unittest.main()
