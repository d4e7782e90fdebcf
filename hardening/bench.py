import argparse
import os
import sys

from char import spice

from . import HardeningError
from .config import load_lists, load_pulses
from .inject import check_nodes, even, judged, simulate

HERE = os.path.dirname(os.path.abspath(__file__))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise HardeningError("%s is not set; the bench runs under signoff" % name)
    return value


def runs(lists, pulses):
    for item in lists.lists:
        for shape in pulses.shapes:
            for state in (1, 0):
                yield item, shape, state


def figures(results, lists, pulses):
    """Runs that lost Q, for the lists that must hold; for the lists that
    must flip, the stored states lost under the shape that lost fewest."""
    found = {}
    for item in lists.lists:
        mine = [(shape, state, lost) for (name, shape, state), lost in results.items() if name == item.name]
        if item.expect == "hold":
            found[item.figure] = found.get(item.figure, 0) + sum(1 for _, _, lost in mine if lost)
        else:
            least = min(sum(1 for s, _, lost in mine if s == shape.name and lost) for shape in pulses.shapes)
            found[item.figure] = min(found.get(item.figure, least), least)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hardening.bench",
                                     description="node hits on signoff's extraction of a cell, judged on Q")
    parser.add_argument("--lists", default=os.path.join(HERE, "lists", "dice.toml"))
    parser.add_argument("--pulses", default=os.path.join(HERE, "pulses.toml"))
    args = parser.parse_args(argv)

    try:
        lists, pulses = load_lists(args.lists), load_pulses(args.pulses)
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        with open(environment("SIGNOFF_NETLIST"), encoding="utf-8") as f:
            netlist = f.read()
        header = ".include %s" % environment("SIGNOFF_HEADER")
        check_nodes(netlist, lists)

        results, worst, lines = {}, 0.0, []
        for item, shape, state in runs(lists, pulses):
            hit = even(item.nodes, state, shape, shape.charge)
            where = os.path.join(folder, item.name, shape.name, "q%d" % state)
            outcome = simulate(where, netlist, header, lists, hit, pulses)
            reason = judged(outcome, lists, state, vdd)
            results[(item.name, shape.name, state)] = reason is not None
            worst = max(worst, outcome.worst_error)
            lines.append("%-8s stored %d  %-6s %5.1f fC  %-12s %s" % (
                item.name, state, shape.name, shape.charge * 1e15, "Q lost" if reason else "Q held",
                reason or "", ))
    except (HardeningError, spice.SpiceError, OSError, ValueError) as error:
        print("hardening.bench: %s" % error, file=sys.stderr)
        return 2

    with open(os.path.join(folder, "hits.txt"), "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)
    for name, value in figures(results, lists, pulses).items():
        print("%s = %d" % (name, value))
    print("charge_error_pct = %.3f" % (worst * 100))
    return 0


if __name__ == "__main__":
    sys.exit(main())
