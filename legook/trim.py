"""Carrier output against the trim code, from continuous-wave runs of the transmitter."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bare
from . import envelope as env
from .raw import read_raw, vector, core_vector, RawError
from .report import report

CARRIER_HZ = 60e9
WINDOW_S = 0.5e-9
CODES = 32
TARGET_DBM = 3.0
STEP_RANGE_DBM = (2.0, 4.0)
CODE_SOURCE = "Vcode"
LAW_HOLD_S = 200e-9  # each code of the law
LAW_RAMP_S = 2e-9
LAW_READ_S = 20e-9
SAVES = ["v(rf_out)", "@q.xdut.xbias.xqfcb1.qnpn13g2[ie]", "@q.xdut.xbias.xqfcb2.qnpn13g2[ie]",
         "@q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]"]


# LEVELS AND STEPS

def record_end(plot, end_s):
    """Last time of a record, which must run to end_s at least."""
    last = float(vector(plot, "time")[-1])
    if last < end_s - 10e-12:
        raise env.MeasureError(f"a record ends at {last * 1e9:.2f} ns, before {end_s * 1e9:.2f} ns")
    return last


def level_dbm(plot, end_s):
    """Carrier power in dBm over the last window of a record; the lower codes run longer."""
    last = record_end(plot, end_s)
    t_env, amp = env.envelope(vector(plot, "time"), vector(plot, "v(rf_out)"), CARRIER_HZ)
    return env.power_dbm(env.level(t_env, amp, last - WINDOW_S, last))


def _segments(power, middle, low_dbm, high_dbm):
    """(distance from the range, lower code, upper code) for each pair of neighbouring measured codes."""
    codes = sorted(power)
    segments = []
    for lower, upper in zip(codes, codes[1:]):
        a, b = power[lower], power[upper]
        inside = min(a, b) <= high_dbm and max(a, b) >= low_dbm
        segments.append((0.0 if inside else min(abs(a - middle), abs(b - middle)), lower, upper))
    return segments


def step_near(power, low_dbm, high_dbm):
    """Largest output change of one code step where the output lies between two levels.

    The points are the measured codes; between two of them the output in dB is taken
    as linear in the code, so the step is the segment's slope in dB per code. Where
    no segment reaches the range, the segment nearest to its middle is taken.
    """
    if len(power) < 2:
        raise env.MeasureError("a step needs two codes or more")
    segments = _segments(power, 0.5 * (low_dbm + high_dbm), low_dbm, high_dbm)
    nearest = min(distance for distance, _, _ in segments)
    return max((power[upper] - power[lower]) / (upper - lower)
               for distance, lower, upper in segments if distance == nearest)


def law_db(law):
    """i_trim in dB at every code; it must rise with the code."""
    law = np.asarray(law, dtype=float)
    if law.shape != (CODES,) or not np.all(np.isfinite(law)) or np.any(law <= 0):
        raise env.MeasureError("the DAC law needs 32 positive currents")
    if np.any(np.diff(law) <= 0):
        raise env.MeasureError("i_trim does not rise with the code")
    return 20 * np.log10(law)


def interpolate(power, law):
    """Output in dBm at every code, linear in i_trim in dB between the measured codes."""
    x = law_db(law)
    codes = sorted(power)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise env.MeasureError("the measured codes must include 0 and 31")
    return np.interp(x, x[codes], [power[code] for code in codes])


def middle_code(power, law, target_dbm=TARGET_DBM):
    """The inner code whose interpolated output lies nearest the target."""
    predicted = interpolate(power, law)
    return min(range(1, CODES - 1), key=lambda code: (abs(predicted[code] - target_dbm), code))


def step_by_law(power, law, low_dbm, high_dbm):
    """Largest output change of one code step where the output lies between two levels.

    Between two measured codes the output in dB is taken as linear in i_trim in dB.
    That slope falls as the cells compress, so every DAC step near the range takes the
    steepest slope of the segments that reach it, which bounds the step from above.
    Where no segment reaches the range, the segment nearest to its middle is taken.
    """
    x = law_db(law)
    predicted = interpolate(power, law)
    segments = _segments(power, 0.5 * (low_dbm + high_dbm), low_dbm, high_dbm)
    nearest = min(distance for distance, _, _ in segments)
    chosen = [(lower, upper) for distance, lower, upper in segments if distance == nearest]
    slope = max((power[upper] - power[lower]) / (x[upper] - x[lower]) for lower, upper in chosen)
    codes = range(min(lower for lower, _ in chosen), max(upper for _, upper in chosen))
    reached = [code for code in codes
               if min(predicted[code], predicted[code + 1]) <= high_dbm
               and max(predicted[code], predicted[code + 1]) >= low_dbm]
    return slope * max(x[code + 1] - x[code] for code in (reached or codes))


def measure(plots, end_s, law=None):
    """Figures from {code: transient plot}, each run at one code for end_s or longer.

    With the DAC's law (i_trim at every code) the step near 3 dBm comes from it and the
    measured codes; without it, from the measured codes alone.
    """
    if len(plots) < 2:
        raise env.MeasureError("the output against code needs two codes or more")
    power = {code: level_dbm(plot, end_s) for code, plot in plots.items()}
    figures = {f"pout_code{code}_dbm": value for code, value in sorted(power.items(), reverse=True)}
    figures["pout_code0_dbm"] = power[min(power)]
    figures["pout_fs_dbm"] = power[max(power)]
    ordered = [power[code] for code in sorted(power)]
    figures["monotonic"] = int(all(b > a for a, b in zip(ordered, ordered[1:])))
    if law is None:
        figures["step_3dbm_db"] = step_near(power, *STEP_RANGE_DBM)
    else:
        figures["step_3dbm_db"] = step_by_law(power, law, *STEP_RANGE_DBM)
        figures["itrim_code0_ua"] = law[0] * 1e6
        figures["itrim_fs_ua"] = law[-1] * 1e6

    # full scale, settled: the vcb followers' current and the driver base current,
    # averaged over time, since the solver's steps crowd where the carrier is steep
    full = plots[max(plots)]
    t = vector(full, "time")
    last = record_end(full, end_s)
    window = (t >= last - WINDOW_S) & (t <= last)
    followers = -(vector(full, "@q.xdut.xbias.xqfcb1.qnpn13g2[ie]") + vector(full, "@q.xdut.xbias.xqfcb2.qnpn13g2[ie]"))
    figures["vcb_follower_ma"] = env.time_mean(t[window], followers[window]) * 1e3
    figures["driver_ib_ua"] = env.time_mean(t[window], core_vector(full, "@q.xdut.xcore.xdriver.xq1.qnpn13g2[ib]")[window]) * 1e6
    return figures


# RUNS

def law_body(body, hold_s=LAW_HOLD_S, ramp_s=LAW_RAMP_S):
    """The bench with its code source stepping from 0 to 31, one code every hold_s."""
    points = ["0 0"]
    for code in range(1, CODES):
        points += [f"{code * hold_s - ramp_s:.4g} {code - 1}", f"{code * hold_s:.4g} {code}"]
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [CODE_SOURCE]]
    if len(found) != 1:
        raise env.MeasureError(f"the bench must hold one source {CODE_SOURCE}, not {len(found)}")
    words = lines[found[0]].split()
    lines[found[0]] = f"{words[0]} {words[1]} {words[2]} pwl({' '.join(points)})"
    return "\n".join(lines) + "\n"


def law_control():
    """The whole transmitter without the carrier, the code stepping up every LAW_HOLD_S."""
    end = CODES * LAW_HOLD_S
    lines = [".control", "set filetype=binary", "alterparam carrier = 0", "reset", "save all",
             f"tran 1n {end:g} 0 1n", "write trim_law.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cw_control(code, end_s, step_s):
    saves = SAVES + [f"v({node})" for node in bare.START_NODES]
    lines = [".control", "set filetype=binary", "save " + " ".join(saves),
             f"tran {step_s:g} {end_s:g} 0 {step_s:g}", f"write trim_{code}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def law_from_staircase(plot, probes=("i(v.xdut.vdac_trim)", "i(v.xdut.vdac_det)"), hold_s=LAW_HOLD_S):
    """i_trim, i_det and the index of each code's last point, code 0 first.

    The currents are averaged over the last LAW_READ_S of each hold, by which the
    DAC has settled (it takes 50 to 64 ns to 1 %). A carrier run starts from the
    node voltages of its code's last point.
    """
    t = np.real(np.asarray(vector(plot, "time")))
    if t[-1] < CODES * hold_s - 1e-12:
        raise env.MeasureError(f"the law's run ends at {t[-1] * 1e9:.0f} ns, before all {CODES} codes")
    currents = [[], []]
    ends = []
    for code in range(CODES):
        end = (code + 1) * hold_s
        window = (t >= end - LAW_READ_S) & (t <= end)
        if np.count_nonzero(window) < 2:
            raise env.MeasureError(f"the law's run has no points at the end of code {code}")
        for values, name in zip(currents, probes):
            values.append(env.time_mean(t[window], np.real(np.asarray(vector(plot, name)))[window]))
        ends.append(int(np.nonzero(window)[0][-1]))
    return np.array(currents[0]), np.array(currents[1]), ends


def run(bench, end_s, step_s):
    """The DAC's law, then full scale, code 0 and the code nearest 3 dBm on the carrier."""
    runs = [plot for label, plot in bench.whole("trim_law", law_control(), law_body(bench.body))
            if "transient" in label.lower()]
    if len(runs) != 1:
        raise RawError(f"trim_law.raw holds {len(runs)} transient runs, not one")
    trim, det, ends = law_from_staircase(runs[0], bench.probes)

    def carrier(code):
        start = bare.operating_point(runs[0], ends[code], bench.left_out)
        return bench.carrier(f"trim_{code}", trim[code], det[code], start, cw_control(code, end_s, step_s))

    # full scale and code 0 run side by side, so that a corner takes two carrier runs' time
    with ThreadPoolExecutor(max_workers=2) as pool:
        plots = dict(zip((CODES - 1, 0), pool.map(carrier, (CODES - 1, 0))))
    power = {code: level_dbm(plot, end_s) for code, plot in plots.items()}
    middle = middle_code(power, trim)
    plots[middle] = carrier(middle)
    figures = measure(plots, end_s, trim)
    figures["middle_code"] = middle
    return figures


