import os
import sys
import tempfile
import unittest
from dataclasses import replace
from unittest import mock

sys.dont_write_bytecode = True

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from hardening import HardeningError, bench, config, hand, inject, pulse, search  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "hardening")
PULSES = os.path.join(ROOT, "hardening", "pulses.toml")
DICE = os.path.join(ROOT, "hardening", "lists", "dice.toml")
FC = 1e-15


def case(name):
    return os.path.join(CASES, name)


def toy_netlist():
    with open(case("toy.spice")) as f:
        return f.read()


class Pulse(unittest.TestCase):
    pulses = config.load_pulses(PULSES)

    def test_written_area_matches_the_charge(self):
        for shape in self.pulses.shapes:
            points = pulse.written(shape, 45 * FC, self.pulses.tolerance)
            self.assertLess(abs(pulse.area(points) / (45 * FC) - 1), 0.01)
            self.assertEqual(points[0], (0.0, 0.0))
            self.assertEqual(points[-1][1], 0.0)

    def test_too_few_corners_fail(self):
        shape = replace(self.pulses.shapes[0], corners=8)
        with self.assertRaisesRegex(HardeningError, "8 corners"):
            pulse.written(shape, 45 * FC, self.pulses.tolerance)

    def test_the_limit_is_two_percent_either_way(self):
        stated = 45 * FC
        for factor in (1.019, 0.981):
            pulse.check_charge(stated, stated * factor, 0.02, "case")
        for factor in (1.021, 0.979):
            with self.assertRaisesRegex(HardeningError, "limit 2%"):
                pulse.check_charge(stated, stated * factor, 0.02, "case")


class Delivered(unittest.TestCase):
    """The toy cell needs no model of the kit, so the run checks only the
    source and the simulator's time points."""
    pulses = config.load_pulses(PULSES)
    lists = config.load_lists(case("toy.toml"))

    def run_toy(self, shape, state, folder):
        hit = inject.even(("N1",), state, shape, 45 * FC)
        return inject.simulate(folder, toy_netlist(), ".param vdd=1.2", self.lists, hit, self.pulses, init=True)

    def test_each_shape_delivers_within_two_percent_at_the_bench_step(self):
        self.assertEqual(self.pulses.timing.step, 10e-12)
        with tempfile.TemporaryDirectory() as folder:
            for shape in self.pulses.shapes:
                for state in (1, 0):
                    outcome = self.run_toy(shape, state, os.path.join(folder, "%s%d" % (shape.name, state)))
                    self.assertLess(outcome.worst_error, 0.02)
                    self.assertAlmostEqual(outcome.delivered["N1"] / FC, 45, delta=0.9)

    def test_the_hit_drives_the_node_away_from_its_level(self):
        with tempfile.TemporaryDirectory() as folder:
            shape = self.pulses.shapes[0]
            inject.simulate(folder, toy_netlist(), ".param vdd=1.2", self.lists,
                            inject.even(("N1",), 1, shape, 45 * FC), self.pulses, init=True)
            with open(os.path.join(folder, "hit.cir")) as f:
                text = f.read()
            self.assertIn("vhit_n1 N1 hit_n1 0", text)
            self.assertIn("ihit_n1 hit_n1 0 pwl(", text)
            inject.simulate(folder, toy_netlist(), ".param vdd=1.2", self.lists,
                            inject.even(("N1",), 0, shape, 45 * FC), self.pulses, init=True)
            with open(os.path.join(folder, "hit.cir")) as f:
                text = f.read()
            self.assertIn("vhit_n1 hit_n1 N1 0", text)
            self.assertIn("ihit_n1 0 hit_n1 pwl(", text)

    def fake(self, delivered):
        output = "q_before = 1.2\nq_end = 1.2\nlevel_n1 = 1.2\ncharge_n1 = %.6e\n" % delivered
        return mock.patch.object(inject.spice, "run", return_value=output)

    def test_a_run_just_past_two_percent_fails(self):
        shape = self.pulses.shapes[0]
        hit = inject.even(("N1",), 1, shape, 45 * FC)
        with tempfile.TemporaryDirectory() as folder:
            with self.fake(45 * FC * 1.019):
                inject.simulate(folder, toy_netlist(), "", self.lists, hit, self.pulses)
            with self.fake(45 * FC * 1.021), self.assertRaisesRegex(HardeningError, "delivered into N1"):
                inject.simulate(folder, toy_netlist(), "", self.lists, hit, self.pulses)


class Judged(unittest.TestCase):
    lists = config.load_lists(case("toy.toml"))

    def outcome(self, before, end, level):
        return inject.Outcome(before, end, {"N1": level}, {"N1": 45 * FC}, 0.0)

    def test_q_is_judged_at_the_end_against_the_stored_value(self):
        self.assertIsNone(inject.judged(self.outcome(1.2, 1.19, 1.2), self.lists, 1, 1.2))
        self.assertIn("end of the window", inject.judged(self.outcome(1.2, 0.6, 1.2), self.lists, 1, 1.2))
        self.assertIn("before the hit", inject.judged(self.outcome(0.0, 0.0, 0.0), self.lists, 1, 1.2))

    def test_a_node_on_the_wrong_side_stops_the_run(self):
        with self.assertRaisesRegex(HardeningError, "N1 sat at"):
            inject.judged(self.outcome(1.2, 1.2, 0.1), self.lists, 1, 1.2)


