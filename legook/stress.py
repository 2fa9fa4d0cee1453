"""Largest terminal voltages of every MOS and HBT over a transient."""

import re

import numpy as np

from .netlist import devices, node_name, read_deck, MOS_MODELS, HBT_MODELS
from .raw import RawError


def _voltage(plot, net, length):
    if net == "0":
        return np.zeros(length)
    key = node_name(net)
    if key not in plot:
        raise RawError(f"node {net} is not saved; the stress measure needs every device node")
    return plot[key]


def mos_peaks(text, plot):
    """Largest voltage across any pair of terminals, per oxide class: {class: (volts, device)}."""
    length = len(plot["time"])
    worst = {}
    for path, model, nets in devices(text, set(MOS_MODELS)):
        waves = [_voltage(plot, net, length) for net in nets]
        peak = 0.0
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                peak = max(peak, float(np.max(np.abs(waves[i] - waves[j]))))
        kind = MOS_MODELS[model]
        if kind not in worst or peak > worst[kind][0]:
            worst[kind] = (peak, path)
    return worst


def hbt_peaks(text, plot, classify):
    """Peak Vce and Vcb per group of HBTs: {group: (vce, vcb, device)}; classify(path) names the group."""
    length = len(plot["time"])
    worst = {}
    for path, _model, nets in devices(text, HBT_MODELS):
        collector, base, emitter = (_voltage(plot, net, length) for net in nets[:3])
        vce = float(np.max(collector - emitter))
        vcb = float(np.max(collector - base))
        group = classify(path)
        old = worst.get(group)
        if old is None:
            worst[group] = (vce, vcb, path)
        else:
            worst[group] = (max(old[0], vce), max(old[1], vcb), path if vce > old[0] else old[2])
    return worst


def hbt_group(path):
    # the extracted core names its devices xcell1_xq2 where the schematic has xcell1.xq2
    if re.search(r"\.xcell\d[._]", path):
        return "cb" if re.search(r"[._]xq[23]$", path) else "ce"
    if re.search(r"\.xdriver[._]", path):
        return "drv"
    return "other"


def figures(deck_text, plot):
    """Stress figures of every MOS class and HBT group, voltages rounded to 0.1 mV."""
    result = {}
    mos = mos_peaks(deck_text, plot)
    hbt = hbt_peaks(deck_text, plot, hbt_group)
    if not mos and not hbt:
        raise RawError("no MOS or HBT found in the deck")
    for kind, (volts, _path) in sorted(mos.items()):
        result[f"{kind}_max_v"] = round(volts, 4)
    for group, (vce, vcb, _path) in sorted(hbt.items()):
        result[f"vce_{group}_max_v"] = round(vce, 4)
        result[f"vcb_{group}_max_v"] = round(vcb, 4)
    return result


def main(argv=None):
    import argparse
    import os
    from .raw import read_raw
    from .report import report

    parser = argparse.ArgumentParser(description="Device stress of a transient run")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", required=True)
    parser.add_argument("--deck", default="run.sp")
    args = parser.parse_args(argv)
    def compute():
        plots = [p for name, p in read_raw(os.path.join(args.dir, args.raw)) if "transient" in name.lower()]
        if not plots:
            raise RawError("no transient plot in the raw file")
        return figures(read_deck(os.path.join(args.dir, args.deck)), plots[-1])

    return report("stress", compute)

if __name__ == "__main__":
    import sys
    sys.exit(main())
