import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.dont_write_bytecode = True  # no __pycache__ in benches/

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import run  # noqa: E402

OUTPUT = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 393
  Measurements for Transient Analysis
q_high              =  1.200000e+00
n2_high             =  1.199998e+00
n4_high             =  1.199998e+00
q_low               =  5.430480e-08
n2_low              =  5.066365e-08
n4_low              =  5.066356e-08
clkq_rise           =  1.781353e-10 targ=  5.281353e-10 trig=  3.500000e-10
clkq_fall           =  1.869862e-10 targ=  5.369862e-10 trig=  3.500000e-10
Total analysis time (seconds) = 0.412
"""

NETLIST = """\
** sch_path: /x/cells/gentle_dice_1.sch
.subckt gentle_dice_1 D CLK NCK Q VDD VSS
*.PININFO D:I CLK:I NCK:I Q:O VDD:B VSS:B
MM5 N1 N4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM1 N1 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM11 N2 NCK D VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MM9 N2 CLK D VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MM12 N4 NCK D VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MM10 N4 CLK D VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
.ends
"""


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


def with_value(text, name, value):
    lines = []
    for line in text.splitlines():
        if line.startswith(name + " "):
            line = "%-20s=  %s" % (name, value)
        lines.append(line)
    return "\n".join(lines)


class Parsing(unittest.TestCase):
    def test_good_output(self):
        found = run.parse_measures(OUTPUT, run.VALUES, run.DELAYS)
        self.assertAlmostEqual(found["q_high"], 1.2)
        self.assertAlmostEqual(found["clkq_fall"], 1.869862e-10)
        self.assertEqual(set(found), set(run.VALUES) | set(run.DELAYS))

    def test_missing_value(self):
        for name in run.VALUES:
            with self.subTest(name=name):
                with self.assertRaisesRegex(run.BenchError, "missing measure: %s" % name):
                    run.parse_measures(without(OUTPUT, name), run.VALUES, run.DELAYS)

    def test_missing_delay_is_left_to_the_judge(self):
        found = run.parse_measures(without(OUTPUT, "clkq_rise"), run.VALUES, run.DELAYS)
        self.assertNotIn("clkq_rise", found)

    def test_garbled(self):
        for value in ("1.2.3", "nan", "inf", "", "failed", "1.2e+", "0x1"):
            with self.subTest(value=value):
                with self.assertRaisesRegex(run.BenchError, "garbled"):
                    run.parse_measures(with_value(OUTPUT, "n4_low", value), run.VALUES, run.DELAYS)

    def test_garbled_delay(self):
        with self.assertRaisesRegex(run.BenchError, "garbled"):
            run.parse_measures(with_value(OUTPUT, "clkq_rise", "?"), run.VALUES, run.DELAYS)

    def test_printed_twice(self):
        with self.assertRaisesRegex(run.BenchError, "twice"):
            run.parse_measures(OUTPUT + "q_high = 0.0\n", run.VALUES, run.DELAYS)

    def test_empty_output(self):
        with self.assertRaisesRegex(run.BenchError, "missing"):
            run.parse_measures("", run.VALUES, run.DELAYS)


class Judging(unittest.TestCase):
    def test_both_written(self):
        found = run.parse_measures(OUTPUT, run.VALUES)
        self.assertEqual(run.written(found, 1.2), (True, True))

    def test_one_node_short_of_the_rail(self):
        found = run.parse_measures(with_value(OUTPUT, "n2_high", "1.07"), run.VALUES)
        self.assertEqual(run.written(found, 1.2), (False, True))
        found = run.parse_measures(with_value(OUTPUT, "q_low", "0.13"), run.VALUES)
        self.assertEqual(run.written(found, 1.2), (True, False))


class Netlist(unittest.TestCase):
    def test_write_gates_become_parameters(self):
        text, wn, wp = run.simulation_netlist(NETLIST)
        self.assertAlmostEqual(wn, 0.96e-6)
        self.assertAlmostEqual(wp, 1.24e-6)
        self.assertIn("XMM9 N2 CLK D VSS sg13_lv_nmos w={wn} l=0.13u", text)
        self.assertIn("XMM12 N4 NCK D VDD sg13_lv_pmos w={wp} l=0.13u", text)
        self.assertIn("XMM1 N1 N2 VSS VSS sg13_lv_nmos w=0.30u", text)
        self.assertNotRegex(text, r"(?m)^M")

    def test_port_order(self):
        with self.assertRaisesRegex(run.BenchError, "no line .subckt"):
            run.simulation_netlist(NETLIST.replace("D CLK NCK Q", "CLK D NCK Q"))

    def test_unequal_write_gates(self):
        text = NETLIST.replace("MM10 N4 CLK D VSS sg13_lv_nmos w=0.96u", "MM10 N4 CLK D VSS sg13_lv_nmos w=0.74u")
        with self.assertRaisesRegex(run.BenchError, "two equal write gates"):
            run.simulation_netlist(text)

    def test_spice_numbers(self):
        self.assertAlmostEqual(run.spice_number("740.00n"), 0.74e-6)
        self.assertAlmostEqual(run.spice_number("1.24u"), 1.24e-6)
        self.assertAlmostEqual(run.spice_number("3.1k"), 3100.0)
        with self.assertRaises(run.BenchError):
            run.spice_number("1.24uu")


class StartUpFile(unittest.TestCase):
    def test_one_thread_and_absolute_models(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.dict(os.environ, PDK_ROOT=root):
            osdi = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
            os.makedirs(osdi)
            for name in run.spice.OSDI:
                open(os.path.join(osdi, name + ".osdi"), "w").close()
            lines = run.spice.spiceinit().splitlines()
            self.assertEqual(lines[0], "set num_threads=1")
            self.assertEqual(len(lines), 5)
            for line, name in zip(lines[1:], run.spice.OSDI):
                path = line.split(None, 1)[1]
                self.assertTrue(os.path.isabs(path))
                self.assertEqual(os.path.basename(path), name + ".osdi")
            os.remove(os.path.join(osdi, "mosvar.osdi"))
            with self.assertRaisesRegex(run.spice.SpiceError, "mosvar"):
                run.spice.spiceinit()


class Search(unittest.TestCase):
    def test_bisect_both_ways(self):
        edge = 0.4273
        least = run.bisect(1.0, 0.0, lambda x, step: x >= edge, steps=12)
        self.assertGreaterEqual(least, edge)
        self.assertLess(least - edge, 1.0 / 2 ** 12)
        largest = run.bisect(0.0, 1.0, lambda x, step: x <= edge, steps=12)
        self.assertLessEqual(largest, edge)
        self.assertLess(edge - largest, 1.0 / 2 ** 12)


class ExitStatus(unittest.TestCase):
    def run_main(self, output, *args):
        saved = run.BUILD, run.simulate
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "dice.spice")
            with open(netlist, "w") as f:
                f.write(NETLIST)

            def simulate(run_folder, corner, netlist, wn, wp, rdrive):
                return run.parse_measures(output, run.VALUES, run.DELAYS)

            run.BUILD, run.simulate = os.path.join(folder, "build"), simulate
            printed = io.StringIO()
            try:
                with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
                    status = run.main(["--netlist", netlist, "--no-search", "--corner", "tt"] + list(args))
            finally:
                run.BUILD, run.simulate = saved
        return status, printed.getvalue()

    def test_pass(self):
        status, printed = self.run_main(OUTPUT)
        self.assertEqual(status, 0)
        self.assertRegex(printed, r"^tt \(1.20 V, 25 C\): write 1 pass, write 0 pass, CLK to Q rise 178 ps")
        self.assertEqual(len(printed.splitlines()), 1)

    def test_failed_write(self):
        status, printed = self.run_main(with_value(without(OUTPUT, "clkq_rise"), "q_high", "0.2"))
        self.assertEqual(status, 1)
        self.assertIn("write 1 FAIL", printed)

    def test_missing_measure(self):
        status, printed = self.run_main(without(OUTPUT, "n4_high"))
        self.assertEqual(status, 2)
        self.assertIn("missing measure: n4_high", printed)

    def test_garbled_measure(self):
        status, printed = self.run_main(with_value(OUTPUT, "q_low", "1.0.0"))
        self.assertEqual(status, 2)
        self.assertIn("garbled", printed)

    def test_delay_missing_after_a_good_write(self):
        status, printed = self.run_main(without(OUTPUT, "clkq_fall"))
        self.assertEqual(status, 2)
        self.assertIn("missing measure: clkq_fall", printed)


if __name__ == "__main__":
    unittest.main()
