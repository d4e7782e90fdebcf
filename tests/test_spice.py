import os
import sys
import tempfile
import time
import unittest
from unittest import mock

sys.dont_write_bytecode = True

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import spice  # noqa: E402

DIVIDER = ["* divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k"]


def control(*commands):
    return spice.deck(["* control only", ".control", *commands, ".endc"])


class Run(unittest.TestCase):
    def setUp(self):
        made = tempfile.TemporaryDirectory()
        self.addCleanup(made.cleanup)
        self.folder = os.path.join(made.name, "run")

    def log(self):
        with open(os.path.join(self.folder, "ngspice.log")) as f:
            return f.read()

    def test_a_clean_deck_returns_its_output(self):
        said = spice.run(self.folder, spice.deck(DIVIDER + [".control", "op", "let half = v(b)", "print half",
                                                            ".endc"]))
        self.assertAlmostEqual(spice.printed(said)["half"], 0.5)
        self.assertEqual(sorted(os.listdir(self.folder)), [".spiceinit", "deck.cir", "ngspice.log"])
        with open(os.path.join(self.folder, ".spiceinit")) as f:
            self.assertEqual(f.readline(), "set num_threads=1\n")

    def test_a_non_zero_exit_fails(self):
        with self.assertRaisesRegex(spice.SpiceError, "exit status 3"):
            spice.run(self.folder, control("quit 3"))

    def test_an_error_printed_with_exit_zero_fails(self):
        with self.assertRaisesRegex(spice.SpiceError, "Error: made up"):
            spice.run(self.folder, control('echo "Error: made up"', "quit 0"))
        self.assertIn("Error: made up", self.log())

    def test_a_run_past_the_limit_fails(self):
        deck = spice.deck(["* long", "v1 a 0 sin(0 1 1g)", "r1 a b 1k", "c1 b 0 1p", ".control", "save b",
                           "tran 1p 10u 0 1p", "quit", ".endc"])
        began = time.time()
        with self.assertRaisesRegex(spice.SpiceError, "ran past the limit of 1 s"):
            spice.run(self.folder, deck, limit=1)
        self.assertLess(time.time() - began, 10)
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "ngspice.log")))

    def test_a_missing_ngspice_fails(self):
        with tempfile.TemporaryDirectory() as empty, mock.patch.dict(os.environ, PATH=empty):
            with self.assertRaisesRegex(spice.SpiceError, "ngspice not found"):
                spice.run(self.folder, control("quit 0"))

    def test_a_missing_osdi_model_fails(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.dict(os.environ, PDK_ROOT=root):
            osdi = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
            os.makedirs(osdi)
            for name in spice.OSDI[:-1]:
                open(os.path.join(osdi, name + ".osdi"), "w").close()
            with self.assertRaisesRegex(spice.SpiceError, "OSDI model missing: .*mosvar.osdi"):
                spice.run(self.folder, control("quit 0"))

    def test_a_measure_out_of_its_interval_is_left_to_the_caller(self):
        said = spice.run(self.folder, spice.deck(DIVIDER + [".tran 1n 10n", ".meas tran over when v(b)=2",
                                                            ".meas tran level find v(b) at=5n"]))
        self.assertEqual(set(spice.printed(said)), {"level"})
        self.assertIn("measure  over", self.log())


if __name__ == "__main__":
    unittest.main()
