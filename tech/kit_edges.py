import argparse
import os
import re
import sys
from fractions import Fraction

import klayout.db as db

CELLS = ("sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_tiehi")
KEYS = ("kit_nwell_y", "kit_psd_y", "kit_tie_psd", "tie_half")
GRID = Fraction(1, 200)  # 0.005 um
SPLIT_Y = Fraction(1)  # um: pSD band above, pSD strip below

NWELL = (31, 0)
PSD = (14, 0)
ACTIV = (1, 0)

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class KitEdgeError(Exception):
    """A check that cannot run."""


def um_text(units):
    return "%.3f" % float(units * GRID)


def to_units(value_um, what):
    u = value_um / GRID
    if u.denominator != 1:
        raise KitEdgeError("%s: %s um is off the 0.005 um grid" % (what, float(value_um)))
    return int(u)


NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)$")


# the `variable given { ... }` block of the template
def parse_given(text, source="template"):
    m = re.search(r"^\s*variable\s+given\s*\{", text, re.M)
    if not m:
        raise KitEdgeError("%s: no `variable given { ... }` block" % source)
    end = text.find("}", m.end())
    if end < 0:
        raise KitEdgeError("%s: `variable given {` block is not closed" % source)
    body = text[m.end():end]
    line0 = text.count("\n", 0, m.end()) + 1
    given = {}
    for i, line in enumerate(body.split("\n")):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise KitEdgeError("%s: line %d of the given block is not `name value`: %s"
                               % (source, line0 + i, line.strip()))
        name, value = words
        if name in given:
            raise KitEdgeError("%s: %s is given twice" % (source, name))
        given[name] = value
    return given


def read_given(template_path, keys=KEYS):
    try:
        with open(template_path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise KitEdgeError("cannot read the template %s: %s" % (template_path, e))
    given = parse_given(text, template_path)
    out = {}
    for k in keys:
        if k not in given:
            raise KitEdgeError("%s: %s is missing from the given block" % (template_path, k))
        v = given[k]
        if not NUMBER.match(v):
            raise KitEdgeError("%s: %s is not a number: %s" % (template_path, k, v))
        out[k] = to_units(Fraction(v), "%s: %s" % (template_path, k))
    return out


def read_layout(gds_path):
    if not os.path.isfile(gds_path):
        raise KitEdgeError("kit GDS is missing: %s" % gds_path)
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as e:
        raise KitEdgeError("cannot read the kit GDS %s: %s" % (gds_path, e))
    return layout


def _region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def measure_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise KitEdgeError("cell %s is missing from the kit GDS" % name)
    dbu = Fraction(str(layout.dbu))
    split = int(SPLIT_Y / dbu)

    def units(v, what):
        return to_units(v * dbu, "%s: %s" % (name, what))

    out = {}

    # keep the error of a missing shape as its value, so that the other
    # values of the cell are still reported
    def measure(key, fn):
        try:
            out[key] = fn()
        except KitEdgeError as e:
            out[key] = e

    def nwell():
        r = _region(layout, cell, NWELL)
        if r.is_empty():
            raise KitEdgeError("%s: no NWell (31/0)" % name)
        return units(r.bbox().bottom, "NWell bottom")

    psd = _region(layout, cell, PSD)

    def psd_band():
        band = [p.bbox() for p in psd.each() if p.bbox().bottom > split]
        if not band:
            raise KitEdgeError("%s: no pSD (14/0) above y = 1 um" % name)
        return units(min(b.bottom for b in band), "pSD band bottom")

    def psd_strip():
        strip = [p.bbox() for p in psd.each() if p.bbox().top < split]
        if not strip:
            raise KitEdgeError("%s: no pSD (14/0) below y = 1 um" % name)
        return units(max(b.top for b in strip), "pSD strip top")

    def tie_half():
        act = _region(layout, cell, ACTIV)
        bb = cell.bbox()
        # probe line along y = 0
        line = db.Region(db.Box(bb.left - 1, 0, bb.right + 1, 1))
        tie = act.interacting(line)
        if tie.is_empty():
            raise KitEdgeError("%s: no Activ (1/0) touching y = 0" % name)
        bottom = tie.bbox().bottom
        if bottom >= 0:
            raise KitEdgeError("%s: the Activ at y = 0 does not reach below the rail" % name)
        # take the lowest top edge above the rail rather than the bounding
        # box, because sg13g2_tiehi merges the tie with the device Activ
        # (a top edge runs towards +x in the clockwise merged hulls)
        tops = [e.p1.y for e in tie.edges()
                if e.p1.y == e.p2.y and e.p2.x > e.p1.x and e.p1.y > 0]
        if not tops:
            raise KitEdgeError("%s: the Activ at y = 0 has no top edge above the rail" % name)
        top = min(tops)
        if top != -bottom:
            raise KitEdgeError("%s: tie Activ is not centred on the rail: bottom %s, top %s"
                               % (name, float(bottom * dbu), float(top * dbu)))
        return units(top, "tie Activ half-height")

    measure("kit_nwell_y", nwell)
    measure("kit_psd_y", psd_band)
    measure("kit_tie_psd", psd_strip)
    measure("tie_half", tie_half)
    return out


def check(gds_path, template_path, cells=CELLS):
    lines = []
    try:
        given = read_given(template_path)
        layout = read_layout(gds_path)
    except KitEdgeError as e:
        return False, ["kit_edges: FAIL: %s" % e]
    ok = True
    for name in cells:
        try:
            got = measure_cell(layout, name)
        except KitEdgeError as e:
            lines.append("kit_edges: FAIL: %s" % e)
            ok = False
            continue
        for key in KEYS:
            want = given[key]
            v = got[key]
            if isinstance(v, KitEdgeError):
                lines.append("kit_edges: FAIL: %s %s: cannot measure: %s" % (name, key, v))
                ok = False
            elif v != want:
                lines.append("kit_edges: FAIL: %s %s: kit %s, template %s"
                             % (name, key, um_text(v), um_text(want)))
                ok = False
            else:
                lines.append("kit_edges: ok: %s %s = %s" % (name, key, um_text(v)))
    return ok, lines


def default_gds():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        return None
    return os.path.join(root, KIT_GDS)


def default_template():
    return os.path.join(os.path.dirname(os.path.abspath(__file__)), "slice.tcl")


def main(argv=None):
    ap = argparse.ArgumentParser(description="check tech/slice.tcl's kit edge values against the kit GDS")
    ap.add_argument("--gds", help="kit GDS (default $PDK_ROOT/%s)" % KIT_GDS)
    ap.add_argument("--template", help="slice template (default tech/slice.tcl)")
    a = ap.parse_args(argv)
    gds = a.gds or default_gds()
    if gds is None:
        print("kit_edges: FAIL: PDK_ROOT is not set and no --gds given")
        return 1
    ok, lines = check(gds, a.template or default_template())
    for line in lines:
        print(line)
    print("kit_edges: %s" % ("all values match" if ok else "FAILED"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
