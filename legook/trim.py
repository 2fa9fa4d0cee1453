"""Carrier output against the trim code, from one continuous-wave run a code."""

import argparse
import os
import sys

import numpy as np

from . import envelope as env
from .raw import read_raw, vector, core_vector, RawError
from .report import report

CARRIER_HZ = 60e9
WINDOW_S = 0.5e-9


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


def step_near(power, low_dbm, high_dbm):
    """Largest output change of one code step where the output lies between two levels.

    The points are the measured codes; between two of them the output in dB is taken
    as linear in the code, so the step is the segment's slope in dB per code. Where
    no segment reaches the range, the segment nearest to its middle is taken.
    """
    codes = sorted(power)
    if len(codes) < 2:
        raise env.MeasureError("a step needs two codes or more")
    middle = 0.5 * (low_dbm + high_dbm)
    segments = []
    for lower, upper in zip(codes, codes[1:]):
        a, b = power[lower], power[upper]
        distance = 0.0 if min(a, b) <= high_dbm and max(a, b) >= low_dbm else min(abs(a - middle), abs(b - middle))
        segments.append((distance, (b - a) / (upper - lower)))
    nearest = min(distance for distance, _ in segments)
    return max(slope for distance, slope in segments if distance == nearest)


def measure(plots, end_s):
    """Figures from {code: transient plot}, each run at one code for end_s or longer."""
    if len(plots) < 2:
        raise env.MeasureError("the output against code needs two codes or more")
    power = {code: level_dbm(plot, end_s) for code, plot in plots.items()}
    figures = {f"pout_code{code}_dbm": value for code, value in sorted(power.items(), reverse=True)}
    figures["pout_code0_dbm"] = power[min(power)]
    figures["pout_fs_dbm"] = power[max(power)]
    ordered = [power[code] for code in sorted(power)]
    figures["monotonic"] = int(all(b > a for a, b in zip(ordered, ordered[1:])))
    figures["step_3dbm_db"] = step_near(power, 2.0, 4.0)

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--codes", required=True, help="codes run, each in trim_CODE.raw")
    parser.add_argument("--end-ns", type=float, required=True, help="shortest record")
    args = parser.parse_args(argv)
    def compute():
        codes = [int(code) for code in args.codes.split(",")]
        if len(set(codes)) != len(codes):
            raise ValueError("each code once")
        plots = {}
        for code in codes:
            found = [p for name, p in read_raw(os.path.join(args.dir, f"trim_{code}.raw")) if "transient" in name.lower()]
            if not found:
                raise RawError(f"no transient plot for code {code}")
            plots[code] = found[-1]
        return measure(plots, args.end_ns * 1e-9)

    return report("trim", compute)

if __name__ == "__main__":
    sys.exit(main())
