"""The nets of a GDS cell that carry label text, each text on exactly one net.

Prints the label texts, sorted, on one line, and fails where a text lands on
two nets, where one net carries two texts, or where a text is on no metal.
"""
import sys

import klayout.db as db

# drawing and text layers of the kit's GDS
CONDUCTORS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
              "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
STACK = ["activ", "cont", "metal1", "via1", "metal2", "via2", "metal3"]


class LabelError(Exception):
    pass


def label_nets(gds):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LabelError("cannot read %s: %s" % (gds, error))
    cell = layout.top_cell()
    if cell is None:
        raise LabelError("%s has no cell" % gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, (number, datatype) in CONDUCTORS.items():
        layers[name] = l2n.make_polygon_layer(layout.layer(number, datatype), name)
    # the channel under a gate joins nothing
    layers["activ"] = layers["activ"] - layers["poly"]
    l2n.register(layers["activ"], "diffusion")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    l2n.connect(layers["poly"], layers["cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    nets = {}
    owners = {}
    for metal, (number, datatype) in TEXTS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text.string
            net = l2n.probe_net(layers[metal], shape.text.trans.disp)
            if net is None:
                raise LabelError("%s: label %s is on no %s" % (gds, text, metal))
            key = net.cluster_id
            nets.setdefault(text, set()).add(key)
            owners.setdefault(key, set()).add(text)
    if not nets:
        raise LabelError("%s: no label text" % gds)
    for text, keys in nets.items():
        if len(keys) > 1:
            raise LabelError("%s: label %s is on %d nets" % (gds, text, len(keys)))
    for key, texts in owners.items():
        if len(texts) > 1:
            raise LabelError("%s: one net carries the labels %s" % (gds, " and ".join(sorted(texts))))
    return sorted(nets)


def main(argv):
    if len(argv) != 1:
        print("usage: label_nets.py GDS", file=sys.stderr)
        return 2
    try:
        print(" ".join(label_nets(argv[0])))
    except LabelError as error:
        print("label_nets: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
