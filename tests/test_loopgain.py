import math
import shutil

import numpy as np
import pytest

from legook.loopgain import (LoopError, State, figures, insert_probes, loop_gains, margin, measure,
                             node_voltages, nodeset_lines, parse_break, parse_state, return_ratio,
                             worst_difference)
from legook.raw import RawError

CELL = """* cells
.subckt amp a b gnd
XQ1 c fb gnd gnd npn13G2 Nx=1
XQ2 c fb e gnd npn13G2 Nx=1
XR1 fb a gnd rppd w=1e-6 l=2e-6 m=1 b=0
C1 fb gnd 10f m=1
.ends
.subckt other fb
R1 fb 0 1k
.ends
"""


def two_pole(freq, gain, pole_a, pole_b):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / pole_a) * (1 + s / pole_b))


def two_pole_margin(gain, pole_a, pole_b):
    # |T| = 1 is a quadratic in f^2
    a2, b2 = pole_a ** 2, pole_b ** 2
    u = np.roots([1 / (a2 * b2), 1 / a2 + 1 / b2, 1 - gain ** 2])
    f = math.sqrt(max(u.real))
    return 180 - math.degrees(math.atan(f / pole_a) + math.atan(f / pole_b)), f


# MARGIN

@pytest.mark.parametrize("gain, pole_b", [(1000, 30e6), (1000, 10e6), (2000, 10e6), (100, 100e6)])
def test_margin_of_two_poles(gain, pole_b):
    freq = np.logspace(3, 11, 161)
    pm, ugf = margin(freq, two_pole(freq, gain, 10e3, pole_b))
    expected_pm, expected_ugf = two_pole_margin(gain, 10e3, pole_b)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.02)


def test_positive_feedback_fails():
    freq = np.logspace(3, 11, 161)
    with pytest.raises(LoopError, match="positive"):
        margin(freq, -two_pole(freq, 1000, 10e3, 30e6))


@pytest.mark.parametrize("worst_decade", [4 + 1 / 3, 5.5])
def test_least_margin_over_three_crossings(worst_decade):
    # gain crosses one at 10^4.33, 10^5.5 and 10^7 Hz; the phase dips to -160 deg at one of them
    decade = np.linspace(3, 11, 801)
    gain_db = np.interp(decade, [3, 5, 6, 8, 11], [20, -10, 10, -20, -60])
    phase = -10 - 150 * np.exp(-(((decade - worst_decade) / 0.3) ** 2))
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    pm, ugf = margin(10 ** decade, loop)
    assert pm == pytest.approx(20, abs=1)
    assert ugf == pytest.approx(10 ** worst_decade, rel=0.03)


def test_gain_below_one_fails():
    freq = np.logspace(3, 11, 161)
    with pytest.raises(LoopError, match="below one"):
        margin(freq, two_pole(freq, 0.5, 10e3, 30e6))


def test_gain_above_one_at_the_top_fails():
    freq = np.logspace(3, 6, 61)
    with pytest.raises(LoopError, match="still"):
        margin(freq, two_pole(freq, 1000, 10e3, 30e6))


def test_garbled_loop_gain_fails():
    freq = np.logspace(3, 11, 161)
    loop = two_pole(freq, 1000, 10e3, 30e6)
    loop[10] = np.nan
    with pytest.raises(LoopError):
        margin(freq, loop)
    with pytest.raises(LoopError):
        margin(freq[::-1], two_pole(freq, 1000, 10e3, 30e6))
    with pytest.raises(LoopError):
        margin(freq[:5], loop)


# RETURN RATIO

def probe_readings(y11, y12, y21, y22):
    """What the two runs read at a break whose two sides form the two-port y."""
    # voltage run: V2 - V1 = 1 and no net current into the break
    v1 = -(y12 + y22) / (y11 + y21 + y12 + y22)
    # current run: V1 = V2 and 1 A into the break
    i_probe = (y11 + y12) / (y11 + y12 + y21 + y22)
    return v1 + 1, i_probe


def test_return_ratio_of_a_unilateral_loop():
    y11, y12, y22 = 1e-3, 0.05, 2e-4
    assert return_ratio(*probe_readings(y11, y12, 0.0, y22)) == pytest.approx(y12 / (y11 + y22))


def test_return_ratio_of_a_positive_loop_is_negative():
    assert return_ratio(*probe_readings(1e-3, -0.05, 0.0, 2e-4)) == pytest.approx(-0.05 / 1.2e-3)


# NETLIST

