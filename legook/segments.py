"""The core's drawn lines, taken out of its schematic and put back into its split view's extraction."""

import argparse
import sys

from .netlist import NetlistError, number

MODEL = "inductor2"


def _lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _subcircuit(lines, cell):
    """(index of the .subckt line, index of its .ends line)."""
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return start, end


def segments(text, cell):
    """[(name, net_a, net_b, line)] of the line devices in the subcircuit."""
    lines = _lines(text)
    start, end = _subcircuit(lines, cell)
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 5 and words[0][:1] in "Xx" and words[4].lower() == MODEL:
            found.append((words[0], words[1], words[2], line))
    return found


def joined(text, cell):
    """The schematic with each line removed and the nets at its ends joined, named after a port where one is."""
    lines = _lines(text)
    start, end = _subcircuit(lines, cell)
    ports = lines[start].split()[2:]
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    found = segments(text, cell)
    if not found:
        raise NetlistError(f"{cell} holds no {MODEL}")
    for _, a, b, _ in found:
        a, b = find(a), find(b)
        if a != b:
            keep, drop = (b, a) if a not in ports and b in ports else (a, b)
            if drop in ports:
                raise NetlistError(f"a line joins the ports {keep} and {drop}")
            parent[drop] = keep
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 5 and words[0][:1] in "Xx" and words[4].lower() == MODEL:
            continue
        if words and words[0][:1] in "XxCcRrMmQq":
            nodes = [word for word in words[1:] if "=" not in word]
            # the model name is the last word before the parameters
            count = len(nodes) - 1
            words[1:1 + count] = [find(word) for word in words[1:1 + count]]
        body.append(" ".join(words))
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def _bipolars(schematic, cell):
    """{(c, b, e, s): name} of the HBTs one level inside the cell, named as the extraction names them (Xcell1_XQ2)."""
    lines = _lines(schematic)
    start, end = _subcircuit(lines, cell)
    found = {}
    for line in lines[start + 1:end]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or words[0][:1] not in "Xx":
            continue
        instance, nets, model = words[0], words[1:-1], words[-1].lower()
        if model == MODEL or not any(text.lower().split()[:2] == [".subckt", model] for text in lines):
            continue
        inner_start, inner_end = _subcircuit(lines, model)
        ports = lines[inner_start].split()[2:]
        if len(ports) != len(nets):
            raise NetlistError(f"{instance} has {len(nets)} nets and {model} {len(ports)} ports")
        bound = dict(zip(ports, nets))
        for inner in lines[inner_start + 1:inner_end]:
            part = [word for word in inner.split() if "=" not in word]
            if len(part) == 6 and part[0][:1] in "Xx" and part[-1].lower().startswith("npn13g2"):
                nodes = tuple(bound.get(net, f"{instance.lower()}_{net}").lower() for net in part[1:5])
                found[nodes] = f"X{instance[1:]}_{part[0]}"
    return found


def _named(line, bipolars):
    """An extracted HBT line under the schematic's name, where Magic's extraction left a number."""
    words = line.split()
    if len(words) < 6 or words[0][:1] not in "Xx" or not words[5].lower().startswith("npn13g2"):
        return line
    if words[0] in bipolars.values():
        return line
    name = bipolars.get(tuple(word.lower() for word in words[1:5]))
    if name is None:
        raise NetlistError(f"the HBT {words[0]} on {' '.join(words[1:5])} has no match in the schematic")
    return " ".join([name] + words[1:])


def body(name):
    """The split view's label on a line's body, after the line's instance name."""
    return name[1:].lower() + "_body"


def restored(extracted, schematic, cell):
    """The split view's extraction with the lines back in.

    Each marked resistor gives way to the schematic's line between the same nets, and each
    capacitor on a line's body is split into halves at the line's two ends. An HBT whose
    nets moved with the split gets its schematic name back, for the benches' probes.
    """
    found = segments(schematic, cell)
    wanted = {frozenset((a, b)): line for _, a, b, line in found}
    if len(wanted) != len(found):
        raise NetlistError("two lines join the same pair of nets")
    ends = {body(name): (a, b) for name, a, b, _ in found}
    bipolars = _bipolars(schematic, cell)
    lines = _lines(extracted)
    start, end = _subcircuit(lines, cell)
    out, used, bodies = [], set(), set()
    for line in lines[start + 1:end]:
        words = line.split()
        head = words[0] if words else ""
        if head.startswith("Rw"):
            pair = frozenset(words[1:3])
            if pair not in wanted:
                raise NetlistError(f"resistor {head} between {words[1]} and {words[2]} is no drawn line")
            if pair in used:
                raise NetlistError(f"two resistors between {words[1]} and {words[2]}")
            used.add(pair)
            out.append(wanted[pair])
        elif head.startswith("Rfloat") and len(words) > 1 and words[1] in ends:
            continue
        elif head[:1] in "Cc" and len(words) < 4:
            raise NetlistError(f"capacitor line {line!r} is incomplete")
        elif head.startswith("Cw") and ends.keys() & set(words[1:3]):
            bodies |= ends.keys() & set(words[1:3])
            sides = [[(node, 1.0)] if node not in ends else [(one, 0.5) for one in ends[node]] for node in words[1:3]]
            for k, ((p, share_p), (q, share_q)) in enumerate((x, y) for x in sides[0] for y in sides[1]):
                if p != q:
                    out.append(f"{head}_{k} {p} {q} {number(words[3]) * share_p * share_q:.6g}")
        else:
            out.append(_named(line, bipolars))
    missing = [" ".join(sorted(pair)) for pair in wanted if pair not in used]
    if missing:
        raise NetlistError(f"no extracted resistor for the lines between {'; '.join(missing)}")
    unlabelled = sorted(set(ends) - bodies)
    if unlabelled:
        raise NetlistError(f"no extracted capacitance on {', '.join(unlabelled)}")
    return "\n".join(lines[:start + 1] + out + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["join", "restore"])
    parser.add_argument("source", help="the schematic (join) or the split view's extraction (restore)")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="the schematic with its lines, for restore")
    parser.add_argument("--cell", default="legook_core")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        if args.action == "join":
            result = joined(text, args.cell)
        else:
            if not args.schematic:
                raise NetlistError("restore needs --schematic")
            with open(args.schematic) as handle:
                result = restored(text, handle.read(), args.cell)
    except (OSError, NetlistError) as error:
        print(f"segments: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* generated by legook.segments {args.action} from {args.source}\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
