"""Flattening of a SPICE deck into device instances with their top-level nets."""

import re

MOS_MODELS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
HBT_MODELS = {"npn13g2"}
GROUND = {"0", "gnd!"}


class NetlistError(ValueError):
    pass


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def number(text):
    """A SPICE value with its scale suffix (4.7f, 0.4u, 1.2e-11); a trailing unit letter F is allowed."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk]?)f?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _instance(tokens):
    """Split an X line into (name, nets, subcircuit)."""
    positional = [tok for tok in tokens[1:] if "=" not in tok]
    if len(positional) < 2:
        raise NetlistError(f"instance {tokens[0]} has no nets")
    return tokens[0].lower(), [n.lower() for n in positional[:-1]], positional[-1].lower()


def parse(text):
    """Return (subcircuits, top-level instance lines)."""
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            ports = [tok.lower() for tok in tokens[2:] if "=" not in tok]
            current = (tokens[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif head.startswith("x"):
            (current[2] if current is not None else top).append(_instance(tokens))
        elif head == ".control":
            break
    if current is not None:
        raise NetlistError(f".subckt {current[0]} is not closed")
    return subcircuits, top


def devices(text, kinds):
    """Flatten to leaf devices whose model is in kinds: (path, model, [nets])."""
    subcircuits, top = parse(text)
    found = []

    def walk(instances, mapping, prefix, depth):
        if depth > 20:
            raise NetlistError("subcircuit nesting deeper than 20")
        for name, nets, model in instances:
            flat = []
            for net in nets:
                if net in mapping:
                    flat.append(mapping[net])
                elif net in GROUND:
                    flat.append("0")
                else:
                    flat.append(prefix + net)
            path = prefix + name
            if model in kinds:
                found.append((path, model, flat))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{path}: {len(flat)} nets for {len(ports)} ports of {model}")
                walk(body, dict(zip(ports, flat)), path + ".", depth + 1)

    walk(top, {}, "", 0)
    return found


def read_deck(path):
    """A deck's text with its relative .include files inlined, as the simulator reads it."""
    import os

    folder = os.path.dirname(os.path.abspath(path))
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                with open(os.path.join(folder, words[1].strip("'\""))) as included:
                    lines.append(included.read())
            else:
                lines.append(line)
    return "".join(lines)


def node_name(net):
    """Name of a flattened net as ngspice writes it in a raw file."""
    return "0" if net == "0" else f"v({net})" if not re.match(r"^v\(", net) else net
