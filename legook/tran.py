"""Figures of the whole-transmitter transient bench."""

import argparse
import os
import sys

import numpy as np

from . import bare
from . import envelope as env
from .raw import vector, core_vector, RawError
from . import stress
from .report import report

CARRIER_HZ = 60e9


def sent_bits(t, data, first_bit_s, bit_s, count):
    high = np.max(data)
    if high <= 0:
        raise env.MeasureError("the data input never rises")
    return [int(np.interp(first_bit_s + (k + 0.5) * bit_s, t, data) > 0.5 * high) for k in range(count)]


def measure(plot, deck_text, first_bit_s, bit_s, count, pin_dbm):
    t = vector(plot, "time")
    out = vector(plot, "v(rf_out)")
    data = vector(plot, "v(data_in)")
    bits = sent_bits(t, data, first_bit_s, bit_s, count)
    if 1 not in bits or 0 not in bits:
        raise env.MeasureError("the pattern needs both ones and zeros")

    t_env, amp = env.envelope(t, out, CARRIER_HZ)

    # settled levels: the ON preamble and the middle of the longest runs
    on = env.level(t_env, amp, first_bit_s - 0.3e-9, first_bit_s - 0.05e-9)
    runs = _runs(bits)
    zero_run = max((r for r in runs if r[2] == 0), key=lambda r: r[1] - r[0])
    one_run = max((r for r in runs if r[2] == 1), key=lambda r: r[1] - r[0])

    # the chain delays the envelope by a few bits, so the level windows follow the
    # first OFF edge, found against half the ON level
    if zero_run[0] != 0:
        raise env.MeasureError("the pattern must leave the ON preamble with its longest OFF run")
    fall_start = first_bit_s + zero_run[0] * bit_s
    rise_start = first_bit_s + one_run[0] * bit_s
    first_off = env.crossing(t_env, amp, 0.5 * on, fall_start, fall_start + 2e-9, rising=False)
    if first_off is None:
        raise env.MeasureError("the envelope never turns off")
    delay = first_off - fall_start
    off = env.level(t_env, amp, first_bit_s + (zero_run[1] - 1.5) * bit_s + delay,
                    first_bit_s + zero_run[1] * bit_s + delay)
    on_run = env.level(t_env, amp, first_bit_s + (one_run[1] - 1.5) * bit_s + delay,
                       first_bit_s + one_run[1] * bit_s + delay)

    figures = {}
    figures["pout_on_dbm"] = env.power_dbm(on)
    figures["pout_run_dbm"] = env.power_dbm(on_run)
    figures["on_off_db"] = 20 * np.log10(on / max(off, 1e-12))

    # edges into the long runs, looked for from half a bit before each edge's arrival,
    # since an earlier bit, still in the chain, may cross the 10 % level first
    span = 4 * bit_s
    fall_from = fall_start + delay - 0.5 * bit_s
    rise_from = rise_start + delay - 0.5 * bit_s
    fall = env.transition(t_env, amp, off, on, fall_from, fall_from + span, rising=False)
    rise = env.transition(t_env, amp, off, on_run, rise_from, rise_from + span, rising=True)
    if fall is None or rise is None:
        raise env.MeasureError("an envelope edge does not cross 10 and 90 %")
    figures["rise_ps"] = rise * 1e12
    figures["fall_ps"] = fall * 1e12

    # bit decisions half-way between the levels, sampled at the eye centre: the
    # mean of the OFF-edge and ON-edge latencies, as a receiver's clock recovery would
    threshold = 0.5 * (on + off)
    # the OFF edge out of the ON preamble is unambiguous; the ON edge into the longest
    # ON run is looked for within a bit of that latency, past the echoes of earlier bits
    latencies = []
    for start, rising in ((fall_start, False), (rise_start, True)):
        data_edge = env.crossing(t, data, 0.5 * np.max(data), start - 0.1e-9, start + bit_s, rising)
        if data_edge is None:
            latencies.append(None)
            continue
        if rising:
            window = (data_edge + latencies[0] - 0.5 * bit_s, data_edge + latencies[0] + 1.5 * bit_s)
        else:
            window = (data_edge, data_edge + 2e-9)
        out_edge = env.crossing(t_env, amp, threshold, window[0], window[1], rising)
        latencies.append(None if out_edge is None else out_edge - data_edge)
        if latencies[0] is None:
            break
    if None in latencies or len(latencies) < 2:
        raise env.MeasureError("the envelope does not follow a long run of the data")
    latency = 0.5 * (latencies[0] + latencies[1])
    figures["latency_ps"] = latency * 1e12
    figures["edge_skew_ps"] = (latencies[1] - latencies[0]) * 1e12
    figures["bit_errors"] = env.bit_errors(t_env, amp, bits, first_bit_s, bit_s, latency, threshold)
    figures["eye_open_pct"] = 100 * eye_opening(t_env, amp, bits, first_bit_s, bit_s, latency, threshold) / bit_s

    # lone ON bit after the longest OFF run
    lone = [r for r in runs if r[2] == 1 and r[1] - r[0] == 1 and r[0] == zero_run[1]]
    if not lone:
        raise env.MeasureError("the pattern has no lone ON bit after its longest OFF run")
    bit_start = first_bit_s + lone[0][0] * bit_s + latency
    window = (t_env >= bit_start - 0.5 * bit_s) & (t_env <= bit_start + 1.5 * bit_s)
    figures["lone_on_pct"] = 100 * float(np.max(amp[window])) / on
    up = env.crossing(t_env, amp, threshold, bit_start - 0.5 * bit_s, bit_start + bit_s, rising=True)
    down = None if up is None else env.crossing(t_env, amp, threshold, up, up + 2 * bit_s, rising=False)
    if down is None and up is not None:
        raise env.MeasureError("the envelope stays ON after the lone ON bit")
    # a lone bit that never reaches the half level is lost whole
    width = 0.0 if up is None else down - up
    figures["pulse_shrink_ps"] = (bit_s - width) * 1e12

    # overshoot of the envelope above the settled ON level, and the OFF level
    busy_env = t_env >= first_bit_s
    figures["overshoot_db"] = 20 * np.log10(float(np.max(amp[busy_env])) / on)
    figures["off_dbm"] = env.power_dbm(off)

    # common-base bases above vcb, both edges, every cell; the base carries the
    # carrier's base current too, so it is averaged over a carrier period first
    vcb_rail = vector(plot, "v(xdut.vcb)")
    kick = max(float(np.max(carrier_mean(t, core_vector(plot, f"v(xdut.xcore.xcell{k}.{node})") - vcb_rail, first_bit_s)))
               for k in range(1, 5) for node in ("bcb", "bdump"))
    figures["cb_kick_mv"] = kick * 1e3

    # DC power in the ON preamble, averaged over time
    window = (t >= first_bit_s - 0.5e-9) & (t <= first_bit_s - 0.05e-9)
    p_vcc = env.time_mean(t[window], vector(plot, "v(vcc)")[window] * -vector(plot, "i(vvcc)")[window])
    p_vddl = env.time_mean(t[window], vector(plot, "v(vddl)")[window] * -vector(plot, "i(vvddl)")[window])
    pdc = p_vcc + p_vddl
    figures["pdc_mw"] = pdc * 1e3
    figures["pdc_vcc_mw"] = p_vcc * 1e3
    figures["pdc_vddl_mw"] = p_vddl * 1e3
    pout = on**2 / 100.0
    figures["pae_pct"] = 100 * (pout - 1e-3 * 10 ** (pin_dbm / 10)) / pdc

    # common-base rail under the pattern, from its two followers
    vcb = vector(plot, "v(xdut.vcb)")
    follower = -(vector(plot, "@q.xdut.xbias.xqfcb1.qnpn13g2[ie]") + vector(plot, "@q.xdut.xbias.xqfcb2.qnpn13g2[ie]"))
    quiet = env.time_mean(t[window], vcb[window])
    busy = t >= first_bit_s
    figures["vcb_v"] = quiet
    figures["vcb_droop_mv"] = (quiet - float(np.min(vcb[busy]))) * 1e3
    figures["vcb_avg_ma"] = env.time_mean(t[busy], follower[busy]) * 1e3
    figures["pcb_mw"] = env.time_mean(t[busy], (vcb * follower)[busy]) * 1e3

    figures.update(stress.figures(deck_text, plot))
    return figures


