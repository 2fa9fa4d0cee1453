"""Wiring capacitance of chosen nets, or groups of nets, in an extracted subcircuit."""

import argparse
import os
import sys

from legook.netlist import number
from legook.report import report


def wiring_ff(text, cell, groups):
    """{group: fF} summed over the capacitors of the subcircuit that touch any net of each group.

    groups maps a name to its nets; a plain list of nets makes a group of each. A capacitor
    between two nets of one group counts once.
    """
    if not isinstance(groups, dict):
        groups = {net: [net] for net in groups}
    totals, inside, found, nodes = {name: 0.0 for name in groups}, False, False, set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
            found |= inside
            if inside:
                nodes.update(word.lower() for word in words[2:])
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line {line!r} is incomplete")
            ends = {words[1].lower(), words[2].lower()}
            nodes |= ends
            for name, nets in groups.items():
                if ends & set(nets):
                    totals[name] += number(words[3]) * 1e15
        elif inside:
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    missing = sorted({net for nets in groups.values() for net in nets} - nodes)
    if missing:
        raise ValueError(f"{cell} has no net {', '.join(missing)}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--cell", default="legook_core")
    parser.add_argument("--net", action="append", required=True, help="NET, or NAME=NET,NET,... for a group")
    args = parser.parse_args(argv)

    def compute():
        groups = {}
        for entry in args.net:
            name, _, nets = entry.lower().partition("=")
            groups[name] = nets.split(",") if nets else [name]
        with open(args.netlist) as handle:
            totals = wiring_ff(handle.read(), args.cell, groups)
        return {f"{name}_wire_ff": total for name, total in totals.items()}

    return report("wirecap", compute)


if __name__ == "__main__":
    sys.exit(main())
