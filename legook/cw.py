"""Carrier power at rf_out over a window of a continuous-wave run."""

import argparse
import os
import sys

from . import envelope as env
from .raw import read_raw, vector, RawError
from .report import report


def carrier_dbm(plot, start_s, stop_s, node="v(rf_out)", carrier_hz=60e9):
    t_env, amp = env.envelope(vector(plot, "time"), vector(plot, node), carrier_hz)
    return env.power_dbm(env.level(t_env, amp, start_s, stop_s))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", required=True)
    parser.add_argument("--from-ns", type=float, required=True)
    parser.add_argument("--to-ns", type=float, required=True)
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    def compute():
        plots = [p for name, p in read_raw(os.path.join(args.dir, args.raw)) if "transient" in name.lower()]
        if not plots:
            raise RawError("no transient plot in the raw file")
        return {args.name: carrier_dbm(plots[-1], args.from_ns * 1e-9, args.to_ns * 1e-9)}

    return report("carrier", compute)

if __name__ == "__main__":
    sys.exit(main())
