import argparse
import math
import os
import re
import sys

import numpy as np
import tomllib

from . import spice

# the hand figure may differ from the Liberty one by this factor either way;
# a factor of 2 or a swapped edge must fail
TOLERANCE = 1.3
# a setup must capture one search step above its figure and miss this share
# of it below, and a second simulation's delay must lie within this factor
SETUP_SHARE = 0.1
DELAY_TOLERANCE = 1.05
EPSILON_0 = 8.8541878128e-12

# the netlist's device and the kit's PSP model card behind it
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
PARAMETERS = ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "pbot", "psti", "pgat",
              "lov", "toxo", "toxovo", "epsroxo", "cfrw")
# threshold of an lv device whose source sits above its body, near enough
# for a hand figure
THRESHOLD = 0.5
# PSP's outer fringe is stated for a channel 1 um wide
FRINGE_WIDTH = 1e-6


class HandError(Exception):
    pass


def within(hand, measured, tolerance=TOLERANCE):
    if not (hand > 0 and measured > 0):
        raise HandError(f"a figure is not positive: hand {hand}, measured {measured}")
    ratio = measured / hand
    return 1 / tolerance <= ratio <= tolerance, ratio


# Liberty groups and tables

def group_text(text, kind, name):
    start = re.search(r"\b" + kind + r"\s*\(\s*" + re.escape(name) + r"\s*\)\s*\{", text)
    if not start:
        raise HandError(f"no {kind} {name} in the Liberty")
    depth = 0
    for end in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[start.start():end + 1]
    raise HandError(f"{kind} {name} is not closed")


def cell_text(liberty, cell):
    return group_text(liberty, "cell", cell)


def numbers(text):
    return [float(v) for v in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def tables(body, kinds, what):
    """{kind: rows} of the first table of each kind in a Liberty group's text."""
    found = {}
    for kind in kinds:
        match = re.search(kind + r"\s*\([^)]*\)\s*\{\s*values\s*\((.*?)\)\s*;", body, re.S)
        if not match:
            raise HandError(f"{what} has no {kind}")
        rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group(1))]
        if not rows or any(len(r) != len(rows[0]) for r in rows):
            raise HandError(f"the {kind} of {what} is not a table")
        found[kind] = rows
    return found


def disable_tables(cell):
    """The tables of the first three_state_disable timing group."""
    match = re.search(r"timing_type\s*:\s*three_state_disable\s*;", cell)
    if not match:
        raise HandError("no three_state_disable arc")
    group_end = cell.find("timing ()", match.end())
    body = cell[match.end():group_end if group_end > 0 else len(cell)]
    return tables(body, ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), "the disable arc")


def energy_tables(cell, related):
    """The rise and fall tables of the internal power from a pin."""
    match = re.search(r"internal_power\s*\(\s*\)\s*\{\s*related_pin\s*:\s*\"?" + related + r"\"?\s*;", cell)
    if not match:
        raise HandError(f"no internal power from {related}")
    return tables(cell[match.end():], ("rise_power", "fall_power"), f"the internal power from {related}")