def test_probe_moves_only_the_named_pins():
    text, probes = insert_probes(CELL, "amp", [parse_break("one=fb:XQ2")])
    assert probes == {"one": ("fb", "fb_loop_one")}
    lines = text.splitlines()
    assert "XQ1 c fb gnd gnd npn13G2 Nx=1" in lines
    assert "XQ2 c fb_loop_one e gnd npn13G2 Nx=1" in lines
    assert "Vloop_one fb_loop_one fb dc 0 ac 0" in lines
    assert "Iloop_one 0 fb_loop_one dc 0 ac 0" in lines
    # the probe sits inside amp, and the other cell keeps its node
    assert lines.index("Vloop_one fb_loop_one fb dc 0 ac 0") < lines.index(".ends")
    assert "R1 fb 0 1k" in lines


def test_probe_moves_every_pin_of_an_instance_on_the_node():
    text, _probes = insert_probes(CELL, "amp", [parse_break("two=fb:XR1,C1")])
    assert "XR1 fb_loop_two a gnd rppd w=1e-6 l=2e-6 m=1 b=0" in text
    assert "C1 fb_loop_two gnd 10f m=1" in text


@pytest.mark.parametrize("spec, cell", [
    ("one=fb:XQ9", "amp"),        # no such instance
    ("one=nowhere:XQ1", "amp"),   # no such node
    ("one=e:XQ1", "amp"),         # instance without a pin on the node
    ("one=fb:XQ1", "missing"),    # no such cell
])
def test_bad_break_fails(spec, cell):
    with pytest.raises(LoopError):
        insert_probes(CELL, cell, [parse_break(spec)])


def test_instance_named_twice_fails():
    with pytest.raises(LoopError, match="2 instances"):
        insert_probes(CELL.replace("C1 fb gnd 10f", "XQ1 fb gnd 10f"), "amp", [parse_break("one=fb:XQ1")])


def test_same_loop_twice_fails():
    with pytest.raises(LoopError):
        insert_probes(CELL, "amp", [parse_break("one=fb:XQ1"), parse_break("one=fb:XQ2")])


@pytest.mark.parametrize("text", ["fb:XQ1", "one=fb", "one=:XQ1", "one=fb:", "1one=fb:XQ1"])
def test_garbled_break_fails(text):
    with pytest.raises(LoopError):
        parse_break(text)


@pytest.mark.parametrize("text", ["on", "on:", "on:code", "on:code=1,", "On Full:code=1"])
def test_garbled_state_fails(text):
    with pytest.raises(LoopError):
        parse_state(text)


def test_state_reads_its_parameters():
    state = parse_state("on_full:data_on=1,Code_On=0.5")
    assert state.name == "on_full" and state.params == {"data_on": "1", "code_on": "0.5"}


# FIGURES

def test_figures_pick_the_least_margin_in_both_orders():
    rows = [(("on", "vcb"), (52.0, 80e6)), (("off", "vcb"), (41.0, 90e6)), (("on", "shunt"), (60.0, 50e6))]
    for order in (rows, rows[::-1]):
        result = figures(dict(order))
        assert result["vcb_pm_deg"] == 41.0
        assert result["vcb_ugf_mhz"] == 90.0
        assert result["shunt_pm_deg"] == 60.0
        assert result["phase_margin_deg"] == 41.0


def test_missing_plot_or_vector_fails():
    probes = {"one": ("fb", "fb_loop_one")}
    plot = {"frequency": np.array([1.0, 2.0]), "v(x.fb_loop_one)": np.ones(2)}
    with pytest.raises(LoopError):
        loop_gains([("AC Analysis", plot)], probes, "x")
    with pytest.raises(RawError):
        loop_gains([("AC Analysis", plot)] * 2, probes, "x")


# OPERATING POINT FROM THE RAMP

def test_node_voltages_keep_nodes_at_the_last_point():
    plot = {"time": np.array([0.0, 1e-6]), "v(xdut.vcb)": np.array([0.0, 1.36]), "xdut.xq1.t": np.array([0, 9.5]),
            "i(vvcc)": np.array([0.0, -0.05]), "q.xdut.xq1.qnpn13g2#collci": np.array([0, 1.1]),
            "vvcc#branch": np.array([0, -0.05])}
    assert node_voltages(plot) == {"xdut.vcb": 1.36, "xdut.xq1.t": 9.5}
    with pytest.raises(LoopError):
        node_voltages({"time": np.array([0.0]), "i(vvcc)": np.array([0.0])})


