import itertools
import os

import numpy as np

from . import constraint, measure, spice
from .measure import KOHM, NS, PF, Task

PREAMBLE = 0.5 * NS
SETTLE = 2.0 * NS
SETTLE_PULL = 30 * KOHM
STEPS = 400


class Search(Task):
    """A task that drives its own ngspice session; parse gets the folder and returns the results."""


class Latch(measure.Bench):
    """A latch at one corner: its delay and energy tables, constraint searches, capacitances and leakage."""

    def __init__(self, cell, corner, grid, netlist, folder):
        super().__init__(cell, corner, grid, netlist, folder)
        spec = cell.latch
        self.enable, self.data = spec["enable"], spec["data_in"]
        self.complements = dict(spec.get("complement", {}))
        if set(self.complements.values()) - {self.enable}:
            raise ValueError("%s: only the enable may have a complement" % cell.name)
        self.output = cell.outputs[0]
        self.holding = spec["holding"]
        self.driver = spec["driver"][corner.name] * KOHM
        self.slews = [slew * NS for slew in grid["latch"]["slews"]]
        self.loads = [load * PF for load in grid["latch"]["loads"]]
        rules = grid["constraint"]
        self.rules = {key: rules[key] * NS for key in ("guess", "resolution", "window")}
        self.rules.update({key: (rules[key][0] * NS, *rules[key][1:]) for key in ("narrow", "wide")})
        self.rules.update(slope=rules["slope"], pull=rules["window_pull"] * KOHM,
                          slews=[slew * NS for slew in rules["slews"]])

    # deck and sources

    def deck(self, title, driven):
        cell, data = self.cell, self.node(self.data)
        lines = ["* %s, %s at %s" % (cell.name, title, self.corner.name), *spice.header(self.corner),
                 ".include %s" % self.netlist,
                 "xdut %s %s" % (" ".join(map(self.node, cell.ports)), cell.name)]
        lines += ["v%s %s 0 %.9g" % (self.node(port), self.node(port), self.rail(port)) for port in cell.supplies]
        if driven:
            lines += ["v%s source_%s 0 pwl(0 0 1 0)" % (data, data),
                      "rdriver_%s source_%s %s %.9g" % (data, data, data, self.driver)]
        else:
            lines += ["v%s %s 0 pwl(0 0 1 0)" % (data, data)]
        for pin in (self.enable, *self.complements):
            lines += ["v%s %s 0 pwl(0 0 1 0)" % (self.node(pin), self.node(pin))]
        lines += ["cload_%s %s 0 1f" % (self.node(self.output), self.node(self.output)),
                  ".option noinit " + measure.OPTIONS]
        return lines

    def wave(self, level, events):
        """A source that starts at level and turns over at each (time it crosses the input threshold, slew)."""
        points = [(0.0, level)]
        for middle, slew in sorted(events):
            ramp, share = self.ramp(slew), self.marks["input"]
            start = middle - ramp * (share if level == 0 else 1 - share)
            if start <= points[-1][0]:
                raise ValueError("edges at %.4g s overlap" % middle)
            points += [(start, level), (start + ramp, 1 - level)]
            level = 1 - level
        points.append((points[-1][0] + 1e-3, level))
        return "[ %s ]" % " ".join("%.12g %.9g" % (time, self.vdd * share) for time, share in points)

    def sources(self, data, clock):
        """alter lines for D and the clock pair, each given as (level at the start, events)."""
        waves = {self.node(self.data): self.wave(*data), self.node(self.enable): self.wave(*clock)}
        for pin in self.complements:
            waves[self.node(pin)] = self.wave(1 - clock[0], clock[1])
        return ["alter @v%s[pwl] = %s" % (node, wave) for node, wave in waves.items()]

    def transient(self, sources, load, stop, name, probes, fastest):
        return [*sources, "alter cload_%s = %.9g" % (self.node(self.output), load),
                "tran %.6g %.6g 0 %.6g" % (fastest / 50, stop, stop / STEPS),
                "wrdata %s %s" % (name, " ".join(probes)), "destroy all"]

    def settle(self, load):
        return SETTLE + SETTLE_PULL * load

    def probes(self):
        supply = [port for port in self.cell.supplies if self.rail(port) > 0]
        return ["v(%s)" % self.node(self.output)] + ["i(v%s)" % self.node(port) for port in supply], supply

    # delay, slew and energy tables

    def arc(self, related, edge):
        """Q's edge from D while the latch is open, or from the enable opening onto a new D."""
        out = self.node(self.output)
        probes, supply = self.probes()
        clocked = related == self.enable
        lines = self.deck("%s-%s %s" % (related, self.output, "rise" if edge else "fall"), driven=True)
        lines += [".control", "set wr_singlescale", "save " + " ".join(probes)]
        points = []
        for slew, load in itertools.product(self.slews, self.loads):
            ramp = self.ramp(slew)
            if clocked:
                # close, move D while closed, then open onto it
                lead = PREAMBLE
                middle = lead + ramp * self.marks["input"]
                data = (1 - edge, [(0.2 * NS, self.grid["pin_slew"] * NS)])
                clock = (1, [(0.1 * NS, self.grid["pin_slew"] * NS), (middle, slew)])
            else:
                lead = measure.LEAD
                middle = lead + ramp * (self.marks["input"] if edge else 1 - self.marks["input"])
                data, clock = (1 - edge, [(middle, slew)]), (1, [])
            stop = lead + ramp + self.settle(load)
            name = "point%d.txt" % len(points)
            lines += self.transient(self.sources(data, clock), load, stop, name, probes, ramp)
            points.append((slew, load, lead, middle))
        lines += ["quit", ".endc"]

        def parse(folder):
            found = {"delay": [], "slew": [], "energy": []}
            for at, (slew, load, lead, middle) in enumerate(points):
                time, volts = spice.waves(os.path.join(folder, "point%d.txt" % at), probes)
                delay, transition = self.edge_times(time, volts["v(%s)" % out], edge, lead, folder, at)
                drawn = sum(self.rail(port) * spice.charge(time, volts["i(v%s)" % self.node(port)], lead) for port in supply)
                found["delay"].append(delay - middle)
                found["slew"].append(transition)
                found["energy"].append(drawn - (load * self.vdd ** 2 if edge else 0.0))
            shape = (len(self.slews), len(self.loads))
            return {key: np.array(values).reshape(shape) for key, values in found.items()}

        kind = "rising_edge" if clocked else "combinational"
        return Task(os.path.join(self.folder, "%s_%s_%s_%s" % (related, self.output, kind, "rise" if edge else "fall")),
                    lines, parse)

    def edge_times(self, time, volts, edge, lead, folder, at):
        """(time of the output threshold crossing, slew) of a full-swing edge after lead."""
        rising = bool(edge)
        reached = volts[-1] >= 0.98 * self.vdd if rising else volts[-1] <= 0.02 * self.vdd
        levels = [self.marks[key] * self.vdd for key in ("output", "slew_lower", "slew_upper")]
        times = [spice.crossing(time, volts, level, rising, lead) for level in levels]
        if not reached or None in times:
            raise spice.SpiceError("%s: output does not settle in point%d" % (folder, at))
        return times[0], abs(times[2] - times[1])

    # setup and hold

    def constraint_loads(self, kind):
        """Setup at the least and greatest load, since a slow output may reach its value only to leave it after
        the clock closes. Hold at the least, where a disturbance of the output shows most."""
        return [min(self.loads), max(self.loads)] if kind == "setup" else [min(self.loads)]

    def constraint(self, kind, edge):
        """Setup or hold of D against the closing edge of the enable, for D rising (edge 1) or falling, at every
        slew point. Setup is searched with D behind the driver, hold with D driven directly."""
        rules, setup = self.rules, kind == "setup"
        loads = self.constraint_loads(kind)
        out = self.node(self.output)
        probes = ["v(%s)" % out]
        points = list(itertools.product(range(len(rules["slews"])), range(len(rules["slews"])), range(len(loads))))
        lines = self.deck("%s of %s %s" % (kind, self.data, "rise" if edge else "fall"), driven=setup)
        folder = os.path.join(self.folder, "%s_%s_%s" % (kind, self.data, "rise" if edge else "fall"))

        def run(session, value, data_slew, clock_slew, load):
            ramps = max(self.ramp(data_slew), self.ramp(clock_slew))
            origin = measure.LEAD + ramps + max(0.0, -value)
            data_at, clock_at = (origin, origin + value) if setup else (origin + value, origin)
            stop = max(data_at, clock_at) + ramps + rules["window"] + rules["pull"] * load
            sources = self.sources((1 - edge, [(data_at, data_slew)]), (1, [(clock_at, clock_slew)]))
            name = "run%d.txt" % session.count
            session.command(self.transient(sources, load, stop, name, probes, min(data_slew, clock_slew)))
            _, volts = spice.waves(os.path.join(folder, name), probes)
            os.remove(os.path.join(folder, name))
            if setup:
                return constraint.captured(volts["v(%s)" % out], edge, self.vdd)
            return constraint.kept(volts["v(%s)" % out], 1 - edge, self.vdd)

        def guess(found, point):
            """From the nearest point found, moved by the change in ramp time, or the stated guess."""
            if not found:
                return rules["guess"], [rules["wide"]]
            ramps = [self.ramp(slew) for slew in rules["slews"]]
            nearest = min(found, key=lambda other: (sum(abs(a - b) for a, b in zip(other, point)), other))
            moved = sum(ramps[new] - ramps[old] for new, old in zip(point[:2], nearest[:2]))
            return found[nearest] + (1 if setup else -1) * rules["slope"] * moved, [rules["narrow"], rules["wide"]]

        def parse(folder):
            found, runs = {}, 0
            with spice.Session(folder, lines) as session:
                session.command(["set wr_singlescale", "save " + " ".join(probes)])
                for point in points:
                    data_slew, clock_slew = (rules["slews"][at] for at in point[:2])
                    load = loads[point[2]]
                    start, brackets = guess(found, point)
                    known = {}
                    for width, steps, shifts in brackets:
                        try:
                            found[point] = constraint.search(
                                lambda value: run(session, value, data_slew, clock_slew, load),
                                start, width, steps, rules["resolution"], shifts, known)
                            break
                        except constraint.SearchError as error:
                            missed = error
                    else:
                        raise spice.SpiceError("%s %s of %s at slews %g and %g ns, load %g pF: %s" % (
                            kind, "rise" if edge else "fall", self.data, data_slew / NS, clock_slew / NS,
                            load / PF, missed))
                    runs += len(known)
            size = len(rules["slews"])
            table = np.array([[constraint.worst(found[a, b, c] for c in range(len(loads))) for b in range(size)]
                              for a in range(size)])
            return {"table": table, "runs": runs}

        return Search(folder, None, parse)

    # pin capacitance, as charge over swing

    def capacitance(self):
        """D while open and while holding either level, and the clock pair opening onto the held or a new level and
        closing. The measured edge starts at the end of the preamble."""
        probes = ["i(v%s)" % self.node(pin) for pin in self.cell.inputs]
        slew = self.grid["pin_slew"] * NS
        ramp = self.ramp(slew)
        close, move, measured = (0.1 * NS, slew), (0.25 * NS, slew), (PREAMBLE, slew)
        runs = []
        for held in (0, 1):
            runs += [(self.data, (held, [measured]), (1, [])),
                     (self.data, (held, [measured]), (1, [close])),
                     (self.data, (held, [move, measured]), (1, [close])),
                     (self.enable, (held, []), (1, [close, measured])),
                     (self.enable, (held, [move]), (1, [close, measured])),
                     (self.enable, (held, []), (1, [measured]))]
        lines = self.deck("capacitance", driven=False)
        lines += [".control", "set wr_singlescale", "save " + " ".join(probes)]
        stop = PREAMBLE + ramp + 2 * NS
        for at, (_, data, clock) in enumerate(runs):
            lines += self.transient(self.sources(data, clock), self.loads[0], stop, "run%d.txt" % at, probes, slew)
        lines += ["quit", ".endc"]

        def before(level, events):
            return (level + sum(1 for middle, _ in events if middle < PREAMBLE)) % 2

        def parse(folder):
            found = {pin: {0: [], 1: []} for pin in self.cell.inputs}
            for at, (moved, data, clock) in enumerate(runs):
                time, volts = spice.waves(os.path.join(folder, "run%d.txt" % at), probes)
                if moved == self.data:
                    levels = {self.data: before(*data)}
                else:
                    levels = {self.enable: before(*clock), **{pin: 1 - before(*clock) for pin in self.complements}}
                for pin, level in levels.items():
                    charge = spice.charge(time, volts["i(v%s)" % self.node(pin)], PREAMBLE - ramp)
                    found[pin][1 - level].append(abs(charge) / self.vdd)
            return {pin: {"rise": float(np.mean(edges[1])), "fall": float(np.mean(edges[0]))}
                    for pin, edges in found.items()}

        return Task(os.path.join(self.folder, "capacitance"), lines, parse)

    # leakage in every input and held state

    def states(self):
        found = []
        for data, clock in itertools.product((0, 1), repeat=2):
            for held in ((data,) if clock else (0, 1)):
                found.append((data, clock, held))
        return found

    def when(self, state):
        names = (self.data, self.enable, self.output)
        return "&".join(name if level else "!" + name for name, level in zip(names, state))

    def leakage(self):
        cell, states = self.cell, self.states()
        lines = ["* %s, leakage at %s" % (cell.name, self.corner.name), *spice.header(self.corner),
                 ".include %s" % self.netlist]
        prints = []
        for at, (data, clock, held) in enumerate(states):
            node = {port: "%s_%d" % (self.node(port), at) for port in cell.ports}
            levels = {self.data: data, self.enable: clock, **{pin: 1 - clock for pin in self.complements}}
            lines += ["x%d %s %s" % (at, " ".join(node[port] for port in cell.ports), cell.name)]
            lines += ["v%s %s 0 %.9g" % (node[port], node[port], self.rail(port)) for port in cell.supplies]
            lines += ["v%s %s 0 %.9g" % (node[pin], node[pin], self.vdd * level) for pin, level in levels.items()]
            lines += ["cload_%s %s 0 %.9g" % (node[self.output], node[self.output], self.loads[0])]
            inner = {name: level if held else 1 - level for name, level in self.holding.items()}
            lines += [".nodeset %s" % " ".join("v(x%d.%s)=%.9g" % (at, name, self.vdd * level) for name, level in inner.items())
                      + " v(%s)=%.9g" % (node[self.output], self.vdd * held)]
            sources = [(node[port], self.rail(port)) for port in cell.supplies]
            sources += [(node[pin], self.vdd * level) for pin, level in levels.items()]
            watts = " + ".join("-(%.9g) * i(v%s)" % (volts, name) for name, volts in sources if volts)
            prints += ["let leak%d = %s" % (at, watts), "print leak%d" % at,
                       "let held%d = v(%s)" % (at, node[self.output]), "print held%d" % at]
        lines += [".option noinit " + measure.OPTIONS, ".control", "op", *prints, "quit", ".endc"]

        def parse(folder):
            with open(os.path.join(folder, "ngspice.log")) as f:
                values = spice.printed(f.read())
            found = {}
            for at, state in enumerate(states):
                if abs(values["held%d" % at] - self.vdd * state[2]) > 0.1 * self.vdd:
                    raise spice.SpiceError("%s: the state %s is lost at its operating point" % (folder, self.when(state)))
                found[state] = values["leak%d" % at]
            return found

        return Task(os.path.join(self.folder, "leakage"), lines, parse)
