"""Phase margin of the feedback loops inside a cell, by Tian's double injection."""

import os
import re
import subprocess
import time
from dataclasses import dataclass

import numpy as np

from .netlist import devices
from .raw import read_raw, vector

SWEEP = "dec 20 1k 100g"

# VBIC model inside each of the kit's HBT subcircuits
HBT_MODELS = {"npn13g2": "npn13g2_nx_vbic", "npn13g2l": "npn13g2l_nx_vbic", "npn13g2v": "npn13g2v_nx_vbic"}

# thermal capacitance, in farad, that holds an HBT at its operating temperature
FROZEN_CTH = 1.0

SETTLE = 2e-6  # supply ramp and settling, seconds
OP_TOLERANCE = 5e-3  # operating point against the ramp's end, volts


class LoopError(ValueError):
    pass


@dataclass
class Break:
    name: str
    node: str
    instances: list  # their pins on node are the loop's input


@dataclass
class State:
    name: str
    params: dict


def parse_break(text):
    """'vcb=n2_cb:XQ3CB' breaks node n2_cb at the pins of XQ3CB."""
    match = re.fullmatch(r"([a-z][a-z0-9_]*)=([^:,=\s]+):([^:=\s]+)", text.strip(), re.IGNORECASE)
    if not match:
        raise LoopError(f"break '{text}' is not NAME=NODE:INSTANCE[,INSTANCE]")
    instances = [item.lower() for item in match.group(3).split(",")]
    if not all(instances):
        raise LoopError(f"break '{text}' names an empty instance")
    return Break(match.group(1).lower(), match.group(2).lower(), instances)


def parse_state(text):
    """'on_full:data_on=1,code_on=1'."""
    name, sep, body = text.partition(":")
    if not sep or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise LoopError(f"state '{text}' is not NAME:PARAM=VALUE[,PARAM=VALUE]")
    params = {}
    for item in body.split(","):
        key, eq, value = item.strip().partition("=")
        if not eq or not key or not value:
            raise LoopError(f"state '{text}': '{item}' is not PARAM=VALUE")
        params[key.lower()] = value
    return State(name, params)


# NETLIST SURGERY

def _join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip() + " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _subckt_span(lines, cell):
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == cell:
            start = index
        elif words and words[0] == ".ends" and start is not None:
            return start, index
    raise LoopError(f"no closed .subckt {cell} in the netlist")


