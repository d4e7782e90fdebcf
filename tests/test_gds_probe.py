import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True

import klayout.db as db  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "gds_probe.py")
FIXTURE = os.path.join(HERE, "cases", "layout", "vias.mag")


def probe(*args):
    r = subprocess.run([sys.executable, SCRIPT] + [str(a) for a in args],
                       capture_output=True, text=True)
    return r.returncode, r.stdout.splitlines(), r.stderr


def write_gds(path, shapes, cell="top", child_shapes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for (layer, datatype), box in child_shapes:
            child.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(2000, 0))))
    layout.write(path)
    return path


def write_text(path, text):
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    return path


# the fixture with one more via1 painted 0.195 um square, too small for a cut
def with_small_via(text):
    return text.replace("<< via1 >>\n", "<< via1 >>\nrect 200 0 239 39\n", 1)


def magic_gds(folder, name, text):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: Magic cannot be run"
    rc = os.path.join(root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    assert os.path.isfile(rc), "no magicrc at %s" % rc
    assert shutil.which("magic"), "magic is not on PATH"
    write_text(os.path.join(folder, name + ".mag"), text)
    write_text(os.path.join(folder, "write.tcl"),
               "load %s -silent\ngds write %s.gds\nquit -noprompt\n" % (name, name))
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "write.tcl"],
                       cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    gds = os.path.join(folder, name + ".gds")
    assert r.returncode == 0 and os.path.isfile(gds), r.stdout + r.stderr
    return gds


