#!/usr/bin/env python3
"""Verilog models with specify blocks, written from a Liberty library.

Each path delay is the table value at the middle index point of its arc
(the fourth slew and load of a 7 by 7 table, the third of a 5 by 5 one).
A latch's setup and hold limits are the largest entries of their tables."""
import argparse
import os
import re
import sys

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class LibertyError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return TOKEN.findall(text)


def parse(text):
    """A tree of groups: {'kind', 'args', 'attrs', 'groups'}."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("unexpected end of file")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"expected {expected!r}, found {word!r}")
        position += 1
        return word

    def arguments():
        take("(")
        values = []
        while words[position] != ")":
            word = take()
            if word != ",":
                values.append(word.strip('"'))
            if position >= len(words):
                raise LibertyError("unclosed argument list")
        take(")")
        return values

    def group(kind, args):
        node = {"kind": kind, "args": args, "attrs": {}, "groups": []}
        while True:
            if position >= len(words):
                raise LibertyError(f"group {kind} is not closed")
            word = take()
            if word == "}":
                return node
            if word in "{}();:,":
                raise LibertyError(f"unexpected {word!r} in {kind}")
            following = words[position] if position < len(words) else ""
            if following == ":":
                take(":")
                value = take()
                take(";")
                node["attrs"][word] = value.strip('"')
            elif following == "(":
                values = arguments()
                if position < len(words) and words[position] == "{":
                    take("{")
                    node["groups"].append(group(word, values))
                else:
                    if position < len(words) and words[position] == ";":
                        take(";")
                    node["attrs"][word] = values
            else:
                raise LibertyError(f"cannot read {word!r} in {kind}")

    kind = take()
    args = arguments()
    take("{")
    library = group(kind, args)
    if kind != "library":
        raise LibertyError(f"the file holds a {kind} group, not a library")
    if position != len(words):
        raise LibertyError("text after the library group")
    return library


def children(node, kind):
    return [g for g in node["groups"] if g["kind"] == kind]


def entries(table):
    """The rows of a table's values, in ns."""
    try:
        rows = [[float(v) for v in row.split(",")] for row in table["attrs"].get("values", [])]
    except ValueError:
        raise LibertyError(f"table {table['kind']} holds a value that is not a number")
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"table {table['kind']} has no rectangular values")
    return rows