def _net_slots(words):
    """Indices of the net tokens of an element line."""
    positional = [i for i, word in enumerate(words) if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return positional[1:-1]
    if kind in "rcl":
        return positional[1:3]
    raise LoopError(f"{words[0]}: a loop is broken only at a subcircuit, R, C or L")


def insert_probes(text, cell, breaks):
    """Cut each break in the cell and close it again through a probe.

    The named instances' pins on the node move to a node of their own. A
    zero-volt source from there to the node and a zero current source into
    there close the loop, so the operating point stays. Returns the netlist
    and {loop: (node, moved node)}.
    """
    lines = _join_continuations(text.splitlines())
    start, end = _subckt_span(lines, cell)
    body = lines[start + 1:end]
    nodes = set()
    for line in body:
        words = line.split()
        if words and words[0][0] not in "*.":
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    probes = {}
    for brk in breaks:
        if brk.name in probes:
            raise LoopError(f"loop {brk.name} is given twice")
        if brk.node not in nodes:
            raise LoopError(f"loop {brk.name}: no node {brk.node} in {cell}")
        moved = f"{brk.node}_loop_{brk.name}"
        if moved in nodes:
            raise LoopError(f"loop {brk.name}: node {moved} exists already")
        for instance in brk.instances:
            found = [i for i, line in enumerate(body) if line.split() and line.split()[0].lower() == instance]
            if len(found) != 1:
                raise LoopError(f"loop {brk.name}: {len(found)} instances {instance} in {cell}, not one")
            index = found[0]
            words = body[index].split()
            slots = [i for i in _net_slots(words) if words[i].lower() == brk.node]
            if not slots:
                raise LoopError(f"loop {brk.name}: {instance} has no pin on {brk.node}")
            for slot in slots:
                words[slot] = moved
            body[index] = " ".join(words)
        body.append(f"Vloop_{brk.name} {moved} {brk.node} dc 0 ac 0")
        body.append(f"Iloop_{brk.name} 0 {moved} dc 0 ac 0")
        probes[brk.name] = (brk.node, moved)
    lines[start + 1:end] = body
    return "\n".join(lines) + "\n", probes


# LOOP GAIN AND MARGIN

def return_ratio(v_moved, i_probe):
    """Loop gain T, positive at low frequency for negative feedback.

    The moved pins must be the loop's input, since the result depends on the
    direction. The voltage run puts 1 V from the node to the moved pins and
    gives their voltage; the node is 1 V below it. The current run puts 1 A
    into the moved pins and gives the part of it that the probe source carries
    on into the node.
    """
    v_moved = np.asarray(v_moved)
    tv = (1 - v_moved) / v_moved
    ti = np.asarray(i_probe) / (1 - np.asarray(i_probe))
    return (tv * ti - 1) / (tv + ti + 2)


def margin(freq, loop_gain):
    """(phase margin in degrees, unity-gain frequency in Hz), the least over every crossing."""
    freq = np.asarray(freq, float)
    loop_gain = np.asarray(loop_gain, complex)
    if freq.size < 2 or freq.size != loop_gain.size or not np.all(np.isfinite(loop_gain)):
        raise LoopError("loop gain is missing or not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and rising")
    log_gain = np.log(np.abs(loop_gain))
    if log_gain[0] <= 0:
        raise LoopError(f"loop gain is {abs(loop_gain[0]):.3g} at {freq[0]:.3g} Hz, below one")
    if log_gain[-1] >= 0:
        raise LoopError(f"loop gain is still {abs(loop_gain[-1]):.3g} at {freq[-1]:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90:
        raise LoopError(f"loop gain has a phase of {phase[0]:.0f} deg at {freq[0]:.3g} Hz, "
                        "so the loop is positive or its break is turned round")
    worst = None
    for k in np.nonzero(np.sign(log_gain[:-1]) != np.sign(log_gain[1:]))[0]:
        share = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        ugf = np.exp(np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k]))
        pm = 180 - abs(phase[k] + share * (phase[k + 1] - phase[k]))
        if worst is None or pm < worst[0]:
            worst = (float(pm), float(ugf))
    return worst


def figures(results):
    """From {(state, loop): (pm, ugf)}: each loop's least margin over the states, its
    unity-gain frequency, and the least margin of all."""
    if not results:
        raise LoopError("no loop was measured")
    result = {}
    for loop in dict.fromkeys(loop for _state, loop in results):
        pm, ugf = min(value for key, value in results.items() if key[1] == loop)
        result[f"{loop}_pm_deg"] = round(pm, 2)
        result[f"{loop}_ugf_mhz"] = round(ugf / 1e6, 3)
    result["phase_margin_deg"] = round(min(results.values())[0], 2)
    return result


# SIMULATION

def deck_body(text):
    """The deck without its title, .control section and .end."""
    body = []
    for line in text.splitlines()[1:]:
        words = line.lower().split()
        if words and words[0] in (".control", ".end"):
            break
        body.append(line)
    return "\n".join(body) + "\n"


