import argparse
import re
import sys

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
USAGE = "Cell instance report:"
USAGE_ROW = re.compile(r"^\s+(\S+)\s+(\d+)\s+[\d.]+\s*$")

TAPS = {"gentle_tap"}
FILLS = {"gentle_fill_1"}


class LogError(Exception):
    pass


def parse(text):
    violations = []
    routed = False
    masters = {}
    in_usage = False
    for line in text.splitlines():
        if line.strip() == ROUTED:
            routed = True
        match = VIOLATIONS.match(line)
        if match:
            violations.append(int(match.group(1)))
        if line.strip() == USAGE:
            in_usage = True
            masters = {}
            continue
        if in_usage:
            row = USAGE_ROW.match(line)
            if row:
                masters[row.group(1)] = int(row.group(2))
            else:
                in_usage = False

    if not violations:
        raise LogError("no detailed-route iteration (DRT-0199)")
    if not routed:
        raise LogError("detailed routing did not complete (no DRT-0198)")
    if not masters:
        raise LogError("no cell instance report (report_cell_usage -verbose)")
    return masters, violations


def groups(masters):
    found = {"gentle cells": {}, "kit cells": {}, "taps": {}, "fill": {}, "other": {}}
    for name, count in masters.items():
        if name in TAPS:
            group = "taps"
        elif name in FILLS:
            group = "fill"
        elif name.startswith("gentle_"):
            group = "gentle cells"
        elif name.startswith("sg13g2_"):
            group = "kit cells"
        else:
            group = "other"
        found[group][name] = count
    return found


def summary(masters, violations):
    lines = [f"block: {sum(masters.values())} instances"]
    for group, members in groups(masters).items():
        if members:
            detail = ", ".join(f"{count} {name}" for name, count in members.items())
            lines.append(f"  {group:13s}{sum(members.values()):5d}  ({detail})")
    passes = ", ".join(str(count) for count in violations)
    lines.append(f"block: {violations[-1]} detailed-route violations after "
                 f"{len(violations)} iterations ({passes})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a routed block's cell counts and routing violations.")
    parser.add_argument("log", nargs="?", default="build/block/first.log")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            text = handle.read()
        masters, violations = parse(text)
    except OSError as error:
        print(f"block: {args.log}: {error.strerror}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"block: {args.log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(masters, violations)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
