#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import string
import subprocess
import sys
from dataclasses import dataclass, replace

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, REPO)

from char import spice  # noqa: E402

BUILD = os.path.join(REPO, "build", "bench", "dice_write")
DECK = os.path.join(HERE, "dice_write.cir")
EXPORT = os.path.join(REPO, "cells", "export.sh")

CELL = "gentle_dice_1"
PORTS = ("D", "CLK", "NCK", "Q", "VDD", "VSS")


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    drive: float


# drive is the pull-up of sg13g2_inv_2, the weakest D driver the cell
# permits, as the chord resistance from VDD to half supply, so the resistor
# sources less current than the real device at every drop up to VDD/2
CORNERS = (
    Corner("tt", 1.20, 25.0, 1.55e3),
    Corner("ss", 1.08, 125.0, 2.41e3),
)

# stimulus, s and F
TSTART = 200e-12
SLEW = 100e-12
HIGH = 500e-12
SETTLE = 1e-9
CLOAD = 6e-15

# searches
STEPS = 8
WIDTH_FLOOR = 0.15e-6  # wmin of the kit's lv models
DRIVE_FLOOR = 1.0  # ohm
DRIVE_CEILING = 4.0  # times the stated drive

VALUES = ("q_high", "n2_high", "n4_high", "q_low", "n2_low", "n4_low")
DELAYS = ("clkq_rise", "clkq_fall")

NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    """A run that gives no verdict."""


def spice_number(text):
    m = re.match(r"^([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$", text.strip().lower())
    if not m:
        raise BenchError("not a SPICE number: %r" % text)
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def parse_measures(text, required, optional=()):
    wanted = set(required) | set(optional)
    found = {}
    for line in text.splitlines():
        m = MEASURE.match(line)
        if not m or m.group(1).lower() not in wanted:
            continue
        name, value = m.group(1).lower(), m.group(2)
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise BenchError("measure %s is garbled: %s" % (name, line.strip()))
        if name in found:
            raise BenchError("measure %s is printed twice" % name)
        found[name] = float(value)
    missing = [name for name in required if name not in found]
    if missing:
        raise BenchError("missing measure: %s" % ", ".join(missing))
    return found


def written(measures, vdd):
    high = all(measures[name] > 0.9 * vdd for name in ("q_high", "n2_high", "n4_high"))
    low = all(measures[name] < 0.1 * vdd for name in ("q_low", "n2_low", "n4_low"))
    return high, low


# the write gates are the devices gated by CLK (N) and NCK (P)
def simulation_netlist(text):
    header = r"^\.subckt\s+%s\s+%s\s*$" % (CELL, r"\s+".join(PORTS))
    if not re.search(header, text, re.M | re.I):
        raise BenchError("netlist has no line .subckt %s %s" % (CELL, " ".join(PORTS)))
    lines = []
    widths = {"CLK": [], "NCK": []}
    for line in text.splitlines():
        if re.match(r"^M", line, re.I):
            fields = line.split()
            if len(fields) < 6:
                raise BenchError("short device card: %s" % line)
            gate, model = fields[2].upper(), fields[5]
            if gate in widths:
                expected = "sg13_lv_nmos" if gate == "CLK" else "sg13_lv_pmos"
                if model != expected:
                    raise BenchError("write gate on %s is %s, not %s: %s" % (gate, model, expected, line))
                w = re.search(r"\bw=(\S+)", line)
                if not w:
                    raise BenchError("write gate without w=: %s" % line)
                widths[gate].append(spice_number(w.group(1)))
                param = "{wn}" if gate == "CLK" else "{wp}"
                line = line[:w.start()] + "w=" + param + line[w.end():]
            line = "X" + line
        lines.append(line)
    for gate, found in widths.items():
        if len(found) != 2 or found[0] != found[1]:
            raise BenchError("expected two equal write gates on %s, found widths %s" % (gate, found))
    return "\n".join(lines) + "\n", widths["CLK"][0], widths["NCK"][0]


def deck_text(corner, netlist, wn, wp, rdrive):
    models = os.path.join(spice.kit(), "models")
    if not os.path.isfile(os.path.join(models, "cornerMOSlv.lib")):
        raise BenchError("kit corner library missing under %s" % models)
    with open(DECK, encoding="utf-8") as f:
        template = string.Template(f.read())
    return template.substitute(
        corner=corner.name, models=models, netlist=netlist, temp="%g" % corner.temp,
        vdd="%g" % corner.vdd, wn="%.6g" % wn, wp="%.6g" % wp, rdrive="%.6g" % rdrive,
        cload="%g" % CLOAD, tstart="%g" % TSTART, slew="%g" % SLEW, high="%g" % HIGH,
        tjudge="%g" % (TSTART + 2 * SLEW + HIGH + SETTLE))


def simulate(folder, corner, netlist, wn, wp, rdrive):
    output = spice.run(folder, deck_text(corner, netlist, wn, wp, rdrive), "write.cir")
    return parse_measures(output, VALUES, DELAYS)


# first_ok writes and first_fail does not
def bisect(first_ok, first_fail, passes, steps=STEPS):
    ok, fail = first_ok, first_fail
    for step in range(1, steps + 1):
        middle = (ok + fail) / 2
        if passes(middle, step):
            ok = middle
        else:
            fail = middle
    return ok