def check_energy(tables, output_cap, vdd):
    """Hand against Liberty at the middle index point; capacitance in pF and
    energy in pJ."""
    rise, fall = tables["rise_power"], tables["fall_power"]
    middle = rise[len(rise) // 2][len(rise[0]) // 2] + fall[len(fall) // 2][len(fall[0]) // 2]
    # over a rise and a fall the supply charges Y once, and the internal
    # energy leaves out the load's share
    hand = output_cap * vdd * vdd
    ok, ratio = within(hand, middle)
    return hand, middle, ok, ratio


def pin_capacitance(cell, pin):
    match = re.search(r"pin \(" + pin + r"\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", cell)
    if not match:
        raise HandError(f"pin {pin} has no capacitance")
    return float(match.group(1))


# kit PSP parameters and the extracted netlist

def psp_parameters(path):
    """Zero-bias figures of the first model card of each device, with the
    corner multipliers at 1 and pre_layout 0 (an extracted netlist)."""
    with open(path) as f:
        text = f.read()
    result = {}
    for device, model in MODELS.items():
        start = text.find(f".model {model} ")
        if start < 0:
            raise HandError(f"no model card {model} in {path}")
        card = text[start:text.find(".model", start + 1)]
        values = {}
        for name in PARAMETERS:
            match = re.search(r"\b" + name + r"\s*=\s*('[^']*'|\S+)", card)
            if not match:
                raise HandError(f"{model} has no {name}")
            expression = match.group(1).strip("'")
            expression = re.sub(r"\bsg13g2_lv_[np]mos_\w+", "1", expression)
            expression = expression.replace("pre_layout", "0").replace("rfmode", "0")
            expression = re.sub(r"\(\s*ng\s*>\s*0\s*\?[^:]*:[^)]*\)", "0", expression).replace("ng", "1")
            if not re.fullmatch(r"[\d.eE+\-*/() ]+", expression):
                raise HandError(f"{model} {name} = {expression!r} is not a number")
            values[name] = eval(expression)  # digits and operators only
        result[device] = values
    return result


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise HandError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(text):
    devices = []
    caps = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            caps.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "Xx" and len(words) >= 6 and words[5] in MODELS:
            params = {k: value(v) for k, v in (w.split("=", 1) for w in words[6:] if "=" in w)
                      if k in ("w", "l", "ad", "pd", "as", "ps")}
            devices.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3],
                            "model": words[5], **params})
    if not devices:
        raise HandError("the netlist has no device")
    return devices, caps


def graded(zero_bias, built_in, grading, vdd):
    """A junction capacitance averaged over a swing from 0 to vdd of
    reverse bias."""
    return zero_bias * built_in / ((1 - grading) * vdd) * ((1 + vdd / built_in) ** (1 - grading) - 1)


def node_capacitance(netlist, node, levels, psp, vdd, fixed=("VDD", "VSS")):
    """Hand sum, in F, on a node whose driver is off, with the inputs at
    the given levels: its wiring, the junction (averaged over the swing),
    overlap and fringe of every device with a drain or source on it, and,
    through each device that the levels turn on, that device's channel and
    the node beyond it, weighted by the share of the swing that the device
    passes before its threshold cuts it off."""
    devices, caps = read_netlist(netlist)
    passed = (vdd - THRESHOLD) / vdd
    parts = {"wiring": 0.0, "junction": 0.0, "overlap": 0.0, "channel": 0.0}
    weight = {node: 1.0}
    counted = set()
    pending = [node]
    while pending:
        here = pending.pop(0)
        share = weight[here]
        for device in devices:
            p = psp[device["model"]]
            for side, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
                if device[side] != here or (device["name"], side) in counted:
                    continue
                counted.add((device["name"], side))
                # swjuncap 3: the gate edge is w and the STI edge the rest
                # of the perimeter
                width = device["w"]
                parts["junction"] += share * (
                    graded(p["cjorbot"] * device[area], p["vbirbot"], p["pbot"], vdd)
                    + graded(p["cjorsti"] * (device[perimeter] - width), p["vbirbot"], p["psti"], vdd)
                    + graded(p["cjorgat"] * width, p["vbirbot"], p["pgat"], vdd))
                parts["overlap"] += share * width * (EPSILON_0 * p["epsroxo"] * p["lov"] / p["toxovo"]
                                                     + p["cfrw"] / FRINGE_WIDTH)
                gate = levels.get(device["g"])
                on = gate is not None and (gate == 1) == (device["model"] == "sg13_lv_nmos")
                beyond = device["s"] if side == "d" else device["d"]
                if on and beyond not in weight and beyond not in fixed and beyond not in levels:
                    # the overlaps are counted apart, so the channel is the
                    # length between them
                    channel = width * (device["l"] - 2 * p["lov"])
                    parts["channel"] += share * passed * EPSILON_0 * p["epsroxo"] / p["toxo"] * channel
                    weight[beyond] = share * passed
                    pending.append(beyond)
    if not counted:
        raise HandError(f"no device has a drain or source on {node}")
    # a capacitor inside the group carries no charge from outside
    for a, b, c in caps:
        if (a in weight) != (b in weight):
            parts["wiring"] += c * weight[a if a in weight else b]
    return sum(parts.values()), parts