def middle(table):
    """The value at the middle index point of a table, in ns."""
    rows = entries(table)
    return rows[len(rows) // 2][len(rows[0]) // 2]


EDGES = {"rising": "posedge", "falling": "negedge"}


def limits(pin, name):
    """$setuphold, $setup or $hold lines for the constraints of an input pin, at the largest entry of each."""
    found = {}
    for timing in children(pin, "timing"):
        kind, _, edge = timing["attrs"].get("timing_type", "").partition("_")
        if kind not in ("setup", "hold"):
            continue
        if edge not in EDGES:
            raise LibertyError(f"{name}: {kind} of {pin['args'][0]} is against a {edge or 'missing'} edge")
        tables = [table for kind_ in ("rise_constraint", "fall_constraint") for table in children(timing, kind_)]
        if not tables:
            raise LibertyError(f"{name}: {kind} of {pin['args'][0]} has no constraint table")
        clock = f"{EDGES[edge]} {timing['attrs'].get('related_pin')}"
        found.setdefault(clock, {})[kind] = max(value for table in tables for row in entries(table) for value in row)
    data = pin["args"][0]
    for clock, kinds in found.items():
        if len(kinds) == 2:
            yield f"    $setuphold({clock}, {data}, {kinds['setup']:.4f}, {kinds['hold']:.4f});"
        elif "setup" in kinds:
            yield f"    $setup({data}, {clock}, {kinds['setup']:.4f});"
        else:
            yield f"    $hold({clock}, {data}, {kinds['hold']:.4f});"


def storage(cell, name):
    """reg and always lines for a latch group, and the pin that it stores."""
    latches = children(cell, "latch")
    if not latches:
        return [], None
    if len(latches) > 1 or children(cell, "ff"):
        raise LibertyError(f"{name} has more than one storage group")
    latch = latches[0]
    states, attrs = latch["args"], latch["attrs"]
    if not states or "enable" not in attrs or "data_in" not in attrs:
        raise LibertyError(f"{name}: a latch needs its state, enable and data_in")
    enable, data = expression(attrs["enable"]), expression(attrs["data_in"])
    lines = [f"  reg {states[0]};", "  always @(*)", f"    if ({enable}) {states[0]} = {data};"]
    used = " ".join(pin["attrs"].get(key, "") for pin in children(cell, "pin") for key in ("function", "three_state"))
    if len(states) > 1 and re.search(rf"\b{re.escape(states[1])}\b", used):
        lines.append(f"  wire {states[1]} = ~{states[0]};")
    return lines, attrs["data_in"] if re.fullmatch(r"\w+", attrs["data_in"]) else None


def expression(function):
    """A Liberty boolean function as a Verilog expression."""
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    text = re.sub(r"(?<=[\w)])\s+(?=[\w(~])", " & ", text)
    if not re.fullmatch(r"[\w\s~&|^()']+", text):
        raise LibertyError(f"function {function!r} cannot be written as Verilog")
    return text


def delays(timings, kinds):
    found = {}
    for timing in timings:
        for kind in kinds:
            tables = children(timing, kind)
            if tables:
                found[kind] = middle(tables[0])
    missing = [k for k in kinds if k not in found]
    if missing:
        raise LibertyError(f"arc from {timings[0]['attrs'].get('related_pin')} lacks {', '.join(missing)}")
    return [found[k] for k in kinds]


def module(cell, source="the library"):
    name = cell["args"][0]
    pins = children(cell, "pin")
    inputs = [p["args"][0] for p in pins if p["attrs"].get("direction") == "input"]
    outputs = [p for p in pins if p["attrs"].get("direction") == "output"]
    lines = [f"// {name}, written by views/verilog/from_liberty.py from {source}; do not edit",
             f"module {name} ({', '.join([p['args'][0] for p in outputs] + inputs)});"]
    if outputs:
        lines.append(f"  output {', '.join(p['args'][0] for p in outputs)};")
    if inputs:
        lines.append(f"  input {', '.join(inputs)};")
    stored, data = storage(cell, name)
    lines += stored
    paths = []
    for pin in outputs:
        out = pin["args"][0]
        if "function" not in pin["attrs"]:
            raise LibertyError(f"{name} pin {out} has no function")
        value = expression(pin["attrs"]["function"])
        if "three_state" in pin["attrs"]:
            off = expression(pin["attrs"]["three_state"])
            lines.append(f"  assign {out} = ({off}) ? 1'bz : ({value});")
        else:
            lines.append(f"  assign {out} = {value};")
        by_pin = {}
        for timing in children(pin, "timing"):
            by_pin.setdefault(timing["attrs"].get("related_pin"), []).append(timing)
        for related, timings in by_pin.items():
            kind = {}
            for timing in timings:
                kind.setdefault(timing["attrs"].get("timing_type", "combinational"), []).append(timing)
            # an enable pin alone has only three-state arcs, whose enable
            # delays then stand for its 01 and 10 transitions too
            driven = [t for k, ts in kind.items() if not k.startswith("three_state") for t in ts]
            rise, fall = delays(driven or kind.get("three_state_enable", []) or timings, ["cell_rise", "cell_fall"])
            if "three_state_enable" in kind or "three_state_disable" in kind:
                for needed in ("three_state_enable", "three_state_disable"):
                    if needed not in kind:
                        raise LibertyError(f"{name}: no {needed} arc from {related} to {out}")
                on_rise, on_fall = delays(kind["three_state_enable"], ["cell_rise", "cell_fall"])
                off_rise, off_fall = delays(kind["three_state_disable"], ["cell_rise", "cell_fall"])
                # 01, 10, 0z, z1, 1z, z0
                values = [rise, fall, off_rise, on_rise, off_fall, on_fall]
            else:
                values = [rise, fall]
            edge = [EDGES[k.split("_")[0]] for k in kind if k in ("rising_edge", "falling_edge")]
            if edge:
                target = f"({out} +: {data})" if data else out
                paths.append(f"    ({edge[0]} {related} => {target}) = ({', '.join(f'{v:.4f}' for v in values)});")
            else:
                paths.append(f"    ({related} => {out}) = ({', '.join(f'{v:.4f}' for v in values)});")
    for pin in pins:
        if pin["attrs"].get("direction") == "input":
            paths += limits(pin, name)
    if paths:
        lines += ["  specify", *paths, "  endspecify"]
    lines.append("endmodule")
    return name, "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("liberty")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    try:
        with open(args.liberty) as f:
            library = parse(f.read())
        cells = children(library, "cell")
        if not cells:
            raise LibertyError("the library has no cell")
        written = [module(cell, args.liberty) for cell in cells]
    except (OSError, LibertyError) as error:
        print(f"from_liberty: {args.liberty}: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.outdir, exist_ok=True)
    for name, text in written:
        with open(os.path.join(args.outdir, f"{name}.v"), "w") as f:
            f.write(f"`timescale 1ns/1ps\n{text}")
    print(f"from_liberty: {len(written)} modules from {args.liberty}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