def corner_result(corner, netlist, wn, wp, search=True):
    base = simulate(os.path.join(BUILD, corner.name, "base"), corner, netlist, wn, wp, corner.drive)
    high, low = written(base, corner.vdd)
    result = {"corner": corner, "high": high, "low": low}
    for name, ok in (("clkq_rise", high), ("clkq_fall", low)):
        if ok and name not in base:
            raise BenchError("missing measure: %s" % name)
        result[name] = base.get(name) if ok else None
    if not search:
        return result

    def drive_passes(rdrive, step):
        folder = os.path.join(BUILD, corner.name, "drive-%d" % step)
        return all(written(simulate(folder, corner, netlist, wn, wp, rdrive), corner.vdd))

    # largest driver resistance that still writes both values
    if high and low:
        ceiling = DRIVE_CEILING * corner.drive
        if drive_passes(ceiling, 0):
            result["drive_largest"], result["drive_above"] = ceiling, True
        else:
            result["drive_largest"] = bisect(corner.drive, ceiling, drive_passes)
    elif drive_passes(DRIVE_FLOOR, 0):
        result["drive_largest"] = bisect(DRIVE_FLOOR, corner.drive, drive_passes)
    else:
        result["drive_largest"] = 0.0

    def width_passes(width, step):
        folder = os.path.join(BUILD, corner.name, "width-%d" % step)
        measures = simulate(folder, corner, netlist, width, width * wp / wn, corner.drive)
        return all(written(measures, corner.vdd))

    # least write-gate width at the stated drive, P scaled with N
    if not (high and low):
        result["width_least"] = None
    elif width_passes(WIDTH_FLOOR, 0):
        result["width_least"], result["width_below"] = WIDTH_FLOOR, True
    else:
        result["width_least"] = bisect(wn, WIDTH_FLOOR, width_passes)
    return result


def ohms(value):
    return "%.0f ohm" % value if value < 1e3 else "%.2f kohm" % (value / 1e3)


def report_line(result, wn):
    corner = result["corner"]
    words = ["%s (%.2f V, %g C):" % (corner.name, corner.vdd, corner.temp)]
    words.append("write 1 %s, write 0 %s," % ("pass" if result["high"] else "FAIL",
                                             "pass" if result["low"] else "FAIL"))
    delays = ["%.0f ps" % (result[name] * 1e12) if result[name] is not None else "-"
              for name in ("clkq_rise", "clkq_fall")]
    words.append("CLK to Q rise %s fall %s," % tuple(delays))
    words.append("drive %s" % ohms(corner.drive))
    if "drive_largest" not in result:
        return " ".join(words)

    above = ">" if result.get("drive_above") else ""
    largest = result["drive_largest"]
    words[-1] += ","
    words.append("largest that writes %s%s (drive margin %s%.2f),"
                 % (above, ohms(largest), above, largest / corner.drive))
    least = result["width_least"]
    if least is None:
        words.append("width margin none")
    elif result.get("width_below"):
        words.append("least write gate N <=%.3fu (width margin >=%.2f)" % (least * 1e6, wn / least))
    else:
        words.append("least write gate N %.3fu (width margin %.2f)" % (least * 1e6, wn / least))
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write bench of %s at tt and ss" % CELL)
    parser.add_argument("--corner", action="append", choices=[c.name for c in CORNERS],
                        help="run only this corner (repeatable)")
    parser.add_argument("--netlist", help="use this LVS-form netlist instead of exporting the schematic")
    parser.add_argument("--drive", type=float, metavar="OHMS",
                        help="driver resistance at every corner instead of the sg13g2_inv_2 figures")
    parser.add_argument("--no-search", action="store_true", help="skip the drive and width margins")
    args = parser.parse_args(argv)
    corners = [c for c in CORNERS if not args.corner or c.name in args.corner]
    if args.drive is not None:
        if not args.drive > 0:
            parser.error("--drive must be a positive resistance")
        corners = [replace(c, drive=args.drive) for c in corners]

    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)
    try:
        if args.netlist:
            source = os.path.abspath(args.netlist)
        else:
            folder = os.path.join(BUILD, "netlist")
            done = subprocess.run([EXPORT, CELL, folder], capture_output=True, text=True)
            if done.returncode != 0:
                raise BenchError("export failed: %s" % done.stderr.strip())
            source = os.path.join(folder, CELL + ".spice")
        with open(source, encoding="utf-8") as f:
            text, wn, wp = simulation_netlist(f.read())
        netlist = os.path.join(BUILD, CELL + "_sim.spice")
        with open(netlist, "w", encoding="utf-8") as f:
            f.write(text)
    except (BenchError, OSError) as e:
        print("run.py: %s" % e, file=sys.stderr)
        return 2

    # two corners at once, each ngspice on one thread
    status = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(corner_result, c, netlist, wn, wp, not args.no_search) for c in corners]
        for corner, job in zip(corners, jobs):
            try:
                result = job.result()
            except (BenchError, spice.SpiceError, OSError) as e:
                print("%s: error: %s" % (corner.name, e))
                status = 2
                continue
            print(report_line(result, wn))
            if not (result["high"] and result["low"]) and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
