import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import summary  # noqa: E402

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 20 violations.
[INFO DRT-0199]   Number of violations = 20.
Viol/Layer      Metal2   Via2 Metal3
Metal Spacing       14      0      0
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 1199 um.
"""

USAGE = """\
Cell type report:                       Count       Area
  Fill cell                               548     994.29
  Tap cell                                 38      68.95
  Standard cell                            67     939.86
  Total                                   653    2003.10

Cell instance report:
  gentle_inv_1                             19     103.42
  gentle_buf_2                             21     190.51
  gentle_dice_1                             4     130.64
  gentle_tap                               38      68.95
  gentle_fill_1                           548     994.29
  sg13g2_dfrbp_1                            8     420.94
  sg13g2_nand2_1                            7      50.80
worst slack max 0.00
"""


def run(text=None):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "first.log")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = summary.main([path])
    return status, out.getvalue(), err.getvalue()


class Parse(unittest.TestCase):
    def test_whole_log(self):
        masters, violations = summary.parse(ROUTE + USAGE)
        self.assertEqual(violations, [20, 1, 0])
        self.assertEqual(masters["gentle_fill_1"], 548)
        self.assertEqual(masters["sg13g2_nand2_1"], 7)
        self.assertEqual(len(masters), 7)

    def test_printed_lines(self):
        status, out, _ = run(ROUTE + USAGE)
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(), [
            "block: 645 instances",
            "  gentle cells    44  (19 gentle_inv_1, 21 gentle_buf_2, 4 gentle_dice_1)",
            "  kit cells       15  (8 sg13g2_dfrbp_1, 7 sg13g2_nand2_1)",
            "  taps            38  (38 gentle_tap)",
            "  fill           548  (548 gentle_fill_1)",
            "block: 0 detailed-route violations after 3 iterations (20, 1, 0)",
        ])

    def test_later_report_wins(self):
        masters, _ = summary.parse(ROUTE + USAGE.replace("548", "500") + USAGE)
        self.assertEqual(masters["gentle_fill_1"], 548)


class Refused(unittest.TestCase):
    def assertFails(self, text, words):
        status, out, err = run(text)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn(words, err)

    def test_missing_log(self):
        self.assertFails(None, "No such file")

    def test_empty_log(self):
        self.assertFails("", "no detailed-route iteration")

    def test_routing_cut_short(self):
        self.assertFails(ROUTE.split("[INFO DRT-0198]")[0] + USAGE, "did not complete")

    def test_garbled_count(self):
        garbled = ROUTE.replace("= 20.", "= twenty.").replace("= 1.", "= 1,").replace("= 0.", "=")
        self.assertFails(garbled + USAGE, "no detailed-route iteration")

    def test_no_usage_report(self):
        self.assertFails(ROUTE, "no cell instance report")

    def test_garbled_usage_report(self):
        garbled = USAGE.replace("Cell instance report:\n", "Cell instance report:\n  gentle_inv_1 many\n")
        self.assertFails(ROUTE + garbled, "no cell instance report")


if __name__ == "__main__":
    unittest.main()
