# ------------------------------------------------------------------------------
# test_packets.py  Wrong-packet count against hand-made logs
# ------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import packets  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "packets")


def rows(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return packets.read_log(handle.readlines())


class Known(unittest.TestCase):

    def test_good_run(self):
        samples, wrong = packets.check(rows("good.txt"))
        self.assertEqual(samples, 2)
        self.assertEqual(sum(wrong.values()), 0)

    def test_each_kind_once(self):
        samples, wrong = packets.check(rows("bad.txt"))
        self.assertEqual(samples, 4)
        self.assertEqual(wrong, {"drain_without_energize": 1, "sample_inside_energize": 1,
                                 "sample_without_drain": 1, "second_energize": 1})

    def test_double_sample(self):
        doubled = rows("good.txt")
        doubled.insert(7, dict(doubled[6], time=1.75e-6))
        doubled.insert(8, dict(doubled[5], time=1.76e-6))
        doubled.sort(key=lambda row: row["time"])
        samples, wrong = packets.check(doubled)
        self.assertEqual((samples, wrong["sample_without_drain"]), (3, 1))

    def test_columns_in_other_order(self):
        with open(os.path.join(CASES, "good.txt"), encoding="utf-8") as handle:
            lines = handle.readlines()
        swapped = []
        for line in lines:
            words = line.split()
            swapped.append(" ".join([words[0], words[3], words[1], words[2]]) + "\n")
        samples, wrong = packets.check(packets.read_log(swapped))
        self.assertEqual((samples, sum(wrong.values())), (2, 0))

    def test_energize_and_sample_swapped(self):
        swapped = [dict(row, sample=row["energize"], energize=row["sample"]) for row in rows("good.txt")]
        samples, wrong = packets.check(swapped)
        self.assertEqual(wrong["drain_without_energize"], 2)
        self.assertEqual(wrong["sample_without_drain"], 1)


class Broken(unittest.TestCase):

    def test_missing_column(self):
        with self.assertRaises(packets.PacketError):
            packets.read_log(["time energize drain\n", "0 0 0\n", "1 1 0\n"])

    def test_garbled_number(self):
        with self.assertRaises(packets.PacketError):
            packets.read_log(["time energize drain sample\n", "0 0 0 0\n", "1 x 0 0\n"])

    def test_empty(self):
        with self.assertRaises(packets.PacketError):
            packets.read_log([])

    def test_no_logs(self):
        self.assertEqual(packets.main(["packets.py", os.path.join(CASES, "absent.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