# disable arc

def check_disable(tables, loads, pull, output_cap, thresholds):
    """Hand against Liberty at the largest load and the fastest input, for
    both edges; pull in kohm and capacitances in pF give ns."""
    lower = thresholds["slew_lower"] / 100
    upper = thresholds["slew_upper"] / 100
    # the driver's turn-off is left out, which matters least at the largest
    # load and the fastest input
    rc = pull * (output_cap + loads[-1])
    hand_delay = rc * math.log(1 / 0.9)
    hand_slew = rc * math.log((1 - lower) / (1 - upper))
    results = []
    for kind, hand in (("cell_rise", hand_delay), ("cell_fall", hand_delay),
                       ("rise_transition", hand_slew), ("fall_transition", hand_slew)):
        measured = tables[kind][0][-1]
        ok, ratio = within(hand, measured)
        results.append((kind, hand, measured, ok, ratio))
    return results


# latch, by a second simulation

def timing_tables(cell, pin, related, kind, forms):
    """The tables of the timing group of pin with this related pin and timing_type."""
    body = group_text(cell, "pin", pin)
    for group in re.split(r"\btiming\s*\(\s*\)", body)[1:]:
        if (re.search(r'related_pin\s*:\s*"?' + related + r'"?\s*;', group)
                and re.search(r"timing_type\s*:\s*" + kind + r"\s*;", group)):
            return tables(group, forms, f"the {kind} arc of {pin} from {related}")
    raise HandError(f"no {kind} arc of {pin} from {related}")


def check_setup(stated, captures, resolution, share=SETUP_SHARE):
    """Whether D captured one search step above the stated setup and missed a share of it below; with both times."""
    early = stated + resolution
    late = stated - max(share * abs(stated), 2 * resolution)
    return captures(early) and not captures(late), early, late


def level(value, edge, vdd):
    """A DC source, or a pulse that leaves value at edge = (start, ramp)."""
    if edge is None:
        return f"{vdd * value:.9g}"
    start, ramp = edge
    return f"pulse({vdd * value:.9g} {vdd * (1 - value):.9g} {start:.12g} {ramp:.12g} {ramp:.12g} 1 2)"


def latch_deck(netlist, cell, corner, driver, data, clock, load, stop, tail):
    """The latch with D driven through the driver and NCK opposite to CLK, each source given as (level, edge)."""
    with open(netlist) as f:
        found = re.search(r"(?im)^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", f.read())
    ports = found.group(1).lower().split() if found else []
    if sorted(ports) != sorted(["d", "clk", "nck", "q", "vdd", "vss"]):
        raise HandError(f"{netlist} has no .subckt {cell} with the ports D, CLK, NCK, Q, VDD and VSS")
    vdd = corner.vdd
    return [f"* second simulation of {cell} at {corner.name}", *spice.header(corner), f".include {netlist}",
            f"x1 {' '.join(ports)} {cell}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"rdrive drive d {driver}",
            f"vdrive drive 0 {level(*data, vdd)}", f"vclk clk 0 {level(*clock, vdd)}",
            f"vnck nck 0 {level(1 - clock[0], clock[1], vdd)}", f"cq q 0 {load:.9g}",
            ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9",
            f".tran 0.1p {stop:.12g} 0 1p", *tail]


