import numpy as np
import pytest

from legook.netlist import devices, NetlistError
from legook.stress import mos_peaks, hbt_peaks, hbt_group
from legook.raw import RawError

DECK = """* stress test
.subckt inv in out vdd gnd
XM1 out in vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM2 out in gnd gnd sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
.ends inv
.subckt top a b vdd gnd
X1 a b vdd gnd inv
XQ1 vdd b gnd gnd npn13G2 Nx=8
.ends top
Xdut p q vcc 0 top
V1 vcc 0 2.5
.control
tran 1p 1n
.endc
.end
"""


def plot_with(p, q, vcc):
    n = len(p)
    return {"time": np.linspace(0, 1e-9, n), "v(p)": np.asarray(p, float), "v(q)": np.asarray(q, float),
            "v(vcc)": np.full(n, vcc)}


def test_flatten_maps_ports_to_top_nets():
    found = {path: nets for path, _model, nets in devices(DECK, {"sg13_hv_pmos", "sg13_lv_nmos", "npn13g2"})}
    assert found["xdut.x1.xm1"] == ["q", "p", "vcc", "vcc"]
    assert found["xdut.x1.xm2"] == ["q", "p", "0", "0"]
    assert found["xdut.xq1"] == ["vcc", "q", "0", "0"]


def test_worst_pair_of_terminals_per_class():
    # lv device sees q to ground: 1.4 V peak; hv device sees vcc to p: 2.5 V
    plot = plot_with([0, 0.2, 0], [0.5, 1.4, 0.3], 2.5)
    worst = mos_peaks(DECK, plot)
    assert worst["lv"][0] == pytest.approx(1.4)
    assert worst["lv"][1] == "xdut.x1.xm2"
    assert worst["hv"][0] == pytest.approx(2.5)


def test_hbt_peaks_pick_the_larger_in_both_orders():
    deck = DECK.replace("XQ1 vdd b gnd gnd npn13G2 Nx=8", "XQ1 vdd b gnd gnd npn13G2 Nx=8\nXQ2 b a gnd gnd npn13G2 Nx=8")
    for q_peak, expected in ((3.0, 3.0), (1.0, 2.5)):
        plot = plot_with([0, 0.1, 0], [0.2, q_peak, 0.1], 2.5)
        worst = hbt_peaks(deck, plot, lambda path: "all")
        assert worst["all"][0] == pytest.approx(expected)


def test_unsaved_node_fails():
    plot = plot_with([0, 1], [0, 1], 2.5)
    del plot["v(q)"]
    with pytest.raises(RawError):
        mos_peaks(DECK, plot)


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError):
        devices(DECK.replace("X1 a b vdd gnd inv", "X1 a b vdd inv"), {"sg13_lv_nmos"})


def test_hbt_groups_by_schematic_and_extracted_names():
    assert hbt_group("xdut.xcore.xcell1.xq2") == "cb"
    assert hbt_group("xdut.xcore.xcell4_xq3") == "cb"
    assert hbt_group("xdut.xcore.xcell1.xq1") == "ce"
    assert hbt_group("xdut.xcore.xcell3_xq1") == "ce"
    assert hbt_group("xdut.xcore.xdriver_xq1") == "drv"
    assert hbt_group("xdut.xcore.xdriver.xq1") == "drv"
    assert hbt_group("xdut.xbias.xqpa1") == "other"


def test_spice_numbers_with_their_suffixes():
    from legook.netlist import number
    assert number("4.7f") == pytest.approx(4.7e-15)
    assert number("0.4u") == pytest.approx(0.4e-6)
    assert number("1.215e-11") == pytest.approx(1.215e-11)
    assert number("2MEG") == pytest.approx(2e6)
    assert number("3m") == pytest.approx(3e-3)
    for garbled in ("4x4", "", "u", "1.2.3p"):
        with pytest.raises(NetlistError):
            number(garbled)
