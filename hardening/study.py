import argparse
import concurrent.futures
import os
import subprocess
import sys
import time

from char import spice

from . import HardeningError
from .config import load_lists, load_pulses, read
from .hand import check, kit_parameters, storage_capacitance
from .inject import check_nodes, even, judged, simulate
from .search import critical_charge, least

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + ("-dirty" if git("status", "--porcelain", "--untracked-files=no") else "")


def handcheck_entry(path, lists, pulses, corners):
    entry = read(path).get("handcheck")
    if not isinstance(entry, dict):
        raise HardeningError("%s: no [handcheck]" % path)
    nodes = tuple(entry.get("nodes", ()))
    if nodes not in [item.nodes for item in lists.lists]:
        raise HardeningError("%s: [handcheck] nodes %s are not a list of the file" % (path, " ".join(nodes)))
    if entry.get("state") not in (0, 1) or entry.get("corner") not in corners or \
            entry.get("shape") not in [s.name for s in pulses.shapes]:
        raise HardeningError("%s: [handcheck] needs state 0 or 1, a corner and a shape of the study" % path)
    return nodes, entry["state"], entry["corner"], entry["shape"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hardening.study",
                                     description="critical charge of every node list, both states, every corner")
    parser.add_argument("--lists", default=os.path.join(HERE, "lists", "dice.toml"))
    parser.add_argument("--pulses", default=os.path.join(HERE, "pulses.toml"))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "gentle.limits.toml"))
    parser.add_argument("--netlist", help="extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "hardening"))
    parser.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1))
    args = parser.parse_args(argv)

    started = time.time()
    try:
        lists, pulses = load_lists(args.lists), load_pulses(args.pulses)
        corners = {corner.name: corner for corner in spice.corners(args.limits)}
        hand_nodes, hand_state, hand_corner, hand_shape = handcheck_entry(args.lists, lists, pulses, corners)
        netlist_path = args.netlist or os.path.join(ROOT, "build", "extracted", lists.cell + ".spice")
        with open(netlist_path, encoding="utf-8") as f:
            netlist = f.read()
        check_nodes(netlist, lists)
        # a missing kit model stops the study before the first run
        spice.spiceinit()
        build = os.path.abspath(args.build)

        def search(key):
            corner, shape, item, state = key
            header = "\n".join(spice.header(corner))
            count = [0]

            def flips(charge):
                count[0] += 1
                folder = os.path.join(build, "qcrit", corner.name, shape.name, item.name, "q%d" % state,
                                      "run%d" % count[0])
                outcome = simulate(folder, netlist, header, lists, even(item.nodes, state, shape, charge), pulses,
                                   init=True)
                return judged(outcome, lists, state, corner.vdd) is not None

            return critical_charge(flips, shape.ceiling, pulses.steps)

        keys = [(corner, shape, item, state) for corner in corners.values() for shape in pulses.shapes
                for item in lists.lists for state in (1, 0)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {key: pool.submit(search, key) for key in keys}
            results = {key: future.result() for key, future in futures.items()}

        psp = kit_parameters()
        corner = corners[hand_corner]
        capacitances = {node: storage_capacitance(netlist, node, psp, corner.vdd)[0] for node in hand_nodes}
        node = max(capacitances, key=capacitances.get)
        simulated = next(result for (c, s, item, state), result in results.items()
                         if c.name == hand_corner and s.name == hand_shape and item.nodes == hand_nodes
                         and state == hand_state)
        if not simulated.upset:
            raise HardeningError("the hand-checked list %s was not upset" % " ".join(hand_nodes))
        hand, ok, ratio = check(simulated.charge, capacitances[node], corner.vdd)
    except (HardeningError, spice.SpiceError, OSError, ValueError) as error:
        print("hardening.study: %s" % error, file=sys.stderr)
        return 2

    tag = "make hardening at %s" % commit()
    runs = sum(result.runs for result in results.values())
    lines = ["critical charge of %s, %s, step %.4g fC (ceiling / 2^%d)" % (
        lists.cell, tag, pulses.shapes[0].ceiling / 2 ** pulses.steps * 1e15, pulses.steps)]
    lines.append("%-8s %-6s %-6s %-8s %s" % ("corner", "shape", "stored", "nodes", "critical charge"))
    for (corner_, shape, item, state), result in results.items():
        lines.append("%-8s %-6s %-6d %-8s %s" % (corner_.name, shape.name, state, ",".join(item.nodes),
                                                 result.words()))
    for corner_ in corners.values():
        for shape in pulses.shapes:
            mine = {(item.name, state): result for (c, s, item, state), result in results.items()
                    if c is corner_ and s is shape}
            found = least(mine)
            words = "no list upset" if found is None else "%s, stored %d: %s" % (found[0][0], found[0][1],
                                                                                 found[1].words())
            lines.append("least at %s, %s: %s" % (corner_.name, shape.name, words))
    lines.append("hand check: %s at %s, %s, stored %d: simulated %.3g fC, hand %.3g fC (C of %s %.3g fF "
                 "times %.3g V), ratio %.2f %s" % (",".join(hand_nodes), hand_corner, hand_shape, hand_state,
                                                   simulated.charge * 1e15, hand * 1e15, node,
                                                   capacitances[node] * 1e15, corner.vdd, ratio,
                                                   "pass" if ok else "FAIL"))
    lines.append("%d runs in %.0f s on %d workers" % (runs, time.time() - started, args.jobs))
    print("\n".join(lines))
    if not ok:
        return 1

    # written only when the hand check passes, so that make runs a failed study again
    os.makedirs(build, exist_ok=True)
    with open(os.path.join(build, "critical_charge.txt"), "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
