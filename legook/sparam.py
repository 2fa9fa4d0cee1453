"""Input match and stability factor from two-port S-parameters."""

import argparse
import os
import sys

import numpy as np
import skrf

from .report import report


def mu_factor(s):
    """Edwards-Sinsky mu of the input port, for an array of 2x2 S matrices."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError("mu needs an array of 2x2 S matrices")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def s11_max_db(network, low_hz, high_hz):
    band = (network.f >= low_hz) & (network.f <= high_hz)
    if not np.any(band):
        raise ValueError(f"no frequency point between {low_hz:g} and {high_hz:g} Hz")
    return float(np.max(20 * np.log10(np.abs(network.s[band, 0, 0]))))


def load(path):
    network = skrf.Network(path)
    if network.nports != 2 or len(network.f) < 2:
        raise ValueError(f"{path} is not a two-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path} holds non-finite S-parameters")
    return network


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--on", default="on.s2p,on_code0.s2p", help="ON sweeps, comma-separated; the first is at full scale")
    parser.add_argument("--off", default="off.s2p")
    args = parser.parse_args(argv)
    def compute():
        on = [load(os.path.join(args.dir, name)) for name in args.on.split(",")]
        off = load(os.path.join(args.dir, args.off))
        figures = {
            "s11_max_db": max(s11_max_db(network, 58e9, 63e9) for network in on),
            "mu_on_min": min(float(np.min(mu_factor(network.s))) for network in on),
            "mu_off_min": float(np.min(mu_factor(off.s))),
            "s21_on_db": float(20 * np.log10(np.abs(on[0]["60ghz"].s[0, 1, 0]))),
        }
        figures["s11_full_scale_db"] = s11_max_db(on[0], 58e9, 63e9)
        return figures

    return report("sp", compute)

if __name__ == "__main__":
    sys.exit(main())
