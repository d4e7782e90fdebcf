import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True  # no __pycache__ in tech/

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(REPO, "tech"))

import klayout.db as db  # noqa: E402

import kit_edges  # noqa: E402

TEMPLATE = os.path.join(REPO, "tech", "slice.tcl")
SCRIPT = os.path.join(REPO, "tech", "kit_edges.py")


# fail rather than skip without the kit
def kit_gds():
    gds = kit_edges.default_gds()
    assert gds is not None, "PDK_ROOT is not set: the kit cannot be checked"
    assert os.path.isfile(gds), "kit GDS is missing: %s" % gds
    return gds


def template_text():
    with open(TEMPLATE, encoding="utf-8") as f:
        return f.read()


def with_value(text, key, value):
    out, n = re.subn(r"^(\s*%s\s+)\S+(\s*)$" % re.escape(key), r"\g<1>%s\g<2>" % value,
                     text, flags=re.M)
    assert n == 1, "test setup: %s matched %d lines" % (key, n)
    return out


def without_key(text, key):
    out, n = re.subn(r"^\s*%s\s+\S+\s*\n" % re.escape(key), "", text, flags=re.M)
    assert n == 1, "test setup: %s matched %d lines" % (key, n)
    return out


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    return path


# cells drawn like the kit's at the rails, in nm
def make_gds(path, nwell_bottom=1750, cells=kit_edges.CELLS, psd_strip=True):
    ly = db.Layout()
    ly.dbu = 0.001
    nw = ly.layer(31, 0)
    psd = ly.layer(14, 0)
    act = ly.layer(1, 0)
    for name in cells:
        c = ly.create_cell(name)
        c.shapes(nw).insert(db.Box(-240, nwell_bottom, 1680, 4170))
        c.shapes(psd).insert(db.Box(-70, 1760, 1510, 3600))
        if psd_strip:
            c.shapes(psd).insert(db.Box(-70, -180, 1510, 180))
        c.shapes(act).insert(db.Box(0, -150, 1440, 150))
        c.shapes(act).insert(db.Box(0, 3630, 1440, 3930))
        c.shapes(act).insert(db.Box(310, 590, 1120, 1330))
    ly.write(path)
    return path


def fails(lines):
    return [l for l in lines if "FAIL" in l]


def test_real_kit_passes():
    ok, lines = kit_edges.check(kit_gds(), TEMPLATE)
    assert ok, "\n".join(lines)
    assert len(lines) == 12, lines
    assert fails(lines) == []


def test_real_kit_values():
    layout = kit_edges.read_layout(kit_gds())
    for name in kit_edges.CELLS:
        got = kit_edges.measure_cell(layout, name)
        # 1.75, 1.76, 0.18, 0.15 um in units of 0.005 um
        assert got == {"kit_nwell_y": 350, "kit_psd_y": 352,
                       "kit_tie_psd": 36, "tie_half": 30}, (name, got)


def test_template_given_read():
    assert kit_edges.read_given(TEMPLATE) == {
        "kit_nwell_y": 350, "kit_psd_y": 352, "kit_tie_psd": 36, "tie_half": 30}


def test_template_nwell_1755_fails():
    with tempfile.TemporaryDirectory() as d:
        t = write(d, "slice.tcl", with_value(template_text(), "kit_nwell_y", "1.755"))
        ok, lines = kit_edges.check(kit_gds(), t)
    assert not ok
    bad = fails(lines)
    assert len(bad) == 3, lines
    for name, line in zip(kit_edges.CELLS, bad):
        assert line == "kit_edges: FAIL: %s kit_nwell_y: kit 1.750, template 1.755" % name, line


def test_made_gds_nwell_170_fails():
    with tempfile.TemporaryDirectory() as d:
        g = make_gds(os.path.join(d, "made.gds"), nwell_bottom=1700)
        ok, lines = kit_edges.check(g, TEMPLATE)
    assert not ok
    bad = fails(lines)
    assert len(bad) == 3, lines
    for name, line in zip(kit_edges.CELLS, bad):
        assert line == "kit_edges: FAIL: %s kit_nwell_y: kit 1.700, template 1.750" % name, line


def test_made_gds_control_passes():
    # control for the NWell case above
    with tempfile.TemporaryDirectory() as d:
        g = make_gds(os.path.join(d, "made.gds"), nwell_bottom=1750)
        ok, lines = kit_edges.check(g, TEMPLATE)
    assert ok, "\n".join(lines)


def test_missing_gds_fails():
    with tempfile.TemporaryDirectory() as d:
        g = os.path.join(d, "nothing.gds")
        ok, lines = kit_edges.check(g, TEMPLATE)
    assert not ok
    assert lines == ["kit_edges: FAIL: kit GDS is missing: %s" % g], lines


def test_template_without_psd_y_fails():
    with tempfile.TemporaryDirectory() as d:
        t = write(d, "slice.tcl", without_key(template_text(), "kit_psd_y"))
        ok, lines = kit_edges.check(kit_gds(), t)
    assert not ok
    assert lines == ["kit_edges: FAIL: %s: kit_psd_y is missing from the given block" % t], lines


def test_template_value_not_a_number_fails():
    with tempfile.TemporaryDirectory() as d:
        t = write(d, "slice.tcl", with_value(template_text(), "tie_half", "0.15um"))
        ok, lines = kit_edges.check(kit_gds(), t)
    assert not ok
    assert lines == ["kit_edges: FAIL: %s: tie_half is not a number: 0.15um" % t], lines


def test_made_gds_missing_cell_fails():
    with tempfile.TemporaryDirectory() as d:
        g = make_gds(os.path.join(d, "made.gds"), cells=("sg13g2_inv_1", "sg13g2_buf_2"))
        ok, lines = kit_edges.check(g, TEMPLATE)
    assert not ok
    assert fails(lines) == ["kit_edges: FAIL: cell sg13g2_tiehi is missing from the kit GDS"], lines


def test_made_gds_without_psd_strip_fails():
    with tempfile.TemporaryDirectory() as d:
        g = make_gds(os.path.join(d, "made.gds"), psd_strip=False)
        ok, lines = kit_edges.check(g, TEMPLATE)
    assert not ok
    bad = fails(lines)
    assert len(bad) == 3 and all("kit_tie_psd: cannot measure" in l for l in bad), lines


def test_command_line():
    env = dict(os.environ)
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == "kit_edges: all values match", r.stdout
    with tempfile.TemporaryDirectory() as d:
        g = os.path.join(d, "nothing.gds")
        r = subprocess.run([sys.executable, SCRIPT, "--gds", g], capture_output=True,
                           text=True, env=env)
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout.splitlines()[0] == "kit_edges: FAIL: kit GDS is missing: %s" % g, r.stdout


# run the cases through unittest, because pytest cannot be imported by
# $PYTHON_EXE (the plain asserts still let pytest collect them elsewhere)
def main():
    cases = [f for n, f in globals().items() if n.startswith("test_") and callable(f)]
    suite = unittest.TestSuite(unittest.FunctionTestCase(f) for f in cases)
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    return 0 if result.wasSuccessful() else 1


if __name__ == "__main__":
    sys.exit(main())