def setup_captures(folder, netlist, cell, corner, driver, slews, load, lower, upper, before):
    """Whether a D rise that crosses half supply the given time before the clock does reaches Q and stays."""
    vdd = corner.vdd
    data_ramp, clock_ramp = (slew / (upper - lower) for slew in slews)
    clock_middle = 0.1e-9 + data_ramp + max(before, 0) + clock_ramp
    data = (0, (clock_middle - before - data_ramp / 2, data_ramp))
    clock = (1, (clock_middle - clock_ramp / 2, clock_ramp))
    stop = clock_middle + 3e-9
    tail = [".control", "run", "wrdata q.txt v(q)", "quit", ".endc"]
    spice.run(folder, spice.deck(latch_deck(netlist, cell, corner, driver, data, clock, load, stop, tail)))
    q = np.loadtxt(os.path.join(folder, "q.txt"), ndmin=2)[:, 1]
    high = q >= 0.9 * vdd
    return bool(high.any() and high[int(high.argmax()):].all())


def measured_delay(folder, netlist, cell, corner, driver, holding, related, slew, load, lower, upper):
    """Q's rise from D rising while open, or from the clock opening onto a high D, with .meas at half supply."""
    vdd, ramp = corner.vdd, slew / (upper - lower)
    stop = 0.1e-9 + ramp + 3e-9
    if related == "D":
        data, clock, start, source = (0, (0.1e-9, ramp)), (1, None), [], "drive"
    else:
        # closed from the start, holding 0, with D already high
        data, clock, source = (1, None), (0, (0.1e-9, ramp)), "clk"
        start = [".ic " + " ".join(f"v(x1.{node})={vdd * (1 - value):.9g}" for node, value in holding.items())]
    tail = start + [f".meas tran delay trig v({source}) val={vdd / 2:.9g} rise=1 targ v(q) val={vdd / 2:.9g} rise=1",
                    f".meas tran slew trig v(q) val={vdd * lower:.9g} rise=1 targ v(q) val={vdd * upper:.9g} rise=1"]
    said = spice.run(folder, spice.deck(latch_deck(netlist, cell, corner, driver, data, clock, load, stop, tail)))
    found = {}
    for name in ("delay", "slew"):
        match = re.search(r"^\s*" + name + r"\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)", said, re.M)
        if not match:
            raise HandError(f"the {name} of the run in {folder} is missing")
        found[name] = float(match.group(1))
    return found


