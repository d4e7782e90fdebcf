import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(os.path.dirname(os.path.dirname(HERE)), "tests", "cases", "verilog")
sys.path.insert(0, HERE)
import from_liberty  # noqa: E402


def run(case):
    out = tempfile.mkdtemp()
    status = from_liberty.main([os.path.join(CASES, case), out])
    return status, out


def text(out, name):
    with open(os.path.join(out, f"{name}.v")) as f:
        return f.read()


class Generator(unittest.TestCase):
    def test_middle_entry_in_either_order(self):
        status, out = run("cells.lib")
        self.assertEqual(status, 0)
        # the rise table grows down and right, the fall table the other way
        self.assertIn("(A => Y) = (0.5500, 0.4500);", text(out, "case_inv"))

    def test_function(self):
        status, out = run("cells.lib")
        self.assertIn("assign Y = ~A;", text(out, "case_inv"))

    def test_three_state_delays_in_verilog_order(self):
        status, out = run("cells.lib")
        body = text(out, "case_c2")
        self.assertIn("assign Y = (A ^ B) ? 1'bz : (~A);", body)
        # 01, 10, 0z, z1, 1z, z0
        self.assertIn("(A => Y) = (0.1100, 0.1200, 0.3100, 0.2100, 0.3200, 0.2200);", body)

    def test_latch_stores_while_enabled(self):
        status, out = run("cells.lib")
        body = text(out, "case_latch")
        self.assertIn("  reg IQ;\n  always @(*)\n    if (G) IQ = D;\n", body)
        self.assertIn("assign Q = IQ;", body)
        self.assertNotIn("IQN", body)

    def test_latch_paths_and_largest_limits(self):
        status, out = run("cells.lib")
        body = text(out, "case_latch")
        self.assertIn("(D => Q) = (0.4100, 0.4200);", body)
        self.assertIn("(posedge G => (Q +: D)) = (0.5100, 0.5200);", body)
        # the largest setup entry is in the rise table, the largest hold entry in the fall table
        self.assertIn("$setuphold(negedge G, D, 0.3400, -0.0200);", body)

    def test_latch_without_enable_fails(self):
        self.assertEqual(run("latch_no_enable.lib")[0], 1)

    def test_cell_without_pins(self):
        status, out = run("cells.lib")
        self.assertIn("module case_fill ();", text(out, "case_fill"))

    def test_unclosed_group_fails(self):
        self.assertEqual(run("unclosed.lib")[0], 1)

    def test_missing_disable_table_fails(self):
        self.assertEqual(run("no_disable_fall.lib")[0], 1)

    def test_missing_file_fails(self):
        self.assertEqual(run("no_such.lib")[0], 1)

    def test_function_with_a_stray_character_fails(self):
        with self.assertRaises(from_liberty.LibertyError):
            from_liberty.expression("A $ B")


if __name__ == "__main__":
    unittest.main()
