import os
import subprocess
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True

import klayout.db as db  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "hardening", "spacing.py")

ACTIV, POLY, CONT, METAL1, LABEL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25)


def write_gds(path, gap, labels=("A", "B"), gate=False):
    """Two diffusions gap nm apart, each with a contact, a Metal1 pad and a
    label. With gate, the first diffusion runs on under a gate, and the far
    side of that gate is the nearer one to the second diffusion."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(db.Box(*corners))

    first_end = 1000 if gate else 400
    box(ACTIV, 0, 0, first_end, 500)
    box(ACTIV, first_end + gap, 0, first_end + gap + 400, 500)
    if gate:
        box(POLY, 400, -200, 530, 700)
    for x, name in ((100, labels[0]), (first_end + gap + 100, labels[1])):
        box(CONT, x, 160, x + 160, 320)
        box(METAL1, x - 50, 110, x + 210, 370)
        if name:
            top.shapes(layout.layer(*LABEL)).insert(db.Text(name, db.Trans(db.Point(x + 80, 240))))
    layout.write(path)


def spacing(*args):
    done = subprocess.run([sys.executable, SCRIPT] + list(args), capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


class Spacing(unittest.TestCase):
    def test_a_known_gap(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pair.gds")
            write_gds(path, 730)
            code, out, err = spacing(path, "--pair", "A,B")
            self.assertEqual(code, 0, err)
            self.assertEqual(out.split(), ["A", "B", "0.730"])

    def test_the_gate_is_cut_out(self):
        # the far side of the gate is not A's drain, so the gap is measured
        # from the gate's near edge
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pair.gds")
            write_gds(path, 300, gate=True)
            code, out, err = spacing(path, "--pair", "A,B")
            self.assertEqual(code, 0, err)
            self.assertEqual(out.split(), ["A", "B", "%.3f" % (1.000 + 0.300 - 0.400)])

    def test_a_missing_label_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pair.gds")
            write_gds(path, 730, labels=("A", None))
            code, out, err = spacing(path, "--pair", "A,B")
            self.assertNotEqual(code, 0)
            self.assertIn("no label B", err)


if __name__ == "__main__":
    unittest.main()
