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


def bare_netlist(text, trim_a, det_a):
    """The transmitter without its comparator, its DAC replaced by the two currents it gave.

    Each current flows into its output net, as the probes of probed_netlist read it.
    """
    dac, comparator = _split(text)
    lines = text.splitlines()
    nets = _dac_nets(lines[dac].split())
    lines[dac] = "\n".join([f"Idac_trim {nets['vcc']} {nets['i_trim']} dc {trim_a:.9e}",
                            f"Idac_det {nets['gnd']} {nets['i_det']} dc {det_a:.9e}"])
    if comparator is not None:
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

    def __init__(self, deck, header, netlist, folder, root):
        with open(deck) as handle:
            text = handle.read()
        self.title = text.splitlines()[0] + "\n"
        self.body = inline_includes(deck_body(text), root) + "\n"
        self.includes = f".include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n"
        with open(netlist) as handle:
            self.cells = handle.read()
        self.folder = folder
        self.root = root
        self.left_out = left_out_paths(self.body)
        self.probes = probes(self.body)

    def simulate(self, name, netlist, control):
        """Write NAME.sp, run it and return the plots of NAME.raw."""
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(self.title + self.includes + netlist + control)
        raw = os.path.join(self.folder, f"{name}.raw")
        if os.path.exists(raw):
            os.remove(raw)
        run_ngspice(self.folder, f"{name}.sp", f"{name}.log", self.root, STOPS)
        return read_raw(raw)

    def whole(self, name, control):
        """The whole circuit with its DAC's outputs probed."""
        return self.simulate(name, probed_netlist(self.body), control)

    def currents(self, plot, index=0):
        """The DAC's two output currents at one point of a run of the whole circuit."""
        return tuple(float(np.real(vector(plot, name))[index]) for name in self.probes)

    def carrier(self, name, trim_a, det_a, start, control, nodes=START_NODES):
        """The bare circuit, Newton guided to the whole one's operating point; its transient plot."""
        netlist = bare_netlist(self.body, trim_a, det_a) + nodeset_lines(start)
        found = [plot for label, plot in self.simulate(name, netlist, control) if "transient" in label.lower()]
        if not found:
            raise RawError(f"{name}.raw holds no transient plot")
        check_start(found[-1], start, name, nodes)
        return found[-1]

    def devices(self, netlist):
        """The cells and a transmitter netlist, for a measure that walks every device."""
        return self.cells + "\n" + netlist
