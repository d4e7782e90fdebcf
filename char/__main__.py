import argparse
import concurrent.futures
import os
import re
import sys
import time
import tomllib
from typing import NamedTuple

from . import latch, liberty, logic, measure, spice

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


class Table(NamedTuple):
    corner: str
    cell: str
    kind: str
    # the arc's case, the pin of a capacitance, or the data edge of a setup
    # or hold search; None for a latch's capacitance and for leakage
    item: object = None


def load(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def ports(netlist, name):
    with open(netlist) as f:
        found = re.search(r"(?im)^\.subckt\s+%s\s+(.*)$" % re.escape(name), f.read())
    if not found:
        raise spice.SpiceError("%s has no .subckt %s" % (netlist, name))
    return found[1].split()


def area(lef, name):
    with open(lef) as f:
        text = f.read()
    found = re.search(r"MACRO\s+%s\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(name), text, re.S)
    if not found:
        raise spice.SpiceError("%s has no SIZE for %s" % (lef, name))
    return round(float(found[1]) * float(found[2]), 6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="char", description="characterise cells into Liberty, one library per corner")
    parser.add_argument("cells", nargs="*", help="cells of char/cells.toml (default: all)")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: all)")
    parser.add_argument("--limits", default="signoff/gentle.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="views/lef")
    parser.add_argument("--build", default="build/char")
    parser.add_argument("--out", default="views/lib")
    parser.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1))
    args = parser.parse_args(argv)

    grid, described = load(os.path.join(HERE, "grid.toml")), load(os.path.join(HERE, "cells.toml"))
    names = args.cells or list(described)
    if unknown := [name for name in names if name not in described]:
        parser.error("not in char/cells.toml: %s" % " ".join(unknown))
    corners = [corner for corner in spice.corners(os.path.join(ROOT, args.limits))
               if not args.corner or corner.name in args.corner]
    if not corners:
        parser.error("no such corner in %s" % args.limits)

    started = time.time()
    try:
        cells, netlists = {}, {}
        for name in names:
            netlists[name] = os.path.abspath(os.path.join(ROOT, args.netlists, name + ".spice"))
            size = area(os.path.join(ROOT, args.lef, name + ".lef"), name)
            cells[name] = logic.Cell(name, described[name], ports(netlists[name], name), size)

        # every table of every corner, then the libraries
        tasks, benches = {}, {}
        for corner in corners:
            for name, cell in cells.items():
                folder = os.path.abspath(os.path.join(ROOT, args.build, corner.name, name))
                if cell.latch:
                    bench = benches[corner.name, name] = latch.Latch(cell, corner, grid, netlists[name], folder)
                    for kind in ("setup", "hold"):
                        for edge in (1, 0):
                            tasks[Table(corner.name, name, kind, edge)] = bench.constraint(kind, edge)
                    for related in (bench.data, bench.enable):
                        for edge in (1, 0):
                            tasks[Table(corner.name, name, "arc", (related, edge))] = bench.arc(related, edge)
                    tasks[Table(corner.name, name, "capacitance")] = bench.capacitance()
                    tasks[Table(corner.name, name, "leakage")] = bench.leakage()
                    continue
                bench = measure.Bench(cell, corner, grid, netlists[name], folder)
                tasks[Table(corner.name, name, "leakage")] = bench.leakage()
                for pin in cell.inputs:
                    tasks[Table(corner.name, name, "capacitance", pin)] = bench.capacitance(pin)
                for pin in cell.off:
                    tasks[Table(corner.name, name, "capacitance", pin)] = bench.capacitance(pin, output=True)
                for case in cell.cases():
                    tasks[Table(corner.name, name, "arc", case)] = bench.arc(case)

        def one(task):
            began = time.time()
            if not isinstance(task, latch.Search):
                spice.run(task.folder, spice.deck(task.lines))
            return task.parse(task.folder), time.time() - began

        # the searches are the longest tables, so they start first
        order = sorted(tasks, key=lambda key: not isinstance(tasks[key], latch.Search))
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {key: pool.submit(one, tasks[key]) for key in order}
            done = {key: futures[key].result() for key in tasks}
        results = {key: found for key, (found, _) in done.items()}
    except (spice.SpiceError, OSError, ValueError) as error:
        print("char: %s" % error, file=sys.stderr)
        return 1

    os.makedirs(os.path.join(ROOT, args.out), exist_ok=True)
    for corner in corners:
        library = "gentle_%s" % corner.name
        sources = [os.path.relpath(netlists[name], ROOT) for name in cells]
        lines = liberty.header(library, corner, grid, sources, any(cell.latch for cell in cells.values()))
        for name, cell in cells.items():
            mine = {key: value for key, value in results.items() if key.corner == corner.name and key.cell == name}
            arcs = {key.item: value for key, value in mine.items() if key.kind == "arc"}
            leakage = mine[Table(corner.name, name, "leakage")]
            if cell.latch:
                constraints = {(key.kind, key.item): value for key, value in mine.items()
                               if key.kind in ("setup", "hold")}
                lines += liberty.latch_group(cell, grid, arcs, constraints, leakage,
                                             mine[Table(corner.name, name, "capacitance")],
                                             benches[corner.name, name].when)
                continue
            capacitance = {key.item: value for key, value in mine.items() if key.kind == "capacitance"}
            lines += liberty.cell_group(cell, grid, arcs, leakage, capacitance)
        lines += ["}"]
        path = os.path.join(ROOT, args.out, library + ".lib")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        print("char: wrote %s" % os.path.relpath(path, ROOT))
    for name in cells:
        spent = [seconds for key, (_, seconds) in done.items() if key.cell == name]
        runs = sum(found["runs"] for key, (found, _) in done.items()
                   if key.cell == name and key.kind in ("setup", "hold"))
        print("char: %s: %d tables, %.0f core-s%s" % (name, len(spent), sum(spent),
                                                    ", %d search runs" % runs if runs else ""))
    print("char: %d tables in %.0f s on %d workers" % (len(tasks), time.time() - started, args.jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
