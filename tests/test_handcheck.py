import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "handcheck")
sys.path.insert(0, ROOT)
from char import handcheck  # noqa: E402

PSP = {"sg13_lv_nmos": {"cjorbot": 1e-3, "cjorsti": 2e-11, "cjorgat": 3e-11, "vbirbot": 0.7, "pbot": 0.3,
                        "psti": 0.3, "pgat": 0.5, "lov": 2e-8, "toxo": 2e-9, "toxovo": 2e-9, "epsroxo": 3.9,
                        "cfrw": 2e-16}}


class Tolerance(unittest.TestCase):
    def test_at_the_bound_passes_either_way(self):
        self.assertTrue(handcheck.within(1.0, 1.3)[0])
        self.assertTrue(handcheck.within(1.3, 1.0)[0])

    def test_just_past_the_bound_fails_either_way(self):
        self.assertFalse(handcheck.within(1.0, 1.31)[0])
        self.assertFalse(handcheck.within(1.31, 1.0)[0])

    def test_factor_of_two_fails(self):
        self.assertFalse(handcheck.within(1.0, 2.0)[0])
        self.assertFalse(handcheck.within(2.0, 1.0)[0])

    def test_a_zero_figure_fails(self):
        with self.assertRaises(handcheck.HandError):
            handcheck.within(0.0, 1.0)


class Disable(unittest.TestCase):
    thresholds = {"slew_lower": 20, "slew_upper": 80}

    def tables(self, delay, slew):
        return {"cell_rise": [[delay]], "cell_fall": [[delay]], "rise_transition": [[slew]],
                "fall_transition": [[slew]]}

    def test_rc_figures_pass(self):
        rc = 100.0 * (0.003 + 0.06)
        results = handcheck.check_disable(self.tables(rc * math.log(1 / 0.9), rc * math.log(4)),
                                          [0.06], 100.0, 0.003, self.thresholds)
        self.assertTrue(all(r[3] for r in results))

    def test_delay_and_slew_swapped_fail(self):
        rc = 100.0 * (0.003 + 0.06)
        results = handcheck.check_disable(self.tables(rc * math.log(4), rc * math.log(1 / 0.9)),
                                          [0.06], 100.0, 0.003, self.thresholds)
        self.assertFalse(any(r[3] for r in results))

    def test_liberty_without_disable_arc_fails(self):
        with open(os.path.join(CASES, "no_disable.lib")) as f:
            cell = handcheck.cell_text(f.read(), "gentle_c2_1")
        with self.assertRaises(handcheck.HandError):
            handcheck.disable_tables(cell)


class Node(unittest.TestCase):
    def test_hand_sum_of_a_written_netlist(self):
        with open(os.path.join(CASES, "node.spice")) as f:
            text = f.read()
        total, parts = handcheck.node_capacitance(text, "Y", {"A": 0}, PSP, 1.2)
        p = PSP["sg13_lv_nmos"]
        junction = (handcheck.graded(p["cjorbot"] * 0.2e-12, 0.7, 0.3, 1.2)
                    + handcheck.graded(p["cjorsti"] * 1e-6, 0.7, 0.3, 1.2)
                    + handcheck.graded(p["cjorgat"] * 1e-6, 0.7, 0.5, 1.2))
        overlap = 1e-6 * (handcheck.EPSILON_0 * 3.9 * 2e-8 / 2e-9 + 2e-16 / 1e-6)
        # the wire from Y to itself carries no charge; the device is off
        self.assertAlmostEqual(parts["wiring"], 1e-15, delta=1e-21)
        self.assertAlmostEqual(parts["junction"], junction, delta=1e-21)
        self.assertAlmostEqual(parts["overlap"], overlap, delta=1e-21)
        self.assertEqual(parts["channel"], 0.0)

    def test_graded_junction_is_below_its_zero_bias(self):
        self.assertLess(handcheck.graded(1.0, 0.7, 0.3, 1.2), 1.0)
        self.assertGreater(handcheck.graded(1.0, 0.7, 0.3, 1.2), 0.7)

    def test_a_node_without_devices_fails(self):
        with self.assertRaises(handcheck.HandError):
            handcheck.node_capacitance("X0 a b c d sg13_lv_nmos w=1u l=1u ad=1p pd=1u as=1p ps=1u\n",
                                       "Y", {}, PSP, 1.2)

    def test_a_garbled_value_fails(self):
        with self.assertRaises(handcheck.HandError):
            handcheck.node_capacitance("Cw0 Y VSS 1e-15x\n", "Y", {}, PSP, 1.2)


