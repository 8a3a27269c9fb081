# ------------------------------------------------------------------------------
# test_merge_fingers.py  Finger merging against a hand-made extraction
# ------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "merge", "extracted.spice")


def devices(text):
    found = {}
    for line in text:
        if line.startswith("X") and "fet" in line:
            tokens = line.split()
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:6], {key: float(value) for key, value in params.items()})
    return found


class Merge(unittest.TestCase):

    def setUp(self):
        with open(CASE) as handle:
            self.text, self.merged, self.fingers = merge_fingers.merge(handle.readlines())
        self.devices = devices(self.text)

    def test_counts(self):
        self.assertEqual(self.fingers, 6)
        self.assertEqual(self.merged, 4)

    def test_flipped_finger_oriented(self):
        nets, params = self.devices["X0"]
        self.assertEqual(nets[:4], ["y", "a", "vss", "vss"])
        self.assertAlmostEqual(params["w"], 4.0)
        self.assertEqual(params["nf"], 3)
        self.assertAlmostEqual(params["ad"], 0.29 + 0.29 + 0.3)
        self.assertAlmostEqual(params["as"], 0.145 + 0.145 + 0.1)
        self.assertAlmostEqual(params["pd"], 2.58 + 2.58 + 2.6)
        self.assertAlmostEqual(params["ps"], 1.58 + 1.58 + 1.0)

    def test_unlike_devices_kept_apart(self):
        self.assertIn("X3", self.devices)
        self.assertIn("X4", self.devices)
        self.assertIn("X5", self.devices)
        self.assertNotIn("nf", self.devices["X3"][1])

    def test_other_lines_copied(self):
        self.assertIn("X6 a y vss sky130_fd_pr__res_high_po_0p69 l=20", self.text)
        self.assertIn("Cw0 y vss 1.5e-15", self.text)
        self.assertEqual(self.text[-1], ".ends pair")

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(["X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=abc\n"])

    def test_unknown_parameter_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(["X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2\n"])

    def test_missing_width_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(["X0 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15\n"])

    def test_no_transistor_fails(self):
        path = os.path.join(ROOT, "build", "test_merge_empty.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write("* nothing\n.subckt none a\n.ends none\n")
        self.assertEqual(merge_fingers.main(["merge_fingers.py", path, path + ".out"]), 1)


if __name__ == "__main__":
    unittest.main()
