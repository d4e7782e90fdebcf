import tomllib
from dataclasses import dataclass

from . import HardeningError
from .pulse import Shape

PS, NS, FC, FF = 1e-12, 1e-9, 1e-15, 1e-15

RUN_KEYS = {"step_ps": PS, "close_ns": NS, "swap_ns": NS, "hit_ns": NS, "window_ns": NS,
            "edge_ps": PS, "load_ff": FF}
SHAPE_KEYS = {"rise_ps": PS, "fall_ps": PS, "charge_fc": FC, "ceiling_fc": FC}
EXPECTS = ("hold", "flip")


@dataclass(frozen=True)
class Timing:
    step: float
    close: float
    swap: float
    hit: float
    window: float
    edge: float
    load: float

    @property
    def end(self):
        return self.hit + self.window


@dataclass(frozen=True)
class Pulses:
    timing: Timing
    tolerance: float
    steps: int
    shapes: tuple


@dataclass(frozen=True)
class NodeList:
    name: str
    nodes: tuple
    expect: str
    figure: str
    cite: str


@dataclass(frozen=True)
class Lists:
    cell: str
    output: str
    stored: dict
    lists: tuple

    def level(self, node, state):
        """A node's stored level while the output holds state."""
        return self.stored[node] if state else 1 - self.stored[node]


def read(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise HardeningError("%s: not TOML: %s" % (path, e))
    except OSError as e:
        raise HardeningError("%s: %s" % (path, e.strerror or e))


def table(data, key, path, where=""):
    value = data.get(key)
    if not isinstance(value, dict):
        raise HardeningError("%s: %s[%s] is missing or not a table" % (path, where, key))
    return value


def only(data, keys, path, where):
    unknown = sorted(set(data) - set(keys))
    if unknown:
        raise HardeningError("%s: unknown key %s in %s" % (path, ", ".join(unknown), where))


def positive(data, key, path, where, kind=(int, float)):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, kind) or not value > 0:
        raise HardeningError("%s: %s in %s must be a positive number, not %r" % (path, key, where, value))
    return value


def text(data, key, path, where):
    value = data.get(key)
    if not isinstance(value, str) or not value.strip():
        raise HardeningError("%s: %s in %s must be a non-empty string" % (path, key, where))
    return value


def load_pulses(path):
    data = read(path)
    only(data, ("run", "pwl", "shape"), path, "the file")

    run = table(data, "run", path)
    only(run, list(RUN_KEYS) + ["tolerance_pct", "steps"], path, "[run]")
    timing = Timing(*(positive(run, key, path, "[run]") * scale for key, scale in RUN_KEYS.items()))
    if not (timing.close + timing.edge < timing.swap and timing.swap + timing.edge < timing.hit):
        raise HardeningError("%s: [run] must close, then swap D, then hit, each after the last edge" % path)
    tolerance = positive(run, "tolerance_pct", path, "[run]") / 100
    steps = positive(run, "steps", path, "[run]", int)

    pwl = table(data, "pwl", path)
    only(pwl, ("corners", "span"), path, "[pwl]")
    corners = positive(pwl, "corners", path, "[pwl]", int)
    span = positive(pwl, "span", path, "[pwl]")

    entries = data.get("shape")
    if not isinstance(entries, list) or not entries:
        raise HardeningError("%s: no [[shape]]" % path)
    shapes = []
    for number, entry in enumerate(entries, 1):
        where = "[[shape]] %d" % number
        if not isinstance(entry, dict):
            raise HardeningError("%s: %s is not a table" % (path, where))
        only(entry, list(SHAPE_KEYS) + ["name", "source", "reason"], path, where)
        name = text(entry, "name", path, where)
        if "source" not in entry and "reason" not in entry:
            raise HardeningError("%s: shape %s gives neither its source nor its reason" % (path, name))
        rise, fall, charge, ceiling = (positive(entry, key, path, where) * scale for key, scale in SHAPE_KEYS.items())
        if not rise < fall:
            raise HardeningError("%s: shape %s rises slower than it falls" % (path, name))
        shapes.append(Shape(name, rise, fall, charge, ceiling, corners, span))
    names = [s.name for s in shapes]
    if len(set(names)) != len(names):
        raise HardeningError("%s: shape names repeat: %s" % (path, " ".join(names)))
    last = max(s.length for s in shapes)
    if timing.hit + last > timing.end:
        raise HardeningError("%s: the window ends before the longest pulse" % path)
    return Pulses(timing, tolerance, steps, tuple(shapes))


def load_lists(path):
    data = read(path)
    only(data, ("cell", "output", "stored", "list", "handcheck"), path, "the file")
    cell = text(data, "cell", path, "the file")
    output = text(data, "output", path, "the file")

    stored = table(data, "stored", path)
    for node, level in stored.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise HardeningError("%s: stored level of %s must be 0 or 1, not %r" % (path, node, level))

    entries = data.get("list")
    if not isinstance(entries, list) or not entries:
        raise HardeningError("%s: no [[list]]" % path)
    lists = []
    for number, entry in enumerate(entries, 1):
        where = "[[list]] %d" % number
        if not isinstance(entry, dict):
            raise HardeningError("%s: %s is not a table" % (path, where))
        only(entry, ("nodes", "expect", "figure", "cite"), path, where)
        nodes = entry.get("nodes")
        if (not isinstance(nodes, list) or not nodes or not all(isinstance(n, str) and n for n in nodes)
                or len(set(nodes)) != len(nodes)):
            raise HardeningError("%s: nodes in %s must be distinct node names" % (path, where))
        for node in nodes:
            if node not in stored:
                raise HardeningError("%s: node %s in %s has no stored level" % (path, node, where))
        expect = text(entry, "expect", path, where)
        if expect not in EXPECTS:
            raise HardeningError("%s: expect in %s must be one of %s" % (path, where, ", ".join(EXPECTS)))
        lists.append(NodeList("_".join(nodes).lower(), tuple(nodes), expect,
                              text(entry, "figure", path, where), text(entry, "cite", path, where)))
    names = [item.name for item in lists]
    if len(set(names)) != len(names):
        raise HardeningError("%s: a node list is given twice" % path)
    return Lists(cell, output, dict(stored), tuple(lists))