class Bisection(unittest.TestCase):
    ceiling, steps = 45 * FC, 8

    def test_a_known_threshold_is_found_within_one_step(self):
        for threshold in (0.3, 7.3, 8.44, 30.0, 44.9):
            calls = []

            def flips(charge):
                calls.append(charge)
                return charge >= threshold * FC

            result = search.critical_charge(flips, self.ceiling, self.steps)
            self.assertTrue(result.upset)
            self.assertGreaterEqual(result.charge, threshold * FC)
            self.assertLess(result.charge - threshold * FC, result.step)
            self.assertEqual(len(calls), self.steps + 1)
            self.assertEqual(result.runs, self.steps + 1)

    def test_an_oracle_that_never_flips_is_not_upset(self):
        result = search.critical_charge(lambda charge: False, self.ceiling, self.steps)
        self.assertFalse(result.upset)
        self.assertEqual(result.runs, 1)
        self.assertEqual(result.words(), "not upset up to 45 fC")

    def test_an_oracle_that_flips_at_the_least_charge_says_so(self):
        result = search.critical_charge(lambda charge: True, self.ceiling, self.steps)
        self.assertTrue(result.floor)
        self.assertAlmostEqual(result.charge, self.ceiling / 2 ** self.steps)
        self.assertIn("the first step", result.words())

    def test_the_least_over_nodes_in_either_order(self):
        def made(value):
            return search.Critical(value * FC, 0.1 * FC, 45 * FC, 9)

        unset = search.Critical(None, 0.1 * FC, 45 * FC, 1)
        for order in ((("N1", made(8.4)), ("N3", made(5.3))), (("N3", made(5.3)), ("N1", made(8.4)))):
            key, result = search.least(dict(order + (("N2", unset),)))
            self.assertEqual(key, "N3")
            self.assertAlmostEqual(result.charge / FC, 5.3)
        self.assertIsNone(search.least({"N1": unset}))


class Figures(unittest.TestCase):
    lists = config.load_lists(DICE)
    pulses = config.load_pulses(PULSES)

    def results(self, lost):
        return {(item.name, shape.name, state): lost(item, shape, state)
                for item, shape, state in bench.runs(self.lists, self.pulses)}

    def test_an_intact_latch(self):
        found = bench.figures(self.results(lambda item, shape, state: item.expect == "flip"),
                              self.lists, self.pulses)
        self.assertEqual(found, {"single_q_errors": 0, "n1n3_states_lost": 2, "n2n4_states_lost": 2})

    def test_one_single_error_and_one_state_kept_under_one_shape(self):
        def lost(item, shape, state):
            if item.name == "n3":
                return shape.name == "slow" and state == 0
            if item.name == "n1_n3":
                return not (shape.name == "paper" and state == 0)
            return item.expect == "flip"

        found = bench.figures(self.results(lost), self.lists, self.pulses)
        self.assertEqual(found["single_q_errors"], 1)
        self.assertEqual(found["n1n3_states_lost"], 1)


class Files(unittest.TestCase):
    def test_a_node_the_netlist_lacks_is_named(self):
        lists = config.load_lists(case("missing_node.toml"))
        with self.assertRaisesRegex(HardeningError, r"no node N5$"):
            inject.check_nodes(toy_netlist(), lists)

    def test_the_dice_lists_name_nodes_of_the_schematic(self):
        with open(os.path.join(ROOT, "tests", "cases", "place", "dice.spice")) as f:
            inject.check_nodes(f.read(), replace(config.load_lists(DICE), cell="dice"))

    def test_garbled_list_files_fail(self):
        for name, words in (("garbled_list.toml", "not TOML"), ("bad_expect.toml", "expect"),
                            ("unstored_node.toml", "node N2 .* has no stored level")):
            with self.assertRaisesRegex(HardeningError, words):
                config.load_lists(case(name))

    def test_garbled_pulse_files_fail(self):
        for name, words in (("garbled_pulses.toml", "not TOML"), ("negative_fall.toml", "fall_ps"),
                            ("unknown_key.toml", "unknown key width_ps"), ("no_reason.toml", "neither its source")):
            with self.assertRaisesRegex(HardeningError, words):
                config.load_pulses(case(name))

    def test_the_project_files_load(self):
        pulses = config.load_pulses(PULSES)
        self.assertEqual([(s.rise, s.fall) for s in pulses.shapes][0], (0.1e-12, 3.0e-12))
        self.assertTrue(all(item.cite for item in config.load_lists(DICE).lists))


class Hand(unittest.TestCase):
    def test_a_factor_of_two_fails(self):
        _, ok, _ = hand.check(8.4 * FC, 8.15 * FC / 1.2, 1.2)
        self.assertTrue(ok)
        for factor in (2.0, 0.5):
            _, ok, _ = hand.check(8.4 * FC * factor, 8.15 * FC / 1.2, 1.2)
            self.assertFalse(ok)

    def test_the_gate_counts_beyond_the_threshold(self):
        text = ("* one gate\n.subckt g A Y VDD VSS\n"
                "X0 Y A VSS VSS sg13_lv_nmos ad=0p pd=0u as=0p ps=0u w=1u l=1u pre_layout=0\n.ends g\n")
        psp = hand.kit_parameters()
        p = psp["sg13_lv_nmos"]
        oxide = hand.EPSILON_0 * p["epsroxo"]
        channel = oxide / p["toxo"] * 1e-6 * (1e-6 - 2 * p["lov"])
        edge = 1e-6 * (oxide * p["lov"] / p["toxovo"] + p["cfrw"] / hand.FRINGE_WIDTH)
        total, parts = hand.storage_capacitance(text, "A", psp, 1.2)
        self.assertAlmostEqual(total / (channel * (1.2 - hand.THRESHOLD) / 1.2 + 2 * edge), 1.0)
        self.assertEqual(parts["junction"], 0.0)
        with self.assertRaises(ValueError):
            hand.storage_capacitance(text, "Z", psp, 1.2)


if __name__ == "__main__":
    unittest.main()
