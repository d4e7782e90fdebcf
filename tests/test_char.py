import importlib.util
import os
import sys
import tempfile
import tomllib
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import constraint, latch, liberty, logic, spice  # noqa: E402

PS = 1e-12


def load(name):
    with open(os.path.join(ROOT, "char", name), "rb") as f:
        return tomllib.load(f)


class Crossing(unittest.TestCase):
    time = np.linspace(0.0, 1.0, 11)

    def test_rising_and_falling(self):
        self.assertAlmostEqual(spice.crossing(self.time, self.time, 0.55, True), 0.55)
        self.assertAlmostEqual(spice.crossing(self.time, 1 - self.time, 0.55, False), 0.45)

    def test_wrong_sense_finds_nothing(self):
        self.assertIsNone(spice.crossing(self.time, self.time, 0.5, False))
        self.assertIsNone(spice.crossing(self.time, 1 - self.time, 0.5, True))

    def test_only_after_the_given_time(self):
        pulse = np.array([0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0], dtype=float)
        self.assertAlmostEqual(spice.crossing(self.time, pulse, 0.5, True), 0.05)
        self.assertAlmostEqual(spice.crossing(self.time, pulse, 0.5, True, after=0.2), 0.35)


class Charge(unittest.TestCase):
    def test_delivered_less_the_standing_current(self):
        time = np.array([0.0, 1e-9, 1e-9, 2e-9])
        # a source delivers 1 mA for 1 ns over a standing 1 uA
        amperes = np.array([-1e-3 - 1e-6, -1e-3 - 1e-6, -1e-6, -1e-6])
        self.assertAlmostEqual(spice.charge(time, amperes) / 1e-12, 1.0, places=6)


class StartUp(unittest.TestCase):
    def test_one_thread_and_the_kit_models_by_absolute_path(self):
        lines = spice.spiceinit().splitlines()
        self.assertEqual(lines[0], "set num_threads=1")
        models = [line.split()[1] for line in lines[1:]]
        self.assertEqual([os.path.basename(m) for m in models], [m + ".osdi" for m in spice.OSDI])
        self.assertTrue(all(os.path.isabs(m) for m in models))

    def test_a_missing_kit_fails(self):
        saved = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = "/opt/pdk/nokit"
        try:
            with self.assertRaises(spice.SpiceError):
                spice.spiceinit()
        finally:
            os.environ["PDK_ROOT"] = saved


class Corners(unittest.TestCase):
    def test_the_locked_corners(self):
        found = {c.name: c for c in spice.corners(os.path.join(ROOT, "signoff", "gentle.limits.toml"))}
        self.assertEqual((found["tt"].vdd, found["tt"].temp, found["tt"].res), (1.2, 25.0, "typ"))
        self.assertEqual((found["ss"].vdd, found["ss"].temp, found["ss"].cap), (1.08, 125.0, "wcs"))

    def test_a_corner_without_supply_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as f:
            f.write('[[corner]]\nname = "tt"\ntemp = 25\n')
        with self.assertRaises(KeyError):
            spice.corners(f.name)


class Expressions(unittest.TestCase):
    def test_functions_of_the_cells(self):
        self.assertEqual([logic.Expression("!A")({"A": a}) for a in (0, 1)], [1, 0])
        self.assertEqual([logic.Expression("A ^ B")({"A": a, "B": b}) for a, b in ((0, 0), (0, 1), (1, 0), (1, 1))],
                         [0, 1, 1, 0])

    def test_xor_binds_before_and(self):
        self.assertEqual(logic.Expression("A & B ^ C")({"A": 1, "B": 1, "C": 1}), 0)
        self.assertEqual(logic.Expression("(A & B) ^ C")({"A": 1, "B": 0, "C": 1}), 1)

    def test_garbled_expressions_fail(self):
        for text in ("A $ B", "(A & B", "A B )"):
            with self.assertRaises((ValueError, IndexError, KeyError)):
                logic.Expression(text)({"A": 1, "B": 1})


