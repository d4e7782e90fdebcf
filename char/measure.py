import os
import re
from dataclasses import dataclass
from typing import Callable

import numpy as np

from . import spice

NS, PF, KOHM = 1e-9, 1e-12, 1e3
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
LEAD = 50e-12
HOLD = 1.5e-9


@dataclass
class Task:
    folder: str
    lines: list
    parse: Callable


class Bench:
    """One cell at one corner: the decks of its tables, and how to read them."""

    def __init__(self, cell, corner, grid, netlist, folder):
        self.cell, self.corner, self.grid, self.netlist, self.folder = cell, corner, grid, netlist, folder
        self.vdd = corner.vdd
        self.slews = [slew * NS for slew in grid["slews"]]
        self.loads = [load * PF for load in grid["loads"]]
        marks = grid["thresholds"]
        self.marks = {key: marks[key] / 100 for key in ("input", "output", "slew_lower", "slew_upper")}
        self.pull = grid["disable_pull"] * KOHM

    def node(self, port):
        return re.sub(r"\W", "_", port.lower())

    def rail(self, port):
        return self.vdd if re.fullmatch(r"(?i)vdd|vcc|vpwr", port) else 0.0

    def ramp(self, slew):
        return slew / (self.marks["slew_upper"] - self.marks["slew_lower"])

    def circuit(self, title, inputs, moving=()):
        cell = self.cell
        lines = ["* %s, %s at %s" % (cell.name, title, self.corner.name), *spice.header(self.corner),
                 ".include %s" % self.netlist,
                 "xdut %s %s" % (" ".join(map(self.node, cell.ports)), cell.name)]
        lines += ["v%s %s 0 %.9g" % (self.node(port), self.node(port), self.rail(port)) for port in cell.supplies]
        for pin, level in inputs.items():
            volts = "pwl(0 %.9g 1 %.9g)" % ((self.vdd * level,) * 2) if pin in moving else "%.9g" % (self.vdd * level)
            lines.append("v%s %s 0 %s" % (self.node(pin), self.node(pin), volts))
        return lines

    def control(self, probes):
        return [".option noinit " + OPTIONS, ".control", "set wr_singlescale", "save " + " ".join(probes)]

    def edge(self, level, slew, start):
        ramp = self.ramp(slew)
        points = [(0, level), (start, level), (start + ramp, 1 - level), (start + ramp + 1e-6, 1 - level)]
        return "[ %s ]" % " ".join("%.12g %.9g" % (time, self.vdd * share) for time, share in points)

    # delay, slew and energy over the grid for one case

    def arc(self, case):
        cell, pin = self.cell, self.node(case.output)
        inputs = dict(zip(cell.inputs, case.start))
        related = self.node(case.related)
        lines = self.circuit("%s-%s %s" % (case.related, case.output, case.kind), inputs, [case.related])
        lines += ["cload_%s %s 0 1f" % (pin, pin)]
        for other in cell.outputs:
            if other != case.output:
                lines += ["cload_%s %s 0 %.9g" % (self.node(other), self.node(other), self.loads[0])]
        lead = LEAD
        if case.kind == "three_state_enable":
            # hold the floating output at the other rail for 1.5 ns and let go just before the edge, as signoff's
            # arcs check does. After a hold of microseconds the inner node of the stack sits nearer the output,
            # and gentle_c2_1 then rises from A up to 14 ps later than these tables.
            lead += HOLD
            lines += ["vhold_%s hold_%s 0 pwl(0 0 10p 1m %.12g 1m %.12g 0)" % (pin, pin, HOLD - 20e-12, HOLD - 10e-12),
                      "bhold_%s %s 0 i=v(hold_%s)*(v(%s)-%.9g)" % (pin, pin, pin, pin, self.vdd * (1 - case.edge))]
        if case.kind == "three_state_disable":
            lines += ["rpull_%s %s pull_%s %.9g" % (pin, pin, pin, self.pull),
                      "vpull_%s pull_%s 0 %.9g" % (pin, pin, self.vdd * case.edge)]
        supply = [port for port in cell.supplies if self.rail(port) > 0]
        probes = ["v(%s)" % pin] + ["i(v%s)" % self.node(port) for port in supply]
        lines += self.control(probes)
        points = []
        for slew in self.slews:
            for load in self.loads:
                ramp = self.ramp(slew)
                settle = 0.5 * NS + (8 * self.pull if "disable" in case.kind else 60 * KOHM) * (load + 5e-15)
                stop = lead + ramp + settle
                lines += ["alter @v%s[pwl] = %s" % (related, self.edge(inputs[case.related], slew, lead)),
                          "alter cload_%s = %.9g" % (pin, load),
                          "tran %.6g %.6g 0 %.6g" % (ramp / 50, stop, stop / 400),
                          "wrdata point%d.txt %s" % (len(points), " ".join(probes)), "destroy all"]
                points.append((slew, load))
        lines += ["quit", ".endc"]

        def parse(folder):
            found = {"delay": [], "slew": [], "energy": []}
            for at, (slew, load) in enumerate(points):
                time, volts = spice.waves(os.path.join(folder, "point%d.txt" % at), probes)
                found_at = self._edge(case, time, volts["v(%s)" % pin], lead, self.ramp(slew), folder, at)
                drawn = sum(self.rail(port) * spice.charge(time, volts["i(v%s)" % self.node(port)], lead) for port in supply)
                charged = load * self.vdd ** 2 if case.edge and "disable" not in case.kind else 0.0
                for key, value in zip(("delay", "slew", "energy"), (*found_at, drawn - charged)):
                    found[key].append(value)
            shape = (len(self.slews), len(self.loads))
            return {key: np.array(values).reshape(shape) for key, values in found.items()}

        return Task(os.path.join(self.folder, "%s_%s_%s" % (case.related, case.output, self._name(case))), lines, parse)

    def _name(self, case):
        vector = "".join(map(str, case.start))
        return "%s%s_%s" % (case.kind.replace("three_state_", ""), vector, "rise" if case.edge else "fall")

    def _edge(self, case, time, volts, lead, ramp, folder, at):
        rising = bool(case.edge)
        low, high = (volts[0], self.vdd) if rising else (0.0, volts[0])
        if "disable" in case.kind:
            # the held level sits off its rail by the pull's share of the driver; delay is to 10% of VDD beyond it
            target = volts[0] + (0.1 if rising else -0.1) * self.vdd
        else:
            low, high = 0.0, self.vdd
            target = self.marks["output"] * self.vdd
        reached = volts[-1] >= high - 0.02 * self.vdd if rising else volts[-1] <= low + 0.02 * self.vdd
        lower, upper = (low + (high - low) * self.marks[key] for key in ("slew_lower", "slew_upper"))
        times = [spice.crossing(time, volts, level, rising, lead) for level in (target, lower, upper)]
        if not reached or None in times:
            raise spice.SpiceError("%s: output does not settle in point%d" % (folder, at))
        rose = case.start[self.cell.inputs.index(case.related)] == 0
        delay = times[0] - lead - ramp * (self.marks["input"] if rose else 1 - self.marks["input"])
        slew = abs(times[2] - times[1])
        return delay, slew

    # pin capacitance, as charge over swing

    def capacitance(self, pin, output=False):
        cell, node = self.cell, self.node(pin)
        runs = []
        for vector in cell.vectors():
            levels = dict(zip(cell.inputs, vector))
            if output:
                if cell.level(pin, vector) != "z":
                    continue
                runs += [(levels, level) for level in (0, 1)]
            else:
                runs += [(dict(levels, **{pin: level}), level) for level in (0, 1) if levels[pin] == 0]
        title = "capacitance of %s" % pin
        start = dict(runs[0][0])
        if output:
            lines = self.circuit(title, start) + ["v%s %s 0 pwl(0 0 1 0)" % (node, node)]
        else:
            lines = self.circuit(title, start, [pin])
            lines += ["cload_%s %s 0 %.9g" % (self.node(other), self.node(other), self.loads[0]) for other in cell.outputs]
        probes = ["i(v%s)" % node]
        lines += self.control(probes)
        slew = self.grid["pin_slew"] * NS
        stop = LEAD + self.ramp(slew) + 2 * NS
        for at, (levels, level) in enumerate(runs):
            lines += ["alter v%s = %.9g" % (self.node(other), self.vdd * value)
                      for other, value in levels.items() if other != pin]
            lines += ["alter @v%s[pwl] = %s" % (node, self.edge(level, slew, LEAD)),
                      "tran %.6g %.6g 0 %.6g" % (slew / 50, stop, stop / 400), "wrdata run%d.txt %s" % (at, probes[0]), "destroy all"]
        lines += ["quit", ".endc"]

        def parse(folder):
            found = {0: [], 1: []}
            for at, (_, level) in enumerate(runs):
                time, volts = spice.waves(os.path.join(folder, "run%d.txt" % at), probes)
                found[1 - level].append(abs(spice.charge(time, volts[probes[0]])) / self.vdd)
            return {"rise": float(np.mean(found[1])), "fall": float(np.mean(found[0]))}

        return Task(os.path.join(self.folder, "capacitance_" + pin), lines, parse)

    # leakage in every input state

    def leakage(self):
        cell = self.cell
        vectors = cell.vectors()
        lines = self.circuit("leakage", dict(zip(cell.inputs, vectors[0])))
        lines += ["cload_%s %s 0 %.9g" % (self.node(pin), self.node(pin), self.loads[0]) for pin in cell.outputs]
        lines += [".option noinit " + OPTIONS, ".control"]
        for at, vector in enumerate(vectors):
            lines += ["alter v%s = %.9g" % (self.node(pin), self.vdd * level) for pin, level in zip(cell.inputs, vector)]
            # inputs count too, since gate leakage at a high input is drawn through the pins
            sources = [(port, self.rail(port)) for port in cell.supplies]
            sources += [(pin, self.vdd * level) for pin, level in zip(cell.inputs, vector)]
            watts = " + ".join("-(%.9g) * i(v%s)" % (volts, self.node(port)) for port, volts in sources if volts)
            lines += ["op", "let leak%d = %s" % (at, watts), "print leak%d" % at, "destroy all"]
        lines += ["quit", ".endc"]

        def parse(folder):
            with open(os.path.join(folder, "ngspice.log")) as f:
                values = spice.printed(f.read())
            return {vector: values["leak%d" % at] for at, vector in enumerate(vectors)}

        return Task(os.path.join(self.folder, "leakage"), lines, parse)
