import argparse
import itertools
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from hardening import HardeningError  # noqa: E402
from hardening.config import load_lists  # noqa: E402

# layer and datatype in the kit's GDS
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_label": (8, 25),
          "via1": (19, 0), "metal2": (10, 0), "metal2_label": (10, 25)}


def segment_distance(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length))
    return math.hypot(start.x + share * dx - point.x, start.y + share * dy - point.y)


def edge_distance(a, b):
    if a.intersects(b):
        return 0.0
    return min(segment_distance(a.p1, b.p1, b.p2), segment_distance(a.p2, b.p1, b.p2),
               segment_distance(b.p1, a.p1, a.p2), segment_distance(b.p2, a.p1, a.p2))


def least_distance(first, second):
    """Least Euclidean distance between two regions, in database units."""
    if not (first & second).is_empty():
        return 0.0
    best = math.inf
    for one in first.each():
        for other in second.each():
            for a in one.each_edge():
                for b in other.each_edge():
                    best = min(best, edge_distance(a, b))
    return best


def drains(layout, cell):
    """The source and drain diffusion of every labelled net: each label is
    followed through Metal2, Via1, Metal1 and the contacts to the diffusion
    left when the gates are cut out."""
    iterator = db.RecursiveShapeIterator(layout, cell, [])
    l2n = db.LayoutToNetlist(iterator)
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        if name.endswith("_label"):
            layers[name] = l2n.make_text_layer(index, name)
        else:
            layers[name] = l2n.make_polygon_layer(index, name)
    diffusion = layers["activ"] - layers["poly"]
    l2n.register(diffusion, "diffusion")

    for name in ("poly", "cont", "metal1", "via1", "metal2"):
        l2n.connect(layers[name])
    l2n.connect(diffusion)
    l2n.connect(diffusion, layers["cont"])
    l2n.connect(layers["poly"], layers["cont"])
    l2n.connect(layers["cont"], layers["metal1"])
    l2n.connect(layers["metal1"], layers["via1"])
    l2n.connect(layers["via1"], layers["metal2"])
    l2n.connect(layers["metal1"], layers["metal1_label"])
    l2n.connect(layers["metal2"], layers["metal2_label"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = {}
    for net in circuit.each_net():
        if net.name:
            region = l2n.shapes_of_net(net, diffusion, True)
            found.setdefault(net.name.upper(), db.Region()).insert(region)
    return found


def spacing(gds, cell_name, pairs):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise HardeningError("cannot read %s: %s" % (gds, error))
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise HardeningError("%s has no cell %s" % (gds, cell_name))
    nets = drains(layout, cell)
    results = []
    for a, b in pairs:
        for name in (a, b):
            if name.upper() not in nets:
                raise HardeningError("%s: no label %s on Metal1 or Metal2 in %s" % (gds, name, cell.name))
            if nets[name.upper()].is_empty():
                raise HardeningError("%s: net %s reaches no diffusion in %s" % (gds, name, cell.name))
        distance = least_distance(nets[a.upper()], nets[b.upper()]) * layout.dbu
        results.append((a, b, distance))
    return results


def pairs_of(paths, extra):
    pairs = []
    for path in paths:
        for item in load_lists(path).lists:
            pairs += [pair for pair in itertools.combinations(item.nodes, 2) if pair not in pairs]
    for text in extra:
        pair = tuple(text.split(","))
        if len(pair) != 2 or not all(pair):
            raise HardeningError("--pair takes two nets, as N1,N3, not %r" % text)
        if pair not in pairs:
            pairs.append(pair)
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spacing.py",
                                     description="least distance between the diffusions of two labelled nets")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the top cell)")
    parser.add_argument("--lists", action="append", default=[], help="every pair of each list of this file")
    parser.add_argument("--pair", action="append", default=[], metavar="A,B")
    parser.add_argument("--out", help="also write the table here")
    args = parser.parse_args(argv)
    try:
        pairs = pairs_of(args.lists, args.pair)
        if not pairs:
            parser.error("no pair given")
        results = spacing(args.gds, args.cell, pairs)
    except HardeningError as error:
        print("spacing: %s" % error, file=sys.stderr)
        return 2
    lines = ["%s %s %.3f" % result for result in results]
    print("\n".join(lines))
    if args.out:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w", encoding="utf-8") as f:
            f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
