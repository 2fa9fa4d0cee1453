"""Wiring capacitance of chosen nets in an extracted subcircuit."""

import argparse
import os
import sys

from legook.netlist import number
from legook.report import report


def wiring_ff(text, cell, nets):
    """{net: fF} summed over the capacitors of the subcircuit that touch each net."""
    totals, inside, found = {net: 0.0 for net in nets}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
            found |= inside
            if inside:
                missing = [net for net in nets if net not in [word.lower() for word in words[2:]]]
                if missing:
                    raise ValueError(f"{cell} has no port {', '.join(missing)}")
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line {line!r} is incomplete")
            for net in {words[1].lower(), words[2].lower()} & set(nets):
                totals[net] += number(words[3]) * 1e15
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--cell", default="legook_core")
    parser.add_argument("--net", action="append", required=True)
    args = parser.parse_args(argv)

    def compute():
        with open(args.netlist) as handle:
            totals = wiring_ff(handle.read(), args.cell, [net.lower() for net in args.net])
        return {f"{net}_wire_ff": total for net, total in totals.items()}

    return report("wirecap", compute)


if __name__ == "__main__":
    sys.exit(main())