def test_nodesets_cover_every_node():
    voltages = {f"n{k}": 0.1 * k for k in range(10)}
    lines = nodeset_lines(voltages).splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(n3)=0.3" in lines[0] and "v(n9)=0.9" in lines[1]


def test_worst_difference_in_both_orders():
    ramp = {"a": 1.0, "b": 2.0, "c": 3.0}
    op = {"a": 1.001, "b": 2.03, "c": 3.0, "d": 7.0}
    for first, second in ((ramp, op), (op, ramp)):
        volts, node = worst_difference(first, second)
        assert node == "b" and volts == pytest.approx(0.03)
    with pytest.raises(LoopError):
        worst_difference({"a": 1.0}, {"b": 1.0})


# WHOLE MEASUREMENT ON A KNOWN LOOP

LOOP_CELL = """* a loop of one inverting and one plain transconductor
.subckt loopcell fb gnd
G1 o 0 in 0 {gm1}
R1 o 0 100k
C1 o 0 {c1}
G2 0 fb o 0 1m
R2 fb 0 1k
C2 fb 0 {c2}
Rin fb in 1k
Rg in 0 4k
* no operating point when bad is 1
B1 nosol 0 I = {bad}*1e-3*(1 + v(nosol)*v(nosol))
R3 nosol 0 1k
.ends
"""

LOOP_DECK = """* known loop
.param gm1=1m c1=1.6n c2=1n bad=0
Xdut fbtop 0 loopcell
.end
"""


def known_loop(freq, gm1, c1, c2):
    s = 2j * np.pi * np.asarray(freq)
    z1 = 1 / (1 / 100e3 + s * c1)
    z2 = 1 / (1 / 1e3 + s * c2 + 1 / 5e3)
    return gm1 * z1 * 1e-3 * z2 * 4 / 5


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_measure_matches_a_known_loop(tmp_path):
    (tmp_path / "deck.sp").write_text(LOOP_DECK)
    (tmp_path / "cells.spice").write_text(LOOP_CELL)
    (tmp_path / "header.spice").write_text("* no models\n")
    states = [State("slow", {"c1": "1.6n"}), State("fast", {"gm1": "4m", "c1": "0.4n"})]
    results = measure(str(tmp_path / "deck.sp"), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                      "loopcell", "xdut", [parse_break("main=fb:Rin")], states, str(tmp_path), str(tmp_path),
                      sweep="dec 40 1k 10g")
    freq = np.logspace(3, 10, 281)
    for name, gm1, c1 in (("slow", 1e-3, 1.6e-9), ("fast", 4e-3, 0.4e-9)):
        pm, ugf = results[(name, "main")]
        expected_pm, expected_ugf = margin(freq, known_loop(freq, gm1, c1, 1e-9))
        assert pm == pytest.approx(expected_pm, abs=0.5)
        assert ugf == pytest.approx(expected_ugf, rel=0.02)
    assert results[("fast", "main")][0] < results[("slow", "main")][0] - 10


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_measure_fails_without_an_operating_point(tmp_path):
    (tmp_path / "deck.sp").write_text(LOOP_DECK)
    (tmp_path / "cells.spice").write_text(LOOP_CELL)
    (tmp_path / "header.spice").write_text("* no models\n")
    states = [State("good", {"bad": "0"}), State("broken", {"bad": "1"})]
    with pytest.raises(LoopError, match="converge"):
        measure(str(tmp_path / "deck.sp"), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                "loopcell", "xdut", [parse_break("main=fb:Rin")], states, str(tmp_path), str(tmp_path),
                sweep="dec 10 1k 10g")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_state_on_a_missing_parameter_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(LOOP_DECK)
    (tmp_path / "cells.spice").write_text(LOOP_CELL)
    (tmp_path / "header.spice").write_text("* no models\n")
    with pytest.raises(LoopError, match="no .param"):
        measure(str(tmp_path / "deck.sp"), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                "loopcell", "xdut", [parse_break("main=fb:Rin")], [State("odd", {"gm9": "1m"})],
                str(tmp_path), str(tmp_path))


def test_left_out_instances_go_and_others_stay():
    from legook import loopgain
    text = "Xbias a b legook_bias\nXcomparator rep det legook_comparator\nR1 a 0 1k\n"
    kept = loopgain.without_instances(text, {"legook_comparator"})
    assert kept == "Xbias a b legook_bias\nR1 a 0 1k\n"
    with pytest.raises(ValueError):
        loopgain.without_instances(text, {"legook_dac"})