def eye_opening(t_env, amplitude, bits, first_bit_s, bit_s, latency_s, threshold, step_s=1e-12):
    """Widest span of sampling offsets, within one bit around the centre, at which every bit is right."""
    offsets = np.arange(-0.5 * bit_s, 0.5 * bit_s, step_s)
    centres = first_bit_s + (np.arange(len(bits)) + 0.5) * bit_s + latency_s
    if centres[-1] + 0.5 * bit_s > t_env[-1]:
        raise env.MeasureError("the record ends before the last bit is sampled")
    wanted = np.array(bits, dtype=bool)
    right = np.array([np.all((np.interp(centres + offset, t_env, amplitude) > threshold) == wanted)
                      for offset in offsets])
    best = run = 0
    for ok in right:
        run = run + 1 if ok else 0
        best = max(best, run)
    return best * step_s


def carrier_mean(t, y, start_s, points_per_period=40):
    """Moving average of y over one carrier period, from start_s on."""
    step = 1.0 / (CARRIER_HZ * points_per_period)
    grid = np.arange(start_s, t[-1], step)
    if grid.size < 2 * points_per_period:
        raise env.MeasureError("record is shorter than two carrier periods")
    kernel = np.ones(points_per_period) / points_per_period
    return np.convolve(np.interp(grid, t, y), kernel, mode="valid")