class Search(unittest.TestCase):
    def edge(self, at):
        runs = []

        def passes(value):
            runs.append(value)
            return value >= at
        return passes, runs

    def test_finds_the_edge_to_one_picosecond(self):
        for at in (361.7 * PS, -95.2 * PS, 1609.0 * PS):
            passes, runs = self.edge(at)
            found = constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 24)
            self.assertGreaterEqual(found, at)
            self.assertLessEqual(found - at, 1 * PS * (1 + 1e-9))

    def test_a_fixed_number_of_halvings(self):
        passes, runs = self.edge(30.3 * PS)
        known = {}
        constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 24, known)
        # both ends of the first bracket, then seven halvings
        self.assertEqual(len(runs), 9)
        self.assertEqual(len(known), 9)

    def test_a_moved_bracket_reuses_its_end(self):
        passes, runs = self.edge(200.5 * PS)
        constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 24)
        self.assertEqual(len(runs), len(set(runs)))

    def test_never_passing_fails_with_a_message(self):
        with self.assertRaisesRegex(constraint.SearchError, "never passes"):
            constraint.search(lambda value: False, 0.0, 128 * PS, 7, 1 * PS, 4)

    def test_one_halving_short_fails(self):
        passes, runs = self.edge(10 * PS)
        self.assertAlmostEqual(constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 4), 10 * PS)
        with self.assertRaisesRegex(constraint.SearchError, "wider than"):
            constraint.search(passes, 0.0, 129 * PS, 7, 1 * PS, 4)
        with self.assertRaisesRegex(constraint.SearchError, "wider than"):
            constraint.search(passes, 0.0, 128 * PS, 6, 1 * PS, 4)

    def test_an_edge_just_past_the_last_move_fails(self):
        # the bracket starts at -64 to 64 ps, and two moves reach 320 ps
        passes, runs = self.edge(320 * PS)
        self.assertAlmostEqual(constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 2), 320 * PS)
        passes, runs = self.edge(321 * PS)
        with self.assertRaisesRegex(constraint.SearchError, "no edge within 2 moves"):
            constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 2)

    def test_moves_down_as_well(self):
        passes, runs = self.edge(-300 * PS)
        found = constraint.search(passes, 0.0, 128 * PS, 7, 1 * PS, 24)
        self.assertTrue(-300 * PS <= found <= -299 * PS)


class Capture(unittest.TestCase):
    vdd = 1.2
    # Q rises to its new value while the latch is open; the clock closes at sample 4
    rising = np.array([0.0, 0.1, 0.6, 1.15, 1.19, 1.2, 1.2, 1.2, 1.2])

    def test_staying_at_the_new_value_passes(self):
        self.assertTrue(constraint.captured(self.rising, 1, self.vdd))

    def test_leaving_the_new_value_after_the_clock_closes_fails(self):
        pulled = self.rising.copy()
        pulled[5:] = [1.0, 0.6, 0.1, 0.0]
        self.assertFalse(constraint.captured(pulled, 1, self.vdd))
        # the same, but coming back: it still left its value
        pulled[5:] = [1.0, 1.05, 1.19, 1.2]
        self.assertFalse(constraint.captured(pulled, 1, self.vdd))

    def test_never_reaching_fails(self):
        self.assertFalse(constraint.captured(np.array([0.0, 0.3, 0.9, 1.07, 1.0]), 1, self.vdd))

    def test_falling_output(self):
        self.assertTrue(constraint.captured(self.vdd - self.rising, 0, self.vdd))
        self.assertFalse(constraint.captured(self.rising, 0, self.vdd))

    def test_hold_keeps_the_old_value(self):
        self.assertTrue(constraint.kept(np.array([0.0, 0.05, 0.11, 0.02]), 0, self.vdd))
        self.assertFalse(constraint.kept(np.array([0.0, 0.05, 0.13, 0.02]), 0, self.vdd))
        self.assertFalse(constraint.kept(np.array([1.2, 1.2, 1.0, 1.2]), 1, self.vdd))


class Worst(unittest.TestCase):
    def test_greatest_in_either_order(self):
        self.assertEqual(constraint.worst([370 * PS, 369 * PS]), 370 * PS)
        self.assertEqual(constraint.worst([369 * PS, 370 * PS]), 370 * PS)
        self.assertEqual(constraint.worst([-95 * PS, -120 * PS]), -95 * PS)
        self.assertEqual(constraint.worst([-120 * PS, -95 * PS]), -95 * PS)

    def test_a_missing_figure_fails(self):
        for values in ([], [370 * PS, None], [float("nan"), 1 * PS]):
            with self.assertRaises(constraint.SearchError):
                constraint.worst(values)


