import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.dont_write_bytecode = True

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from label_nets import LabelError, label_nets  # noqa: E402


def write(path, metals, texts):
    """metals: (layer, datatype, x0, y0, x1, y1) in nm; texts: (text, layer, datatype, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for number, datatype, x0, y0, x1, y1 in metals:
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(x0, y0, x1, y1))
    for text, number, datatype, x, y in texts:
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(path)
    return path


class LabelNetsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "cell.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_two_nets_with_their_own_texts(self):
        write(self.path, [(8, 0, 0, 0, 1000, 200), (8, 0, 0, 1000, 1000, 1200)],
              [("x1_N1", 8, 25, 500, 100), ("x2_N1", 8, 25, 500, 1100)])
        self.assertEqual(label_nets(self.path), ["x1_N1", "x2_N1"])

    def test_one_text_on_two_nets_fails(self):
        write(self.path, [(8, 0, 0, 0, 1000, 200), (8, 0, 0, 1000, 1000, 1200)],
              [("N1", 8, 25, 500, 100), ("N1", 8, 25, 500, 1100)])
        with self.assertRaisesRegex(LabelError, "label N1 is on 2 nets"):
            label_nets(self.path)

    def test_two_texts_on_one_net_fail_whichever_comes_first(self):
        metals = [(10, 0, 0, 0, 1000, 200), (29, 0, 400, 0, 600, 200), (30, 0, 0, 0, 1000, 200)]
        for texts in ([("A", 10, 25, 100, 100), ("B", 30, 25, 900, 100)],
                      [("B", 30, 25, 900, 100), ("A", 10, 25, 100, 100)]):
            write(self.path, metals, texts)
            with self.assertRaisesRegex(LabelError, "one net carries the labels A and B"):
                label_nets(self.path)

    def test_text_off_metal_fails(self):
        write(self.path, [(8, 0, 0, 0, 1000, 200)], [("A", 8, 25, 500, 100), ("B", 8, 25, 500, 900)])
        with self.assertRaisesRegex(LabelError, "label B is on no metal1"):
            label_nets(self.path)

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaisesRegex(LabelError, "cannot read"):
            label_nets(os.path.join(self.folder.name, "none.gds"))
        with open(self.path, "w") as handle:
            handle.write("not a GDS\n")
        with self.assertRaisesRegex(LabelError, "cannot read"):
            label_nets(self.path)


if __name__ == "__main__":
    unittest.main()