def without_instances(text, models):
    """The deck without the instances of the named subcircuits; each must be there."""
    lines = text.splitlines()
    kept = [line for line in lines
            if not (line.split() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() in models)]
    found = {line.split()[-1].lower() for line in lines if line.split() and line.split()[0][0].lower() == "x"}
    missing = set(models) - found
    if missing:
        raise LoopError(f"the deck holds no instance of {', '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def inline_includes(text, root, depth=0):
    if depth > 10:
        raise LoopError(".include nesting deeper than 10")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            with open(words[1].strip("'\"").replace("$ROOT", root)) as handle:
                lines.append(inline_includes(handle.read(), root, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_params(text):
    names = set()
    for line in _join_continuations(text.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".param":
            names.update(re.findall(r"([a-z_][a-z0-9_]*)\s*=", " ".join(words[1:]).lower()))
    return names


def hbt_models(text):
    """Flattened name of the VBIC model of every kit HBT in the deck."""
    return [f"{path}:{HBT_MODELS[model]}" for path, model, _nets in devices(text, set(HBT_MODELS))]


def ramp_control(states, ramp, settle):
    """Transient runs that bring each state up from a supply ramp, keeping the end."""
    lines = [".control", "set filetype=binary", "set appendwrite"]
    for state in states:
        lines.append(f"* {state.name.upper()}")
        lines += [f"alterparam {key}={value}" for key, value in {**state.params, **ramp}.items()]
        lines += ["reset", f"tran 1n {settle:g} {0.99 * settle:g} 1n", "write loops_ramp.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_control(state):
    lines = [".control", "set filetype=binary"]
    lines += [f"alterparam {key}={value}" for key, value in state.params.items()]
    lines += ["reset", "op", f"write loops_{state.name}_op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_control(probes, state, instance, hbts, sweep=SWEEP):
    """The state's operating point, then the voltage and the current run of every loop."""
    saves = []
    for loop, (_node, moved) in probes.items():
        saves += [f"v({instance}.{moved})", f"i(v.{instance}.vloop_{loop})"]
    lines = [".control", "set filetype=binary", "set appendwrite"]
    lines += [f"alterparam {key}={value}" for key, value in state.params.items()]
    lines += ["reset", "op", f"write loops_{state.name}_op.raw"]
    for loop in probes:
        for source in (f"v.{instance}.vloop_{loop}", f"i.{instance}.iloop_{loop}"):
            # each run starts from a fresh circuit, so that it repeats the checked operating point
            lines += ["reset", "save " + " ".join(saves)]
            # Hold every HBT at its operating temperature for the AC runs.
            # ngspice's small-signal VBIC gets the self-heating terms wrong
            # below the thermal pole (about 30 MHz): at 1.2 mA an Nx=2 device
            # shows -0.13 mS of output conductance, where DC and transient
            # give +0.17 mS.
            lines += [f"altermod {model} cth={FROZEN_CTH:g}" for model in hbts]
            lines += [f"alter {source} acmag=1", f"ac {sweep}", f"write loops_{state.name}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(plot):
    """{node: volts} at the last point of a plot; device-internal nodes and currents are left out."""
    found = {}
    for name, values in plot.items():
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()#]+)", name)
        if match and "#" not in name and name not in ("time", "frequency"):
            found[match.group(1)] = float(np.real(values[-1]))
    if not found:
        raise LoopError("the supply ramp saved no node voltage")
    return found


def nodeset_lines(voltages):
    pairs = [f"v({node})={volts:.6g}" for node, volts in sorted(voltages.items())]
    return "".join(".nodeset " + " ".join(pairs[k:k + 8]) + "\n" for k in range(0, len(pairs), 8))


def worst_difference(first, second):
    """(volts, node) of the largest difference between two operating points, on their common nodes."""
    common = set(first) & set(second)
    if not common:
        raise LoopError("the operating points share no node")
    node = max(common, key=lambda name: abs(first[name] - second[name]))
    return abs(first[node] - second[node]), node


def loop_gains(plots, probes, instance):
    """{loop: (freq, T)} from one state's plots, in the order that ac_control() writes them."""
    if len(plots) != 2 * len(probes):
        raise LoopError(f"the raw file holds {len(plots)} plots, not {2 * len(probes)}; an analysis failed")
    gains = {}
    runs = iter(plots)
    for loop, (_node, moved) in probes.items():
        _name, voltage_run = next(runs)
        _name, current_run = next(runs)
        freq = np.real(vector(voltage_run, "frequency"))
        gains[loop] = (freq, return_ratio(vector(voltage_run, f"v({instance}.{moved})"),
                                          vector(current_run, f"i(v.{instance}.vloop_{loop})")))
    return gains


# log lines at which a run stops, and why
STOPS = {
    "simulation(s) aborted": "an analysis did not converge",
    # the fallback steps through time with the thermal capacitances of the
    # AC runs, so it would leave the HBTs cold
    "Transient op started": "an operating point needed ngspice's transient fallback",
}


def run_ngspice(folder, deck, log_name, root, stops=STOPS):
    """Run ngspice, and stop it at the first line of the log that stops names."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, ROOT=os.path.abspath(root)))
        with open(log_path, errors="replace") as reader:
            seen = ""
            while True:
                running = process.poll() is None
                seen = (seen + reader.read())[-4096:]
                for line, reason in stops.items():
                    if line in seen:
                        if running:
                            process.kill()
                            process.wait()
                        raise LoopError(f"{reason}, see {log_name}")
                if not running:
                    break
                time.sleep(0.5)
    if process.returncode != 0:
        raise LoopError(f"ngspice exited with {process.returncode}, see {log_name}")


def check_point(folder, raw, state, powered):
    """The operating point in raw must sit where the supply ramp left the cell."""
    volts, node = worst_difference(powered, node_voltages(read_raw(os.path.join(folder, raw))[0][1]))
    if volts > OP_TOLERANCE:
        raise LoopError(f"state {state.name}: the operating point is {volts * 1e3:.1f} mV off the ramp's end at {node}")


def measure(deck, header, netlist, cell, instance, breaks, states, folder, root, ramp=None, sweep=SWEEP,
            settle=SETTLE, leave_out=()):
    """{(state, loop): (pm, ugf)}, each state linearised where a supply ramp leaves it."""
    with open(deck) as handle:
        deck_text = handle.read()
    title = deck_text.splitlines()[0] + "\n"
    body = deck_body(deck_text)
    if leave_out:
        body = without_instances(inline_includes(body, root), leave_out)
    ramp = ramp or {}
    known = deck_params(body)
    for name, params in [(state.name, state.params) for state in states] + [("ramp", ramp)]:
        for key in params:
            if key not in known:
                raise LoopError(f"state {name}: the deck has no .param {key}")
    with open(netlist) as handle:
        cells, probes = insert_probes(handle.read(), cell, breaks)
    hbts = hbt_models(cells + "\n" + inline_includes(body, root))
    with open(os.path.join(folder, "loops_cells.spice"), "w") as handle:
        handle.write(cells)
    includes = f".include {os.path.abspath(header)}\n.include loops_cells.spice\n"

    # SUPPLY RAMP
    # The whole transmitter has more than one DC solution at some corners and
    # codes, and Newton from zero lands on either or fails. The end of a
    # supply ramp is the state that the chip powers up into, so its node
    # voltages guide every later operating point, which must then agree with it.
    with open(os.path.join(folder, "loops_ramp.sp"), "w") as handle:
        handle.write(title + includes + body + ramp_control(states, ramp, settle))
    if os.path.exists(os.path.join(folder, "loops_ramp.raw")):
        os.remove(os.path.join(folder, "loops_ramp.raw"))
    run_ngspice(folder, "loops_ramp.sp", "loops_ramp.log", root)
    ramps = read_raw(os.path.join(folder, "loops_ramp.raw"))
    if len(ramps) != len(states):
        raise LoopError(f"the ramp raw file holds {len(ramps)} plots, not {len(states)}")

    # LOOP GAINS, ONE RUN A STATE
    # Plain Newton first. Where it fails or lands elsewhere, the ramp's node
    # voltages go in as nodesets; they are no help where plain Newton works,
    # since they cost it a detour through gmin stepping.
    gains = {}
    for state, (_name, plot) in zip(states, ramps):
        powered = node_voltages(plot)
        inside = {node: volts for node, volts in powered.items() if node.startswith(instance + ".")}
        volts, node = worst_difference(inside, node_voltages({name: values[:1] for name, values in plot.items()}))
        if volts > OP_TOLERANCE:
            raise LoopError(f"state {state.name}: {node} still moves {volts * 1e3:.1f} mV in the last "
                            f"{0.01 * settle * 1e9:.0f} ns of the supply ramp run")
        name = f"loops_{state.name}"
        for raw in (f"{name}.raw", f"{name}_op.raw"):
            if os.path.exists(os.path.join(folder, raw)):
                os.remove(os.path.join(folder, raw))
        with open(os.path.join(folder, f"{name}_op.sp"), "w") as handle:
            handle.write(title + includes + body + op_control(state))
        try:
            run_ngspice(folder, f"{name}_op.sp", f"{name}_op.log", root)
            check_point(folder, f"{name}_op.raw", state, inside)
            guides = ""
        except LoopError:
            guides = nodeset_lines(powered)
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(title + includes + body + guides + ac_control(probes, state, instance, hbts, sweep))
        run_ngspice(folder, f"{name}.sp", f"{name}.log", root)
        check_point(folder, f"{name}_op.raw", state, inside)
        for loop, gain in loop_gains(read_raw(os.path.join(folder, f"{name}.raw")), probes, instance).items():
            gains[(state.name, loop)] = gain

    results = {}
    with open(os.path.join(folder, "loops_gain.csv"), "w") as handle:
        handle.write("state,loop,freq_hz,gain_db,phase_deg\n")
        for (state, loop), (freq, gain) in gains.items():
            phase = np.degrees(np.unwrap(np.angle(gain)))
            for f, g, p in zip(freq, np.abs(gain), phase):
                handle.write(f"{state},{loop},{f:.6g},{20 * np.log10(g):.4f},{p:.3f}\n")
            try:
                results[(state, loop)] = margin(freq, gain)
            except LoopError as exc:
                raise LoopError(f"loop {loop}, state {state}: {exc}") from exc
    with open(os.path.join(folder, "loops_margin.csv"), "w") as handle:
        handle.write("state,loop,pm_deg,ugf_mhz\n")
        for (state, loop), (pm, ugf) in results.items():
            handle.write(f"{state},{loop},{pm:.2f},{ugf / 1e6:.3f}\n")
    return results


def main(argv=None):
    import argparse
    from .report import report

    parser = argparse.ArgumentParser(description="Phase margin of the loops of a cell")
    parser.add_argument("deck", help="the circuit around the cell, without .control")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="path of the cell in the deck, e.g. xdut.xbias")
    parser.add_argument("--break", dest="breaks", action="append", required=True, type=parse_break,
                        help="NAME=NODE:INSTANCE[,INSTANCE], the instances whose pins on NODE are the loop's input")
    parser.add_argument("--state", dest="states", action="append", required=True, type=parse_state,
                        help="NAME:PARAM=VALUE[,PARAM=VALUE], deck parameters set by alterparam")
    parser.add_argument("--ramp", type=parse_state, default=State("ramp", {}),
                        help="ramp:PARAM=VALUE[,PARAM=VALUE], deck parameters that make the supplies ramp")
    parser.add_argument("--sweep", default=SWEEP)
    parser.add_argument("--settle", type=float, default=SETTLE, help="length of the supply ramp run, seconds")
    parser.add_argument("--leave-out", action="append", default=[],
                        help="a subcircuit whose instances the runs leave out, one that takes no part in any loop")
    args = parser.parse_args(argv)

    def compute():
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise LoopError(f"{key} is not set")
        results = measure(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          args.cell.lower(), args.instance.lower(), args.breaks, args.states,
                          os.environ.get("SIGNOFF_DIR", "."), os.getcwd(), args.ramp.params, args.sweep, args.settle,
                          [name.lower() for name in args.leave_out])
        return figures(results)

    return report("loops", compute)


if __name__ == "__main__":
    raise SystemExit(main())