def read_records(folder, codes, end_s):
    plots = {}
    for code in codes:
        found = [p for name, p in read_raw(os.path.join(folder, f"trim_{code}.raw")) if "transient" in name.lower()]
        if not found:
            raise RawError(f"no transient plot for code {code}")
        plots[code] = found[-1]
    return measure(plots, end_s)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="simulate through $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    runner.add_argument("deck", help="the transmitter's bench, without .control")
    runner.add_argument("--end-ns", type=float, required=True, help="carrier time of each code")
    runner.add_argument("--step-ps", type=float, required=True, help="largest time step")
    reader = commands.add_parser("read", help="read trim_CODE.raw records that a deck wrote")
    reader.add_argument("--codes", required=True, help="codes run, each in trim_CODE.raw")
    reader.add_argument("--end-ns", type=float, required=True, help="shortest record")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        if args.command == "read":
            codes = [int(code) for code in args.codes.split(",")]
            if len(set(codes)) != len(codes):
                raise ValueError("each code once")
            return read_records(folder, codes, args.end_ns * 1e-9)
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise ValueError(f"{key} is not set")
        bench = bare.Bench(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, os.getcwd())
        return run(bench, args.end_ns * 1e-9, args.step_ps * 1e-12)

    return report("trim", compute)


if __name__ == "__main__":
    sys.exit(main())
