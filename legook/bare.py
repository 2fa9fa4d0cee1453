"""Carrier runs without the blocks that hold still under the carrier.

The DAC and the comparator hold still under the carrier and the data, yet they
cost two thirds of each time point of the transmitter. A carrier run leaves
them out, feeds the DAC's two output currents from ideal sources at the values
that an operating point of the whole circuit gives, and starts Newton from
that operating point's node voltages, since at some corners the bare
transmitter has a second solution with the cells off.
"""

import os
import re

import numpy as np

from . import envelope as env
from .loopgain import deck_body, inline_includes, nodeset_lines, run_ngspice
from .raw import read_raw, vector, RawError

DAC_PORTS = ["code4", "code3", "code2", "code1", "code0", "i_trim", "i_det", "vddl", "vcc", "gnd"]

# bias nodes whose start must match the operating point of the whole transmitter
START_NODES = ["xdut.vb_pa", "xdut.vb_drv", "xdut.vcc_drv", "xdut.vcb", "xdut.i_trim"]
START_TOLERANCE = 5e-3  # volts
SCALES = ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep")

# Only a failed analysis stops a run. An operating point found by the transient
# fallback is the state the chip powers up into, as in every other bench.
STOPS = {"simulation(s) aborted": "an analysis did not converge"}


# NETLISTS

def _dac_nets(words):
    if len(words) != len(DAC_PORTS) + 2:
        raise env.MeasureError(f"the DAC instance {words[0]} has {len(words) - 2} nets, not {len(DAC_PORTS)}")
    return dict(zip(DAC_PORTS, words[1:-1]))


def _split(text):
    """Line numbers of the DAC's instance, there once, and of the comparator's, once or not at all."""
    found = {"legook_dac": [], "legook_comparator": []}
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() in found:
            found[words[-1].lower()].append(index)
    if len(found["legook_dac"]) != 1:
        raise env.MeasureError(f"the circuit must hold one legook_dac, not {len(found['legook_dac'])}")
    if len(found["legook_comparator"]) > 1:
        raise env.MeasureError("the circuit holds more than one legook_comparator")
    return found["legook_dac"][0], (found["legook_comparator"] or [None])[0]


def scope(text):
    """Path prefix of the DAC's instance: the top level, or the one instance of the subcircuit around it."""
    dac, _ = _split(text)
    lines = text.splitlines()
    owner = None
    for line in lines[:dac]:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            owner = words[1]
        elif words[:1] == [".ends"]:
            owner = None
    if owner is None:
        return ""
    users = [line.split()[0].lower() for line in lines
             if line.split() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() == owner]
    if len(users) != 1:
        raise env.MeasureError(f"the subcircuit {owner} around the DAC must be placed once, not {len(users)} times")
    return users[0] + "."


def probes(text):
    """Names of the DAC's two output currents in a run of probed_netlist."""
    prefix = scope(text)
    return tuple(f"i(v.{prefix}vdac_{port})" if prefix else f"i(vdac_{port})" for port in ("trim", "det"))


def left_out_paths(text):
    """Path prefixes of the blocks that the carrier runs leave out."""
    lines = text.splitlines()
    return tuple(f"{scope(text)}{lines[index].split()[0].lower()}." for index in _split(text) if index is not None)


def probed_netlist(text):
    """The transmitter with a 0 V source in each of the DAC's two outputs."""
    dac, _ = _split(text)
    lines = text.splitlines()
    words = lines[dac].split()
    nets = _dac_nets(words)
    inner = [f"{net}_dac" if port in ("i_trim", "i_det") else net for port, net in zip(DAC_PORTS, words[1:-1])]
    lines[dac] = "\n".join([" ".join([words[0]] + inner + [words[-1]]),
                            f"Vdac_trim {nets['i_trim']}_dac {nets['i_trim']} 0",
                            f"Vdac_det {nets['i_det']}_dac {nets['i_det']} 0"])
    return "\n".join(lines) + "\n"


def bare_netlist(text, trim_a, det_a, keep_comparator=False):
    """The circuit without its comparator, its DAC replaced by the two currents it gave.

    Each current flows into its output net, as the probes of probed_netlist read it.
    """
    dac, comparator = _split(text)
    lines = text.splitlines()
    nets = _dac_nets(lines[dac].split())
    lines[dac] = "\n".join([f"Idac_trim {nets['vcc']} {nets['i_trim']} dc {trim_a:.9e}",
                            f"Idac_det {nets['gnd']} {nets['i_det']} dc {det_a:.9e}"])
    if comparator is not None and not keep_comparator:
        del lines[comparator]
    return "\n".join(lines) + "\n"


# OPERATING POINTS

def operating_point(plot, index, left_out):
    """{node: volts} at one point of a DC plot.

    Nodes inside the blocks that the carrier runs leave out, and the probes'
    nets, are left out too.
    """
    found = {}
    for name, values in plot.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name) or re.fullmatch(r"([^()#]+)", name)
        if not match or name in SCALES:
            continue
        node = match.group(1)
        if node != "0" and not node.startswith(left_out) and not node.endswith("_dac"):
            found[node] = float(np.real(values[index]))
    if not found:
        raise RawError("the operating point holds no node voltage")
    return found


