import numpy as np
import pytest

from legook import tran

BITS = [int(c) for c in "00000010111111101010100000011001"]
FIRST, BIT = 1e-9, 250e-12
DECK = "* one device\nXQ1 vcc data_in 0 0 npn13G2 Nx=1\n.end\n"


def synthetic(latency=150e-12, on=0.8, off=0.02, edge=60e-12, invert=False, on_lag=0.0):
    t = np.arange(0, 9.8e-9, 0.4e-12)
    level = np.ones_like(t)
    data = np.ones_like(t)
    for number, bit in enumerate(BITS):
        start = FIRST + number * BIT
        data[t >= start] = bit
        level[t >= start + latency + (on_lag if bit else 0.0)] = (1 - bit) if invert else bit
    # finite edges on the envelope
    kernel = max(1, int(edge / 0.4e-12))
    level = np.convolve(level, np.ones(kernel) / kernel, mode="same")
    level[: kernel] = 1 - invert
    amplitude = off + (on - off) * level
    rf = amplitude * np.sin(2 * np.pi * 60e9 * t)
    n = t.size
    return {
        "time": t,
        "v(rf_out)": rf,
        "v(data_in)": 1.2 * data,
        "v(vcc)": np.full(n, 2.5),
        "i(vvcc)": np.full(n, -0.040),
        "v(vddl)": np.full(n, 1.2),
        "i(vvddl)": np.full(n, -0.004),
        "v(xdut.vcb)": np.where((t > 2e-9) & (t < 2.1e-9), 1.32, 1.35),
        "@q.xdut.xbias.xqfcb1.qnpn13g2[ie]": np.full(n, -0.003),
        **{f"v(xdut.xcore.xcell{k}.{node})": np.full(n, 1.30) for k in range(1, 5) for node in ("bcb", "bdump")},
        "@q.xdut.xbias.xqfcb2.qnpn13g2[ie]": np.where(t > 1e-9, -0.002, -0.001),
    }