class Energy(unittest.TestCase):
    def tables(self, rise, fall):
        return {"rise_power": [[0, 0, 0], [0, rise, 0], [0, 0, 0]], "fall_power": [[0, 0, 0], [0, fall, 0], [0, 0, 0]]}

    def test_middle_point_within_the_factor(self):
        hand, measured, ok, ratio = handcheck.check_energy(self.tables(0.0040, -0.0007), 0.003, 1.2)
        self.assertAlmostEqual(hand, 0.00432)
        self.assertAlmostEqual(measured, 0.0033)
        self.assertTrue(handcheck.check_energy(self.tables(0.0040, -0.0006), 0.003, 1.2)[2])

    def test_just_past_the_factor_fails(self):
        # 0.0033 against 0.00432 is 0.764, under 1 / 1.3
        self.assertFalse(handcheck.check_energy(self.tables(0.0040, -0.0007), 0.003, 1.2)[2])

    def test_no_internal_power_fails(self):
        with open(os.path.join(CASES, "no_disable.lib")) as f:
            cell = handcheck.cell_text(f.read(), "gentle_c2_1")
        with self.assertRaises(handcheck.HandError):
            handcheck.energy_tables(cell, "A")


class Setup(unittest.TestCase):
    """A latch that takes D when it crosses at least edge before the clock."""

    edge, resolution = 370e-12, 1e-12

    def captures(self, before):
        return before >= self.edge

    def check(self, stated):
        return handcheck.check_setup(stated, self.captures, self.resolution)

    def test_the_searched_figure_passes(self):
        # the search gives a figure up to one step above the edge
        for stated in (self.edge, self.edge - self.resolution, self.edge + 0.5 * self.resolution):
            ok, early, late = self.check(stated)
            self.assertTrue(ok, stated)
        ok, early, late = self.check(self.edge)
        self.assertAlmostEqual(early, 371e-12)
        self.assertAlmostEqual(late, 333e-12)

    def test_just_past_the_tolerance_fails(self):
        # a tenth below the figure still captures once the figure reaches edge / 0.9
        self.assertTrue(self.check(self.edge / 0.9 - 1e-13)[0])
        self.assertFalse(self.check(self.edge / 0.9 + 1e-13)[0])
        # and one step short of the edge does not capture
        self.assertFalse(self.check(self.edge - self.resolution - 1e-13)[0])

    def test_factor_of_two_either_way_fails(self):
        self.assertFalse(self.check(2 * self.edge)[0])
        self.assertFalse(self.check(self.edge / 2)[0])

    def test_the_other_edge_fails(self):
        # D falling is written sooner; its figure given for D rising misses
        self.assertFalse(self.check(152e-12)[0])


class LatchTables(unittest.TestCase):
    def cell(self):
        with open(os.path.join(CASES, "latch.lib")) as f:
            return handcheck.cell_text(f.read(), "case_latch")

    def test_setup_and_delay_tables(self):
        cell = self.cell()
        setup = handcheck.timing_tables(cell, "D", "CLK", "setup_falling", ("rise_constraint", "fall_constraint"))
        self.assertEqual(setup["rise_constraint"], [[0.37, 1.0], [0.97, 1.6]])
        self.assertEqual(setup["fall_constraint"], [[0.15, 0.5], [0.65, 1.1]])
        hold = handcheck.timing_tables(cell, "D", "CLK", "hold_falling", ("rise_constraint",))
        self.assertEqual(hold["rise_constraint"][0][0], -0.095)
        delay = handcheck.timing_tables(cell, "Q", "CLK", "rising_edge", ("cell_rise",))
        self.assertEqual(delay["cell_rise"], [[0.45, 0.46], [0.47, 0.48]])

    def test_a_missing_arc_fails(self):
        with self.assertRaises(handcheck.HandError):
            handcheck.timing_tables(self.cell(), "D", "CLK", "setup_rising", ("rise_constraint",))
        with self.assertRaises(handcheck.HandError):
            handcheck.timing_tables(self.cell(), "NCK", "CLK", "setup_falling", ("rise_constraint",))


if __name__ == "__main__":
    unittest.main()