def check_latch(args, corner, grid, described):
    """Print the latch's second-simulation checks; returns whether all passed."""
    with open(args.liberty) as f:
        cell = cell_text(f.read(), args.latch)
    marks = grid["thresholds"]
    lower, upper = marks["slew_lower"] / 100, marks["slew_upper"] / 100
    folder, netlist = os.path.abspath(args.runs), os.path.abspath(args.latch_netlist)
    driver = described["latch"]["driver"][corner.name] * 1e3
    failed = False

    rows = timing_tables(cell, "D", "CLK", "setup_falling", ("rise_constraint",))["rise_constraint"]
    slews = [grid["constraint"]["slews"][0] * 1e-9] * 2
    load = min(grid["latch"]["loads"]) * 1e-12
    stated, resolution = rows[0][0] * 1e-9, grid["constraint"]["resolution"] * 1e-9
    runs = iter(range(2))
    ok, early, late = check_setup(stated, lambda before: setup_captures(
        os.path.join(folder, f"setup{next(runs)}"), netlist, args.latch, corner, driver, slews, load, lower, upper,
        before), resolution)
    print(f"handcheck: {args.latch} setup of D rising at slews {slews[0] * 1e9:g} ns, load {load * 1e12:g} pF: "
          f"Liberty {stated * 1e9:.3f} ns; D {early * 1e9:.3f} ns before the clock is held, "
          f"{late * 1e9:.3f} ns before is not: {'pass' if ok else 'FAIL'}")
    failed |= not ok

    middle = [len(grid["latch"][key]) // 2 for key in ("slews", "loads")]
    slew, load = grid["latch"]["slews"][middle[0]] * 1e-9, grid["latch"]["loads"][middle[1]] * 1e-12
    for related, kind in (("D", "combinational"), ("CLK", "rising_edge")):
        rows = timing_tables(cell, "Q", related, kind, ("cell_rise", "rise_transition"))
        measured = measured_delay(os.path.join(folder, f"delay_{related}"), netlist, args.latch, corner, driver,
                                  described["latch"]["holding"], related, slew, load, lower, upper)
        for name, form in (("delay", "cell_rise"), ("slew", "rise_transition")):
            stated = rows[form][middle[0]][middle[1]] * 1e-9
            ok, ratio = within(measured[name], stated, DELAY_TOLERANCE)
            print(f"handcheck: {args.latch} Q rise {name} from {related} at slew {slew * 1e9:g} ns, load "
                  f"{load * 1e12:g} pF: second simulation {measured[name] * 1e9:.4f} ns, Liberty {stated * 1e9:.4f} ns, "
                  f"ratio {ratio:.3f} {'pass' if ok else 'FAIL'}")
            failed |= not ok
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand checks of the figures that signoff does not simulate")
    parser.add_argument("--liberty", default="views/lib/gentle_tt.lib")
    parser.add_argument("--netlist", default="build/extracted/gentle_c2_1.spice")
    parser.add_argument("--cell", default="gentle_c2_1")
    parser.add_argument("--pin", default="Y")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--grid", default=os.path.join(os.path.dirname(__file__), "grid.toml"))
    parser.add_argument("--latch", default="gentle_dice_1")
    parser.add_argument("--latch-netlist", default="build/extracted/gentle_dice_1.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default="signoff/gentle.limits.toml")
    parser.add_argument("--runs", default="build/handcheck")
    args = parser.parse_args(argv)
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                          "models", "sg13g2_moslv_parm.lib")
    try:
        with open(args.liberty) as f:
            cell = cell_text(f.read(), args.cell)
        with open(args.netlist) as f:
            netlist = f.read()
        with open(args.grid, "rb") as f:
            grid = tomllib.load(f)
        output_cap = pin_capacitance(cell, args.pin)
        failed = False
        for kind, hand, measured, ok, ratio in check_disable(disable_tables(cell), grid["loads"],
                                                             grid["disable_pull"], output_cap,
                                                             grid["thresholds"]):
            print(f"handcheck: disable {kind}: hand {hand:.4f} ns, Liberty {measured:.4f} ns, "
                  f"ratio {ratio:.3f} {'pass' if ok else 'FAIL'}")
            failed |= not ok
        hand, measured, ok, ratio = check_energy(energy_tables(cell, "A"), output_cap, args.vdd)
        print(f"handcheck: energy from A, rise and fall: hand {hand * 1e3:.3f} fJ, Liberty {measured * 1e3:.3f} fJ, "
              f"ratio {ratio:.3f} {'pass' if ok else 'FAIL'}")
        failed |= not ok
        # the Liberty figure is the mean over the input states that turn Y off
        psp = psp_parameters(models)
        sums = [node_capacitance(netlist, args.pin, levels, psp, args.vdd)
                for levels in ({"A": 0, "B": 1}, {"A": 1, "B": 0})]
        hand = sum(total for total, _ in sums) / len(sums)
        ok, ratio = within(hand * 1e12, output_cap)
        detail = "; ".join(", ".join(f"{k} {v * 1e15:.3f}" for k, v in parts.items()) for _, parts in sums)
        print(f"handcheck: {args.pin} capacitance: hand {hand * 1e15:.3f} fF ({detail}), "
              f"Liberty {output_cap * 1e3:.3f} fF, ratio {ratio:.3f} {'pass' if ok else 'FAIL'}")
        failed |= not ok

        corner = {corner.name: corner for corner in spice.corners(args.limits)}[args.corner]
        with open(os.path.join(os.path.dirname(__file__), "cells.toml"), "rb") as f:
            described = tomllib.load(f)[args.latch]
        failed |= not check_latch(args, corner, grid, described)
    except (OSError, KeyError, HandError, spice.SpiceError, ValueError) as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