def test_known_record():
    figures = tran.measure(synthetic(), DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["pout_on_dbm"] == pytest.approx(10 * np.log10(0.64 / 100 / 1e-3), abs=0.05)
    assert figures["on_off_db"] == pytest.approx(20 * np.log10(40), abs=0.5)
    assert figures["bit_errors"] == 0
    assert figures["latency_ps"] == pytest.approx(150, abs=10)
    assert figures["rise_ps"] == pytest.approx(48, abs=8)
    assert figures["fall_ps"] == pytest.approx(48, abs=8)
    assert figures["pdc_mw"] == pytest.approx(2.5 * 40 + 1.2 * 4)
    assert figures["vcb_droop_mv"] == pytest.approx(30, abs=0.5)
    assert figures["vcb_avg_ma"] == pytest.approx(5.0, abs=0.01)
    assert figures["pcb_mw"] == pytest.approx(1.35 * 5.0, abs=0.05)
    assert figures["vce_other_max_v"] == pytest.approx(2.5)
    assert figures["eye_open_pct"] > 95
    assert figures["pulse_shrink_ps"] == pytest.approx(0, abs=5)
    assert figures["lone_on_pct"] == pytest.approx(100, abs=2)
    assert figures["overshoot_db"] == pytest.approx(0, abs=0.05)
    assert figures["off_dbm"] == pytest.approx(10 * np.log10(0.02**2 / 100 / 1e-3), abs=0.5)
    # the bases sit 50 mV under vcb, 20 mV under it where vcb dips
    assert figures["cb_kick_mv"] == pytest.approx(-20, abs=0.5)


def test_late_on_edge_shrinks_the_lone_bit_and_the_eye():
    figures = tran.measure(synthetic(on_lag=40e-12), DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["pulse_shrink_ps"] == pytest.approx(40, abs=4)
    assert figures["edge_skew_ps"] == pytest.approx(40, abs=4)
    assert figures["eye_open_pct"] == pytest.approx(100 * (250 - 40) / 250, abs=3)


def test_base_kick_is_the_largest_of_every_base():
    record = synthetic()
    t = record["time"]
    record["v(xdut.xcore.xcell3.bdump)"] = np.where((t > 3e-9) & (t < 3.05e-9), 1.45, 1.30)
    record["v(xdut.xcore.xcell2.bcb)"] = np.where((t > 4e-9) & (t < 4.05e-9), 1.40, 1.30)
    figures = tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["cb_kick_mv"] == pytest.approx(100, abs=0.5)


def test_overshoot_above_the_settled_level():
    record = synthetic()
    t = record["time"]
    bump = np.where((t > FIRST + 9 * BIT) & (t < FIRST + 10 * BIT), 1.122, 1.0)
    record["v(rf_out)"] = record["v(rf_out)"] * bump
    figures = tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["overshoot_db"] == pytest.approx(1.0, abs=0.05)


def test_lost_lone_bit_counts_a_whole_bit():
    record = synthetic()
    t = record["time"]
    lone = (t > FIRST + 6 * BIT) & (t < FIRST + 8 * BIT)
    record["v(rf_out)"] = np.where(lone, 0.02 * np.sin(2 * np.pi * 60e9 * t), record["v(rf_out)"])
    figures = tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["pulse_shrink_ps"] == pytest.approx(250, abs=1)
    assert figures["bit_errors"] >= 1
    assert figures["eye_open_pct"] == 0
    assert figures["vcb_other_max_v"] == pytest.approx(2.5)


def test_slow_rise_and_fast_fall_are_not_swapped():
    record = synthetic(edge=20e-12)
    t = record["time"]
    # stretch the rise into the run of seven ones only
    start = FIRST + 8 * BIT + 150e-12
    amplitude = 0.02 + 0.78 * np.clip((t - start) / 150e-12, 0, 1)
    window = (t >= start - 50e-12) & (t < FIRST + 15 * BIT)
    record["v(rf_out)"][window] = (amplitude * np.sin(2 * np.pi * 60e9 * t))[window]
    figures = tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["rise_ps"] == pytest.approx(120, abs=8)
    assert figures["fall_ps"] < 40


def test_inverted_output_gives_bit_errors():
    figures_or_error = None
    try:
        figures_or_error = tran.measure(synthetic(invert=True), DECK, FIRST, BIT, len(BITS), -3.0)
    except ValueError:
        return
    assert figures_or_error["bit_errors"] > 0


def test_missing_output_fails():
    record = synthetic()
    del record["v(rf_out)"]
    with pytest.raises(ValueError):
        tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)


def test_latency_of_more_than_two_bits_is_not_taken_from_an_earlier_bit():
    figures = tran.measure(synthetic(latency=560e-12, on_lag=30e-12), DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["latency_ps"] == pytest.approx(575, abs=5)
    assert figures["edge_skew_ps"] == pytest.approx(30, abs=4)
    assert figures["bit_errors"] == 0


def test_carrier_ripple_on_a_base_is_not_a_kick():
    record = synthetic()
    t = record["time"]
    ripple = 1.30 + 0.08 * np.sin(2 * np.pi * 60e9 * t)
    record["v(xdut.xcore.xcell1.bcb)"] = np.where(t > 3e-9, ripple, 1.30)
    figures = tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["cb_kick_mv"] == pytest.approx(-20, abs=2)


def test_rise_is_read_on_the_long_run_and_not_on_a_weak_lone_bit_still_in_the_chain():
    latency = 700e-12
    record = synthetic(latency=latency, edge=20e-12)
    t = record["time"]
    # the lone ON bit ahead of the long run only reaches half the ON level
    lone = (t > FIRST + 6 * BIT + latency) & (t < FIRST + 7 * BIT + latency)
    record["v(rf_out)"] = np.where(lone, 0.4 * np.sin(2 * np.pi * 60e9 * t), record["v(rf_out)"])
    figures = tran.measure(record, DECK, FIRST, BIT, len(BITS), -3.0)
    assert figures["rise_ps"] < 40
    assert figures["lone_on_pct"] == pytest.approx(100 * (0.4 - 0.02) / (0.8 - 0.02), abs=5)


def test_static_share_adds_the_left_out_power_and_stress():
    first = {"v(vcc)": np.array([2.5, 2.5]), "i(vvcc)": np.array([-0.040, -0.041]),
             "v(vddl)": np.array([1.2, 1.2]), "i(vvddl)": np.array([-0.004, -0.004])}
    op = {"v(vcc)": np.array([2.5]), "i(vvcc)": np.array([-0.042]), "v(vddl)": np.array([1.2]),
          "i(vvddl)": np.array([-0.005]), "v(c1)": np.array([1.5]), "v(b1)": np.array([0.8])}
    deck = "* the DAC's device\nXQ1 c1 b1 0 0 npn13G2 Nx=1\n.end\n"
    figures = {"pout_on_dbm": 10.0, "pdc_vcc_mw": 102.5, "pdc_vddl_mw": 4.8, "pdc_mw": 107.3,
               "pae_pct": 0.0, "vce_other_max_v": 1.0}
    tran.add_static_share(figures, first, op, deck, -3.0)
    # 5 mW more from vcc and 1.2 mW more from vddl at the operating point
    assert figures["pdc_vcc_mw"] == pytest.approx(107.5)
    assert figures["pdc_vddl_mw"] == pytest.approx(6.0)
    assert figures["pdc_mw"] == pytest.approx(113.5)
    assert figures["pae_pct"] == pytest.approx(100 * (10 - 10 ** -0.3) / 113.5)
    assert figures["vce_other_max_v"] == pytest.approx(1.5)
    assert figures["vcb_other_max_v"] == pytest.approx(0.7)
    # a larger figure of the run itself stays
    figures["vce_other_max_v"] = 2.0
    tran.add_static_share(figures, first, op, deck, -3.0)
    assert figures["vce_other_max_v"] == pytest.approx(2.0)


def test_static_share_without_a_supply_current_fails():
    first = {"v(vcc)": np.array([2.5]), "i(vvcc)": np.array([-0.04]), "v(vddl)": np.array([1.2]),
             "i(vvddl)": np.array([-0.004])}
    op = {"v(vcc)": np.array([2.5]), "v(vddl)": np.array([1.2]), "i(vvddl)": np.array([-0.005]),
          "v(c1)": np.array([1.5]), "v(b1)": np.array([0.8])}
    figures = {"pout_on_dbm": 10.0, "pdc_vcc_mw": 100.0, "pdc_vddl_mw": 4.8, "pdc_mw": 104.8}
    with pytest.raises(ValueError):
        tran.add_static_share(figures, first, op, "XQ1 c1 b1 0 0 npn13G2 Nx=1\n", -3.0)
