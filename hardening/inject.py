import math
import re
from dataclasses import dataclass

from char import spice

from . import HardeningError
from .pulse import check_charge, pwl, written

PORTS = ("D", "CLK", "NCK", "Q", "VDD", "VSS")
MEASURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I | re.M)


@dataclass(frozen=True)
class Hit:
    nodes: tuple
    state: int
    shape: object
    charges: tuple

    def charge(self, node):
        return self.charges[self.nodes.index(node)]


def even(nodes, state, shape, charge):
    return Hit(tuple(nodes), state, shape, (charge,) * len(nodes))


@dataclass(frozen=True)
class Outcome:
    q_before: float
    q_end: float
    levels: dict
    delivered: dict
    worst_error: float


def subcircuit(text, cell):
    """The ports and the body lines of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = number
            break
    if start is None:
        raise HardeningError("the netlist has no .subckt %s" % cell)
    ports = [w for w in lines[start].split()[2:] if "=" not in w]
    for number in range(start + 1, len(lines)):
        if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends":
            return ports, lines[start + 1:number]
    raise HardeningError("subcircuit %s has no .ends" % cell)


def nets(ports, body):
    """Every net of a flat subcircuit, by its lower-case name."""
    found = {p.lower(): p for p in ports}
    for line in body:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind in "xm":
            terminals = words[1:-1]
        elif kind in "rclvi":
            terminals = words[1:3]
        else:
            raise HardeningError("cannot read the card %r" % line)
        for net in terminals:
            found.setdefault(net.lower(), net)
    return found


def check_nodes(text, lists):
    """Every node of every list, and the output, is a net of the cell."""
    ports, body = subcircuit(text, lists.cell)
    known = nets(ports, body)
    wanted = [lists.output] + [node for item in lists.lists for node in item.nodes]
    missing = sorted({node for node in wanted if node.lower() not in known})
    if missing:
        raise HardeningError("subcircuit %s has no node %s" % (lists.cell, ", ".join(missing)))


def hit_subcircuit(text, cell, hit, levels, tolerance, start):
    """A copy of the cell with a metered current source on each hit node,
    each pulling its node away from the level it stores."""
    ports, body = subcircuit(text, cell)
    known = nets(ports, body)
    missing = [node for node in hit.nodes if node.lower() not in known]
    if missing:
        raise HardeningError("subcircuit %s has no node %s" % (cell, ", ".join(missing)))
    lines = [".subckt %s_hit %s" % (cell, " ".join(ports))] + body
    for node in hit.nodes:
        points = written(hit.shape, hit.charge(node), tolerance)
        net = known[node.lower()]
        inner = "hit_%s" % net.lower()
        if inner in known:
            raise HardeningError("subcircuit %s already has a net %s" % (cell, inner))
        if levels[node]:
            lines.append("vhit_%s %s %s 0" % (net.lower(), net, inner))
            lines.append("ihit_%s %s 0 pwl(%s)" % (net.lower(), inner, pwl(points, start)))
        else:
            lines.append("vhit_%s %s %s 0" % (net.lower(), inner, net))
            lines.append("ihit_%s 0 %s pwl(%s)" % (net.lower(), inner, pwl(points, start)))
    lines.append(".ends %s_hit" % cell)
    return "\n".join(lines) + "\n", ports


def deck(title, header, subckt, ports, cell, hit, timing):
    if sorted(p.upper() for p in ports) != sorted(PORTS):
        raise HardeningError("%s has ports %s, not %s" % (cell, " ".join(ports), " ".join(PORTS)))
    bench_nets = {"D": "d", "CLK": "clk", "NCK": "nck", "Q": "q", "VDD": "vdd", "VSS": "0"}
    stored, opposite = ("{vdd}", "0") if hit.state else ("0", "{vdd}")
    close, swap = timing.close, timing.swap
    length = hit.shape.length
    lines = [title, header, subckt,
             "vvdd vdd 0 {vdd}",
             "vd d 0 pwl(0 %s %.6e %s %.6e %s)" % (stored, swap, stored, swap + timing.edge, opposite),
             "vclk clk 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)" % (close, close + timing.edge),
             "vnck nck 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (close, close + timing.edge),
             "xdut %s %s_hit" % (" ".join(bench_nets[p.upper()] for p in ports), cell),
             "cload q 0 %.6e" % timing.load,
             ".tran %.6e %.6e" % (timing.step, timing.end),
             ".meas tran q_before find v(q) at=%.6e" % timing.hit,
             ".meas tran q_end find v(q) at=%.6e" % timing.end]
    for node in hit.nodes:
        net = node.lower()
        lines.append(".meas tran level_%s find v(xdut.%s) at=%.6e" % (net, net, timing.hit))
        lines.append(".meas tran charge_%s integ i(v.xdut.vhit_%s) from=%.6e to=%.6e"
                     % (net, net, timing.hit, timing.hit + length))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measures(text, names):
    found = {}
    for match in MEASURE.finditer(text):
        name = match.group(1).lower()
        if name in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise HardeningError("measure %s is not finite" % name)
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise HardeningError("missing measure: %s" % ", ".join(missing))
    return found


def simulate(folder, netlist, header, lists, hit, pulses, init=False):
    """One hit run, with the delivered charges held to the stated one. The
    study passes init for the kit's start-up file, and under signoff the
    bench leaves it to signoff."""
    timing = pulses.timing
    levels = {node: lists.level(node, hit.state) for node in hit.nodes}
    subckt, ports = hit_subcircuit(netlist, lists.cell, hit, levels, pulses.tolerance, timing.hit)
    title = "%s hit, Q = %d, %s pulse, %s" % (lists.cell, hit.state, hit.shape.name, ", ".join(
        "%s %.4g fC" % (node, hit.charge(node) * 1e15) for node in hit.nodes))
    text = deck(title, header, subckt, ports, lists.cell, hit, timing)
    names = ["q_before", "q_end"] + ["%s_%s" % (kind, node.lower()) for node in hit.nodes
                                     for kind in ("level", "charge")]
    found = measures(spice.run(folder, text, "hit.cir", init), names)
    delivered, worst = {}, 0.0
    for node in hit.nodes:
        delivered[node] = found["charge_%s" % node.lower()]
        off = check_charge(hit.charge(node), delivered[node], pulses.tolerance, "charge delivered into %s in %s"
                           % (node, folder))
        worst = max(worst, abs(off))
    return Outcome(found["q_before"], found["q_end"], {n: found["level_%s" % n.lower()] for n in hit.nodes},
                   delivered, worst)


def judged(outcome, lists, state, vdd):
    """Q at the end of the window against the stored value: None when Q
    held it, else the reason."""
    def reads(volts):
        return 1 if volts > 0.9 * vdd else 0 if volts < 0.1 * vdd else None

    if reads(outcome.q_before) != state:
        return "Q read %.3f V before the hit, not %d" % (outcome.q_before, state)

    # a hit node on the wrong side would be driven the wrong way
    for node, volts in outcome.levels.items():
        if (volts > vdd / 2) != bool(lists.level(node, state)):
            raise HardeningError("%s sat at %.3f V before the hit with Q = %d, against its stored level %d"
                                 % (node, volts, state, lists.level(node, state)))

    if reads(outcome.q_end) != state:
        return "Q read %.3f V at the end of the window" % outcome.q_end
    return None
