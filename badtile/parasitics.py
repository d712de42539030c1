"""Coupling capacitance between nets of an extracted netlist: python -m badtile.parasitics NETLIST [NET ...]."""

import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)(?:F)?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def net_of(node):
    # signoff names every extracted piece of a net NET__something
    return node.split("__", 1)[0]


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def coupling(path):
    """Total capacitance in fF between each unordered pair of nets, with the nets sorted in each key."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    totals = {}
    capacitors = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) != 4:
            raise NetlistError(f"{path}:{number}: a capacitor line has a name, two nodes and a value: {line!r}")
        first, second = sorted((net_of(fields[1]), net_of(fields[2])))
        value = farads(fields[3]) * 1e15
        capacitors += 1
        if first != second:
            totals[(first, second)] = totals.get((first, second), 0.0) + value
    if not capacitors:
        raise NetlistError(f"{path} holds no capacitor; was it extracted with parasitics?")
    return totals


def between(totals, first, second):
    return totals.get(tuple(sorted((first, second))), 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badtile.parasitics")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="only pairs with one of these nets (default: every pair)")
    args = parser.parse_args(argv)
    try:
        totals = coupling(args.netlist)
    except NetlistError as error:
        print(f"badtile.parasitics: {error}", file=sys.stderr)
        return 1
    nets = sorted({net for pair in totals for net in pair})
    unknown = [net for net in args.nets if net not in nets]
    if unknown:
        print(f"badtile.parasitics: no capacitance on {', '.join(unknown)} in {args.netlist}", file=sys.stderr)
        return 1
    for first, second in combinations(nets, 2):
        if args.nets and first not in args.nets and second not in args.nets:
            continue
        print(f"{first} {second} {between(totals, first, second):.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
