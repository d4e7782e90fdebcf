import argparse
import os
import re
import sys

import klayout.db as db

# one lambda of the kit's Magic tech in um (cifoutput style gdsii,
# "scalefactor 10 nanometers"); a .mag's magscale line divides it further
LAMBDA_UM = 0.01

LAYER = re.compile(r"^(\d+)/(\d+)$")


class ProbeError(Exception):
    """Input that cannot be probed."""


def parse_layer(text):
    m = LAYER.match(text)
    if not m:
        raise ProbeError("layer '%s' must be LAYER/DATATYPE, for example 8/0" % text)
    return int(m.group(1)), int(m.group(2))


def read_cell(path, name):
    if not os.path.isfile(path):
        raise ProbeError("no GDS file %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise ProbeError("cannot read %s: %s" % (path, str(e).strip()))
    if not layout.has_cell(name):
        names = sorted(c.name for c in layout.each_cell())
        raise ProbeError("no cell %s in %s (cells: %s)" % (name, path, " ".join(names) or "none"))
    return layout, layout.cell(name)


def decimals(dbu):
    places = 3
    while places < 9 and abs(dbu * 10 ** places - round(dbu * 10 ** places)) > 1e-9:
        places += 1
    return places


# flattened and merged, in database units
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# maximal horizontal strips of one Manhattan polygon: cut at its own vertex
# heights, holes included, then bands with the same x span joined upward
def strips(polygon):
    ys = sorted({e.p1.y for e in polygon.each_edge()})
    whole = db.Region(polygon)
    left = polygon.bbox().left
    right = polygon.bbox().right
    done = []
    open_strips = {}
    for y0, y1 in zip(ys, ys[1:]):
        band = (whole & db.Region(db.Box(left, y0, right, y1))).merged()
        spans = sorted((p.bbox().left, p.bbox().right) for p in band.each())
        grown = {}
        for span in spans:
            start = open_strips.pop(span, y0)
            grown[span] = start
        for (x0, x1), start in open_strips.items():
            done.append(db.Box(x0, start, x1, y0))
        open_strips = grown
    for (x0, x1), start in open_strips.items():
        done.append(db.Box(x0, start, x1, ys[-1]))
    return sorted(done, key=lambda b: (b.bottom, b.left))


def box_text(box, dbu, places):
    return " ".join("%.*f" % (places, v * dbu) for v in (box.left, box.bottom, box.right, box.top))


def shapes_lines(gds, cell_name, layer_text, as_strips=False):
    layer = parse_layer(layer_text)
    layout, cell = read_cell(gds, cell_name)
    places = decimals(layout.dbu)
    boxes = []
    for polygon in region(layout, cell, layer).each():
        if as_strips:
            boxes.extend(strips(polygon))
        else:
            boxes.append(polygon.bbox())
    boxes.sort(key=lambda b: (b.left, b.bottom, b.right, b.top))
    return [box_text(b, layout.dbu, places) for b in boxes]


# rectangles of one paint section of a .mag and the file's unit in um
def read_mag(path, section):
    if not os.path.isfile(path):
        raise ProbeError("no .mag file %s" % path)
    with open(path, encoding="utf-8") as f:
        lines = f.read().splitlines()
    if not lines or lines[0].strip() != "magic":
        raise ProbeError("%s is not a Magic .mag file (no 'magic' first line)" % path)
    unit = LAMBDA_UM
    current = None
    rects = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            if len(words) != 3 or not all(w.isdigit() and int(w) > 0 for w in words[1:]):
                raise ProbeError("%s:%d: bad magscale line" % (path, number))
            unit = LAMBDA_UM * int(words[1]) / int(words[2])
        elif words[0] == "<<" and words[-1] == ">>":
            current = " ".join(words[1:-1])
        elif words[0] == "use":
            # a subcell's paint is not read, so the count would come out short
            raise ProbeError("%s:%d: subcells are not counted" % (path, number))
        elif current == section and words[0] == "rect":
            try:
                x0, y0, x1, y1 = (int(w) for w in words[1:5])
            except ValueError:
                raise ProbeError("%s:%d: bad rect line" % (path, number))
            rects.append((x0, y0, x1, y1))
    return unit, rects


def count_lines(mag, gds, cell_name, layer_text, section):
    layer = parse_layer(layer_text)
    layout, cell = read_cell(gds, cell_name)
    unit, rects = read_mag(mag, section)
    scale = unit / layout.dbu
    if abs(scale - round(scale)) > 1e-9:
        raise ProbeError("the .mag unit %g um is not a whole number of GDS units" % unit)
    scale = int(round(scale))
    painted = db.Region()
    for x0, y0, x1, y1 in rects:
        painted.insert(db.Box(x0 * scale, y0 * scale, x1 * scale, y1 * scale))

    cuts = []
    index = layout.find_layer(*layer)
    if index is not None:
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            if it.shape().is_box() or it.shape().is_polygon() or it.shape().is_path():
                cuts.append(it.shape().polygon.transformed(it.trans()))
            it.next()

    places = decimals(layout.dbu)
    vias = sorted(painted.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    lines = []
    used = set()
    empty = 0
    for polygon in vias:
        inside = [i for i, c in enumerate(cuts) if (db.Region(c) - db.Region(polygon)).is_empty()]
        used.update(inside)
        if not inside:
            empty += 1
        lines.append("%s %s cuts %d" % (section, box_text(polygon.bbox(), layout.dbu, places), len(inside)))
    for i, c in enumerate(cuts):
        if i not in used:
            lines.append("cut %s outside" % box_text(c.bbox(), layout.dbu, places))
    lines.append("painted %d cuts %d" % (len(vias), len(cuts)))
    return lines, empty, len(vias)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="gds_probe.py",
        description="Print the merged polygons of one GDS layer as bounding boxes in um, "
                    "or count cuts against a Magic .mag's painted vias.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("layer", nargs="?", help="LAYER/DATATYPE (default 19/0 with --count)")
    parser.add_argument("--strips", action="store_true",
                        help="print each polygon's maximal horizontal strips instead")
    parser.add_argument("--count", metavar="MAG",
                        help="compare the cuts on LAYER with the painted rectangles of MAG")
    parser.add_argument("--section", default="via1", help=".mag paint section (default via1)")
    args = parser.parse_args(argv)

    try:
        if args.count:
            lines, empty, count = count_lines(args.count, args.gds, args.cell,
                                              args.layer or "19/0", args.section)
            print("\n".join(lines))
            if empty:
                print("gds_probe: %d of %d painted %s have no cut in %s" %
                      (empty, count, args.section, args.gds), file=sys.stderr)
                return 1
            return 0
        if args.layer is None:
            parser.error("a LAYER/DATATYPE is needed without --count")
        for line in shapes_lines(args.gds, args.cell, args.layer, args.strips):
            print(line)
    except ProbeError as e:
        print("gds_probe: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