def _runs(bits):
    runs = []
    start = 0
    for k in range(1, len(bits) + 1):
        if k == len(bits) or bits[k] != bits[start]:
            runs.append((start, k, bits[start]))
            start = k
    return runs


# STATIC BLOCKS

def add_static_share(figures, plot, op, whole_text, pin_dbm):
    """Put back the share of the blocks that the run left out, from the whole transmitter's operating point.

    Their terminal voltages are those of the operating point, and their DC power is
    the whole circuit's power there less the run's own at its first point.
    """
    point = {**op, "time": np.array([0.0])}
    for name, value in stress.figures(whole_text, point).items():
        figures[name] = max(figures.get(name, value), value)
    for supply, key in (("vcc", "pdc_vcc_mw"), ("vddl", "pdc_vddl_mw")):
        whole = float(np.real(vector(op, f"v({supply})"))[0] * -np.real(vector(op, f"i(v{supply})"))[0])
        own = float(vector(plot, f"v({supply})")[0] * -vector(plot, f"i(v{supply})")[0])
        figures[key] += (whole - own) * 1e3
    figures["pdc_mw"] = figures["pdc_vcc_mw"] + figures["pdc_vddl_mw"]
    pout_mw = 10 ** (figures["pout_on_dbm"] / 10)
    figures["pae_pct"] = 100 * (pout_mw - 10 ** (pin_dbm / 10)) / figures["pdc_mw"]
    return figures


def op_control():
    return "\n".join([".control", "set filetype=binary", "save all", "op", "write tran_op.raw", ".endc", ".end"]) + "\n"


def tran_control(end_s, step_s):
    # the stress figures read every device terminal, so every node is kept; the
    # followers' currents give the current of the vcb rail
    lines = [".control", "set filetype=binary", "save all",
             "save @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]",
             f"tran {step_s:g} {end_s:g} 0 {step_s:g}", "write tran.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(bench, end_s, step_s, first_bit_s, bit_s, count, pin_dbm):
    """The whole transmitter's operating point, then the pattern on the bare one."""
    points = [plot for label, plot in bench.whole("tran_op", op_control()) if "operating" in label.lower()]
    if len(points) != 1:
        raise RawError(f"tran_op.raw holds {len(points)} operating points, not one")
    op = points[0]
    trim_a, det_a = bench.currents(op)
    start = bare.operating_point(op, 0, bench.left_out)
    plot = bench.carrier("tran", trim_a, det_a, start, tran_control(end_s, step_s))
    figures = measure(plot, bench.devices(bare.bare_netlist(bench.body, trim_a, det_a)), first_bit_s, bit_s,
                      count, pin_dbm)
    return add_static_share(figures, plot, op, bench.devices(bare.probed_netlist(bench.body)), pin_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the transmitter's bench, without .control")
    parser.add_argument("--end-ns", type=float, required=True)
    parser.add_argument("--step-ps", type=float, required=True)
    parser.add_argument("--first-bit-ns", type=float, required=True)
    parser.add_argument("--bit-ps", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True)
    args = parser.parse_args(argv)

    def compute():
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise ValueError(f"{key} is not set")
        bench = bare.Bench(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           os.environ.get("SIGNOFF_DIR", "."), os.getcwd())
        return run(bench, args.end_ns * 1e-9, args.step_ps * 1e-12, args.first_bit_ns * 1e-9, args.bit_ps * 1e-12,
                   args.bits, args.pin_dbm)

    return report("tran", compute)

if __name__ == "__main__":
    sys.exit(main())