def check_start(plot, start, label, nodes=START_NODES):
    """A carrier run must start from the operating point of the whole circuit."""
    for node in nodes:
        if node not in start:
            raise RawError(f"the operating point did not save {node}")
        first = float(np.real(vector(plot, f"v({node})"))[0])
        if abs(first - start[node]) > START_TOLERANCE:
            raise env.MeasureError(f"{label} starts with {node} at {first:.4f} V, "
                                   f"{(first - start[node]) * 1e3:+.1f} mV off the whole circuit's")


# RUNS

class Bench:
    """A bench deck without .control, split into the pieces that each run needs."""

    def __init__(self, deck, header, netlist, folder, root, keep_comparator=False):
        with open(deck) as handle:
            text = handle.read()
        self.title = text.splitlines()[0] + "\n"
        self.body = inline_includes(deck_body(text), root) + "\n"
        self.control = control_section(text)
        self.keep_comparator = keep_comparator
        self.includes = f".include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n"
        with open(netlist) as handle:
            self.cells = handle.read()
        self.folder = folder
        self.root = root
        self.left_out = left_out_paths(self.body)[:1 if keep_comparator else None]
        self.probes = probes(self.body)

    def simulate(self, name, netlist, control):
        """Write NAME.sp, run it and return the plots of NAME.raw, if the run wrote it."""
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(self.title + self.includes + netlist + control)
        raw = os.path.join(self.folder, f"{name}.raw")
        if os.path.exists(raw):
            os.remove(raw)
        run_ngspice(self.folder, f"{name}.sp", f"{name}.log", self.root, STOPS)
        return read_raw(raw) if os.path.exists(raw) else []

    def whole(self, name, control, body=None):
        """The whole circuit with its DAC's outputs probed."""
        return self.simulate(name, probed_netlist(body or self.body), control)

    def currents(self, plot, index=0):
        """The DAC's two output currents at one point of a run of the whole circuit."""
        return tuple(float(np.real(vector(plot, name))[index]) for name in self.probes)

    def carrier(self, name, trim_a, det_a, start, control, nodes=START_NODES):
        """The bare circuit, Newton guided to the whole one's operating point; its transient plot."""
        netlist = self.bare(trim_a, det_a) + nodeset_lines(start)
        found = [plot for label, plot in self.simulate(name, netlist, control) if "transient" in label.lower()]
        if not found:
            raise RawError(f"{name}.raw holds no transient plot")
        check_start(found[-1], start, name, nodes)
        return found[-1]

    def bare(self, trim_a, det_a):
        return bare_netlist(self.body, trim_a, det_a, self.keep_comparator)

    def devices(self, netlist):
        """The cells and a transmitter netlist, for a measure that walks every device."""
        return self.cells + "\n" + netlist


# A PLAIN DECK

def control_section(text):
    """The deck's .control to .endc lines, or an empty string."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not starts:
        return ""
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise env.MeasureError("the deck needs one .control section closed by .endc")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n.end\n"


def initial_solution(log_text):
    """{node: volts} of the first 'Initial Transient Solution' table in an ngspice log."""
    lines = log_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "Initial Transient Solution":
            break
    else:
        raise RawError("the log holds no initial transient solution")
    found = {}
    for line in lines[index + 1:]:
        words = line.split()
        if not words or all(set(word) <= {"-"} for word in words) or words[0] == "Node":
            if found and not words:
                break
            continue
        if len(words) != 2:
            break
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError:
            break
    if not found:
        raise RawError("the initial transient solution is empty")
    return found


def run_deck(bench, nodes):
    """The deck's own control on the bare circuit, from the whole circuit's operating point.

    Returns the bare run's log, for the figures that the control prints.
    """
    if not bench.control:
        raise env.MeasureError("the deck has no .control section")
    control = "\n".join([".control", "set filetype=binary", "save all", "op", "write whole_op.raw", ".endc", ".end"])
    points = [plot for label, plot in bench.whole("whole_op", control + "\n") if "operating" in label.lower()]
    if len(points) != 1:
        raise RawError(f"whole_op.raw holds {len(points)} operating points, not one")
    trim_a, det_a = bench.currents(points[0])
    start = operating_point(points[0], 0, bench.left_out)
    bench.simulate("bare", bench.bare(trim_a, det_a) + nodeset_lines(start), bench.control)
    with open(os.path.join(bench.folder, "bare.log"), errors="replace") as handle:
        log = handle.read()
    first = initial_solution(log)
    for node in nodes:
        if node not in start or node not in first:
            raise RawError(f"node {node} is missing from the operating point or the run's first point")
        if abs(first[node] - start[node]) > START_TOLERANCE:
            raise env.MeasureError(f"the run starts with {node} at {first[node]:.4f} V, "
                                   f"{(first[node] - start[node]) * 1e3:+.1f} mV off the whole circuit's")
    return log


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Run a deck with its DAC, and its comparator, left out")
    parser.add_argument("deck")
    parser.add_argument("--start", required=True, help="nodes, with commas, whose start must match the whole circuit")
    parser.add_argument("--keep-comparator", action="store_true")
    args = parser.parse_args(argv)
    try:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise ValueError(f"{key} is not set")
        bench = Bench(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      os.environ.get("SIGNOFF_DIR", "."), os.getcwd(), args.keep_comparator)
        log = run_deck(bench, [node.strip().lower() for node in args.start.split(",") if node.strip()])
    except (OSError, ValueError) as exc:
        print(f"bare run failed: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
