#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coupling.py: capacitance between two nets of a netlist
# ------------------------------------------------------------------------------
"""Sums the capacitors joining two nets of an extracted SPICE netlist and
prints the total as coupling_ff. With --max-ff it exits 1 above that bound.

Magic writes only the coupling capacitors that it extracts, so two nets with
none between them are reported as none extracted, which is within any bound.
A netlist that holds no capacitor at all was not extracted for capacitance
and fails with exit status 2, as a missing net or an unreadable line does."""

import argparse
import re
import sys
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnuma]?)(?:f|F)?$", re.IGNORECASE)


class CouplingError(ValueError):
    """A netlist that cannot be read, or nets that it does not hold."""


def farads(text, where):
    match = VALUE.match(text.lower())
    if not match or match.group(2) == "meg":
        raise CouplingError(f"{where}: capacitance {text!r} not understood")
    return float(match.group(1)) * SCALES[match.group(2)]


def coupling(text, first, second):
    """Total capacitance (F) of the C elements between first and second."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets, total, found, capacitors = set(), 0.0, False, 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            if words and words[0].lower() == ".subckt":
                nets.update(words[2:])
            continue
        nets.update(word for word in words[1:3])
        if words[0][0] in "cC":
            if len(words) < 4:
                raise CouplingError(f"line {number}: capacitor {words[0]} has {len(words) - 1} fields")
            capacitors += 1
            ends = {words[1], words[2]}
            if ends == {first, second}:
                total += farads(words[3], f"line {number}")
                found = True
    missing = [net for net in (first, second) if net not in nets]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in the netlist")
    if not capacitors:
        raise CouplingError("the netlist holds no capacitor")
    return total, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--max-ff", type=float)
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise CouplingError(f"{args.netlist}: no such file")
        total, found = coupling(args.netlist.read_text(errors="replace"), args.first, args.second)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    if not found:
        print(f"coupling: none extracted between {args.first} and {args.second}")
        return 0
    total_ff = total * 1e15
    print(f"coupling_ff = {total_ff:.4g}")
    if args.max_ff is not None and total_ff > args.max_ff:
        print(f"coupling: {total_ff:.4g} fF between {args.first} and {args.second}, above {args.max_ff:g} fF",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
