import os

from char.handcheck import EPSILON_0, FRINGE_WIDTH, THRESHOLD, graded, psp_parameters, read_netlist, within


def kit_parameters():
    return psp_parameters(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                                       "models", "sg13g2_moslv_parm.lib"))


def storage_capacitance(netlist, node, psp, vdd):
    """Hand sum, in F, on a storage node swinging from one rail to the
    other: its wiring, the junction (averaged over the swing), overlap and
    fringe of every device with a drain or source on it, and the gates it
    drives. A gate's channel counts only for the share of the swing beyond
    the threshold, because below it the channel holds no charge."""
    devices, caps = read_netlist(netlist)
    node = node.lower()
    parts = {"wiring": 0.0, "junction": 0.0, "overlap": 0.0, "gate": 0.0}
    for a, b, c in caps:
        if (a.lower() == node) != (b.lower() == node):
            parts["wiring"] += c
    touched = False
    for device in devices:
        p = psp[device["model"]]
        width = device["w"]
        edge = width * (EPSILON_0 * p["epsroxo"] * p["lov"] / p["toxovo"] + p["cfrw"] / FRINGE_WIDTH)
        for side, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            if device[side].lower() != node:
                continue
            touched = True
            parts["junction"] += (graded(p["cjorbot"] * device[area], p["vbirbot"], p["pbot"], vdd)
                                  + graded(p["cjorsti"] * (device[perimeter] - width), p["vbirbot"], p["psti"], vdd)
                                  + graded(p["cjorgat"] * width, p["vbirbot"], p["pgat"], vdd))
            parts["overlap"] += edge
        if device["g"].lower() == node:
            touched = True
            channel = width * (device["l"] - 2 * p["lov"])
            parts["gate"] += (EPSILON_0 * p["epsroxo"] / p["toxo"] * channel * (vdd - THRESHOLD) / vdd + 2 * edge)
    if not touched:
        raise ValueError("no device connects to %s" % node)
    return sum(parts.values()), parts


def check(simulated, capacitance, vdd):
    """The simulated critical charge against C times the full swing."""
    hand = capacitance * vdd
    ok, ratio = within(hand, simulated)
    return hand, ok, ratio