class Latch(unittest.TestCase):
    ports = ["D", "CLK", "NCK", "Q", "VDD", "VSS"]

    def bench(self, grid=None, described=None, corner="tt"):
        grid = grid or load("grid.toml")
        described = described or load("cells.toml")["gentle_dice_1"]
        cell = logic.Cell("gentle_dice_1", described, self.ports, 29.0)
        found = {c.name: c for c in spice.corners(os.path.join(ROOT, "signoff", "gentle.limits.toml"))}
        return latch.Latch(cell, found[corner], grid, "dice.spice", tempfile.mkdtemp())

    def test_inputs_of_the_latch(self):
        bench = self.bench()
        self.assertEqual(bench.cell.inputs, ["D", "CLK", "NCK"])
        self.assertEqual((bench.enable, bench.data, bench.complements), ("CLK", "D", {"NCK": "CLK"}))

    def test_least_and_greatest_load_in_either_order(self):
        for loads in ([0.0005, 0.01, 0.06], [0.06, 0.01, 0.0005]):
            grid = load("grid.toml")
            grid["latch"]["loads"] = loads
            bench = self.bench(grid)
            self.assertEqual(bench.constraint_loads("setup"), [0.0005e-12, 0.06e-12])
            self.assertEqual(bench.constraint_loads("hold"), [0.0005e-12])

    def test_the_driver_of_the_write_bench(self):
        path = os.path.join(ROOT, "benches", "dice_write", "run.py")
        spec = importlib.util.spec_from_file_location("dice_write", path)
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        for corner in bench.CORNERS:
            self.assertAlmostEqual(self.bench(corner=corner.name).driver, corner.drive)

    def test_the_complement_is_driven_opposite(self):
        bench = self.bench()
        lines = bench.sources((0, [(100 * PS, 0.01e-9)]), (1, [(300 * PS, 0.01e-9)]))
        clock = [line for line in lines if line.startswith("alter @vclk")][0]
        inverse = [line for line in lines if line.startswith("alter @vnck")][0]
        levels = [float(word) for word in clock.split("[")[1].split("]")[0].split()[1::2]]
        opposite = [float(word) for word in inverse.split("[")[1].split("]")[0].split()[1::2]]
        self.assertEqual([round(bench.vdd - level, 9) for level in levels], opposite)

    def test_edges_cross_the_input_threshold_when_stated(self):
        bench = self.bench()
        for level in (0, 1):
            wave = bench.wave(level, [(200 * PS, 0.06e-9)])
            numbers = [float(word) for word in wave.strip("[] ").split()]
            time, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
            self.assertAlmostEqual(spice.crossing(time, volts, bench.vdd / 2, level == 0), 200 * PS, delta=1e-16)

    def test_overlapping_edges_fail(self):
        with self.assertRaises(ValueError):
            self.bench().wave(0, [(100 * PS, 0.3e-9), (150 * PS, 0.3e-9)])

    def test_driver_only_where_stated(self):
        bench = self.bench()
        self.assertIn("rdriver_d source_d d 1550", bench.deck("setup", driven=True))
        self.assertFalse(any(line.startswith("rdriver") for line in bench.deck("hold", driven=False)))

    def test_every_input_and_held_state(self):
        bench = self.bench()
        self.assertEqual([bench.when(state) for state in bench.states()],
                         ["!D&!CLK&!Q", "!D&!CLK&Q", "!D&CLK&!Q", "D&!CLK&!Q", "D&!CLK&Q", "D&CLK&Q"])

    def test_a_complement_of_the_data_fails(self):
        described = load("cells.toml")["gentle_dice_1"]
        described["latch"]["complement"] = {"NCK": "D"}
        with self.assertRaises(ValueError):
            self.bench(described=described)

    def test_a_corner_without_a_driver_fails(self):
        described = load("cells.toml")["gentle_dice_1"]
        del described["latch"]["driver"]["ss"]
        with self.assertRaises(KeyError):
            self.bench(described=described, corner="ss")

    def test_a_garbled_or_missing_run_fails(self):
        folder = tempfile.mkdtemp()
        with open(os.path.join(folder, "run0.txt"), "w") as f:
            f.write("0 0 1\n1e-12 0.1\n")
        with self.assertRaises((spice.SpiceError, ValueError)):
            spice.waves(os.path.join(folder, "run0.txt"), ["v(q)"])
        with self.assertRaises(OSError):
            spice.waves(os.path.join(folder, "run1.txt"), ["v(q)"])


class LatchLiberty(unittest.TestCase):
    def test_latch_group(self):
        grid, described = load("grid.toml"), load("cells.toml")["gentle_dice_1"]
        cell = logic.Cell("gentle_dice_1", described, Latch.ports, 29.0)
        shape = (len(grid["latch"]["slews"]), len(grid["latch"]["loads"]))
        arcs = {(pin, edge): {key: np.full(shape, 1e-10) for key in ("delay", "slew", "energy")}
                for pin in ("D", "CLK") for edge in (0, 1)}
        constraints = {(kind, edge): {"table": np.full((2, 2), 3e-10)} for kind in ("setup", "hold") for edge in (0, 1)}
        capacitance = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in cell.inputs}
        text = "\n".join(liberty.latch_group(cell, grid, arcs, constraints, {(0, 1, 0): 3e-10}, capacitance,
                                             lambda state: "!D&CLK&!Q"))
        for wanted in ("timing_type : setup_falling;", "timing_type : hold_falling;", "rise_constraint (constraint_2x2)",
                       "timing_type : rising_edge;", 'function : "IQ";', 'enable : "CLK";', 'data_in : "D";',
                       "clock : true;", "pin (NCK)"):
            self.assertIn(wanted, text)
        self.assertEqual(text.count("{"), text.count("}"))


if __name__ == "__main__":
    unittest.main()