class Shapes(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_merged_polygons_flattened(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"),
                        [((8, 0), (0, 100, 1000, 260)), ((8, 0), (400, 0, 560, 500)),
                         ((8, 0), (0, 1000, 205, 1400)), ((10, 0), (0, 0, 50, 50))],
                        child_shapes=[((8, 0), (0, 0, 100, 100))])
        status, lines, _ = probe(gds, "top", "8/0")
        self.assertEqual(status, 0)
        self.assertEqual(lines, ["0.000 0.000 1.000 0.500",
                                 "0.000 1.000 0.205 1.400",
                                 "2.000 0.000 2.100 0.100"])

    def test_strips(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"),
                        [((8, 0), (0, 100, 1000, 260)), ((8, 0), (400, 0, 560, 500)),
                         ((8, 0), (400, 500, 560, 700))])
        status, lines, _ = probe(gds, "top", "8/0", "--strips")
        self.assertEqual(status, 0)
        self.assertEqual(lines, ["0.000 0.100 1.000 0.260",
                                 "0.400 0.000 0.560 0.100",
                                 "0.400 0.260 0.560 0.700"])

    def test_strips_around_a_hole(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"),
                        [((8, 0), (0, 0, 1000, 300)), ((8, 0), (0, 700, 1000, 1000)),
                         ((8, 0), (0, 300, 300, 700)), ((8, 0), (700, 300, 1000, 700))])
        status, lines, _ = probe(gds, "top", "8/0", "--strips")
        self.assertEqual(status, 0)
        self.assertEqual(lines, ["0.000 0.000 1.000 0.300",
                                 "0.000 0.300 0.300 0.700",
                                 "0.000 0.700 1.000 1.000",
                                 "0.700 0.300 1.000 0.700"])

    def test_empty_layer(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"), [((8, 0), (0, 0, 10, 10))])
        self.assertEqual(probe(gds, "top", "19/0")[:2], (0, []))

    def test_missing_file(self):
        status, lines, err = probe(os.path.join(self.folder, "none.gds"), "top", "8/0")
        self.assertEqual(status, 2)
        self.assertIn("gds_probe: no GDS file", err)

    def test_garbled_file(self):
        path = write_text(os.path.join(self.folder, "a.gds"), "not a layout\n")
        status, lines, err = probe(path, "top", "8/0")
        self.assertEqual(status, 2)
        self.assertIn("gds_probe: cannot read", err)

    def test_missing_cell(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"), [((8, 0), (0, 0, 10, 10))])
        status, lines, err = probe(gds, "other", "8/0")
        self.assertEqual(status, 2)
        self.assertIn("gds_probe: no cell other in", err)
        self.assertIn("(cells: top)", err)

    def test_garbled_layer(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"), [((8, 0), (0, 0, 10, 10))])
        for layer in ("8", "8/x", "Metal1", "8/0/1", "8 /0"):
            status, lines, err = probe(gds, "top", layer)
            self.assertEqual((status, lines), (2, []), layer)
            self.assertIn("must be LAYER/DATATYPE", err, layer)

    def test_no_layer(self):
        gds = write_gds(os.path.join(self.folder, "a.gds"), [((8, 0), (0, 0, 10, 10))])
        self.assertEqual(probe(gds, "top")[0], 2)


class Count(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        with open(FIXTURE, encoding="utf-8") as f:
            cls.text = f.read()
        cls.gds = magic_gds(cls.folder, "vias", cls.text)
        small = os.path.join(cls.folder, "small")
        os.mkdir(small)
        cls.small_gds = magic_gds(small, "vias", with_small_via(cls.text))
        cls.mag = FIXTURE
        cls.small_mag = os.path.join(small, "vias.mag")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    # magscale 1 2 on a 0.01 um lambda: one .mag unit is 0.005 um
    def test_mag_units_match_magic_gds(self):
        status, lines, _ = probe(self.gds, "vias", "10/0")
        self.assertEqual(status, 0)
        self.assertEqual(lines[-1], "1.500 0.000 1.700 1.000")
        status, lines, _ = probe(self.gds, "vias", "19/0")
        self.assertEqual(lines, ["0.005 0.005 0.195 0.195", "0.505 0.505 0.695 0.695"])

    def test_one_cut_per_via(self):
        status, lines, err = probe("--count", self.mag, self.gds, "vias")
        self.assertEqual(status, 0, err)
        self.assertEqual(lines, ["via1 0.000 0.000 0.200 0.200 cuts 1",
                                 "via1 0.500 0.500 0.700 0.700 cuts 1",
                                 "painted 2 cuts 2"])

    def test_deleted_cut(self):
        layout = db.Layout()
        layout.read(self.gds)
        cell = layout.cell("vias")
        shapes = cell.shapes(layout.find_layer(19, 0))
        first = sorted(shapes.each(), key=lambda s: s.bbox().left)[0]
        shapes.erase(first)
        gds = os.path.join(self.folder, "deleted.gds")
        layout.write(gds)
        status, lines, err = probe("--count", self.mag, gds, "vias")
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], "via1 0.000 0.000 0.200 0.200 cuts 0")
        self.assertEqual(lines[-1], "painted 2 cuts 1")
        self.assertIn("1 of 2 painted via1 have no cut", err)

    def test_magic_drops_small_cut(self):
        status, lines, err = probe("--count", self.small_mag, self.small_gds, "vias")
        self.assertEqual(status, 1)
        self.assertIn("via1 1.000 0.000 1.195 0.195 cuts 0", lines)
        self.assertEqual(lines[-1], "painted 3 cuts 2")

    def test_cut_outside_paint(self):
        layout = db.Layout()
        layout.read(self.gds)
        cell = layout.cell("vias")
        shapes = cell.shapes(layout.find_layer(19, 0))
        first = sorted(shapes.each(), key=lambda s: s.bbox().left)[0]
        shapes.transform(first, db.Trans(db.Vector(3000, 0)))
        gds = os.path.join(self.folder, "moved.gds")
        layout.write(gds)
        status, lines, err = probe("--count", self.mag, gds, "vias")
        self.assertEqual(status, 1)
        self.assertIn("cut 3.005 0.005 3.195 0.195 outside", lines)
        self.assertEqual(lines[-1], "painted 2 cuts 2")

    def test_mag_errors(self):
        missing = os.path.join(self.folder, "none.mag")
        status, _, err = probe("--count", missing, self.gds, "vias")
        self.assertEqual(status, 2)
        self.assertIn("no .mag file", err)
        plain = write_text(os.path.join(self.folder, "plain.mag"), "rect 0 0 1 1\n")
        status, _, err = probe("--count", plain, self.gds, "vias")
        self.assertEqual(status, 2)
        self.assertIn("not a Magic .mag file", err)
        nested = write_text(os.path.join(self.folder, "nested.mag"),
                            self.text.replace("<< end >>", "use other other_0\n<< end >>"))
        status, _, err = probe("--count", nested, self.gds, "vias")
        self.assertEqual(status, 2)
        self.assertIn("subcells are not counted", err)
        scaled = write_text(os.path.join(self.folder, "scaled.mag"),
                            self.text.replace("magscale 1 2", "magscale one 2"))
        status, _, err = probe("--count", scaled, self.gds, "vias")
        self.assertEqual(status, 2)
        self.assertIn("bad magscale line", err)


if __name__ == "__main__":
    unittest.main()
