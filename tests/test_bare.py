import numpy as np
import pytest

from legook import bare

# NETLISTS

TX = """Xdut rf_in rf_out data code4 code3 code2 code1 code0 clk thp thn cmp_out vcc vddl 0 legook_tx
.subckt legook_tx rf_in rf_out data code4 code3 code2 code1 code0 clk thp thn cmp_out vcc vddl gnd
Xbias i_trim vb_pa vb_drv vcc_drv vcb vcc_pa vcc gnd legook_bias
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc gnd legook_dac
Xdetector rf_out det rep i_det vcc gnd legook_detector
Xcomparator rep det thp thn clk cmp_out vddl gnd legook_comparator
.ends legook_tx
"""


def test_probed_netlist_puts_a_source_in_each_dac_output():
    lines = bare.probed_netlist(TX).splitlines()
    assert "Xdac code4 code3 code2 code1 code0 i_trim_dac i_det_dac vddl vcc gnd legook_dac" in lines
    assert "Vdac_trim i_trim_dac i_trim 0" in lines
    assert "Vdac_det i_det_dac i_det 0" in lines
    assert any(line.startswith("Xcomparator") for line in lines)


def test_bare_netlist_drops_dac_and_comparator():
    text = bare.bare_netlist(TX, 2.6e-4, -4.15e-5)
    assert "legook_dac" not in text and "legook_comparator" not in text
    lines = text.splitlines()
    assert "Idac_trim vcc i_trim dc 2.600000000e-04" in lines
    assert "Idac_det gnd i_det dc -4.150000000e-05" in lines
    assert "Xbias i_trim vb_pa vb_drv vcc_drv vcb vcc_pa vcc gnd legook_bias" in lines


def test_netlist_without_one_dac_fails():
    with pytest.raises(ValueError):
        bare.bare_netlist(TX.replace("legook_dac", "legook_dac_old"), 1e-4, 0)
    doubled = TX.replace("Xdetector", "Xdac2 code4 code3 code2 code1 code0 a b vddl vcc gnd legook_dac\nXdetector")
    with pytest.raises(ValueError):
        bare.probed_netlist(doubled)
    with pytest.raises(ValueError):
        bare.probed_netlist(TX.replace("i_det vddl vcc gnd legook_dac", "i_det vddl vcc legook_dac"))


def test_operating_point_keeps_the_transmitter_without_its_left_out_blocks():
    level = np.linspace(0, 31, 311)
    plot = {
        "v-sweep": level,
        "v(xdut.vb_pa)": 0.7 + 0.01 * level,
        "v(xdut.xdac.nn)": 0.5 + 0 * level,
        "v(xdut.xcomparator.latch_p)": 1.0 + 0 * level,
        "v(xdut.i_trim_dac)": 1.3 + 0 * level,
        "v(rf_out)": 0 * level,
        "i(v.xdut.vdac_trim)": 1e-4 + 0 * level,
        "xdut.xcore.xcell1_vlo": 0.74 + 0 * level,
    }
    start = bare.operating_point(plot, 50, bare.left_out_paths(TX))
    assert start == pytest.approx({"xdut.vb_pa": 0.75, "xdut.xcore.xcell1_vlo": 0.74, "rf_out": 0.0})


def test_left_out_paths_name_the_dac_and_comparator():
    assert bare.left_out_paths(TX) == ("xdut.xdac.", "xdut.xcomparator.")
    assert bare.probes(TX) == ("i(v.xdut.vdac_trim)", "i(v.xdut.vdac_det)")


DETECTOR = """Xdut rf_out det rep i_det vcc 0 legook_detector
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac
Xmtrim i_trim i_trim 0 0 sg13_hv_nmos w=80u l=2u ng=8 m=1
"""


def test_a_dac_at_the_top_level_without_a_comparator():
    assert bare.left_out_paths(DETECTOR) == ("xdac.",)
    assert bare.probes(DETECTOR) == ("i(vdac_trim)", "i(vdac_det)")
    lines = bare.bare_netlist(DETECTOR, 7e-4, -4e-5).splitlines()
    assert lines[:3] == ["Xdut rf_out det rep i_det vcc 0 legook_detector", "Idac_trim vcc i_trim dc 7.000000000e-04",
                         "Idac_det 0 i_det dc -4.000000000e-05"]


def test_a_subcircuit_placed_twice_around_the_dac_fails():
    with pytest.raises(ValueError):
        bare.scope(TX + "Xdut2 a b c d e f g h i j k l m n o legook_tx\n")


def test_a_run_that_starts_elsewhere_fails():
    start = {node: 0.9 for node in bare.START_NODES}
    plot = {f"v({node})": np.array([0.9, 0.8]) for node in bare.START_NODES}
    bare.check_start(plot, start, "trim_31")
    plot["v(xdut.vb_pa)"] = np.array([0.89, 0.9])
    with pytest.raises(ValueError):
        bare.check_start(plot, start, "trim_31")
    del plot["v(xdut.vcb)"]
    plot["v(xdut.vb_pa)"] = np.array([0.9, 0.9])
    with pytest.raises(ValueError):
        bare.check_start(plot, start, "trim_31")


def test_control_section_is_cut_out_whole():
    deck = "title\nR1 a 0 1k\n.control\ntran 1p 1n\nprint v(a)\n.endc\n.end\n"
    assert bare.control_section(deck) == ".control\ntran 1p 1n\nprint v(a)\n.endc\n.end\n"
    assert bare.control_section("title\nR1 a 0 1k\n.end\n") == ""
    with pytest.raises(ValueError):
        bare.control_section("title\n.control\ntran 1p 1n\n.end\n")


LOG = """Circuit: detector
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
rf_out                                       0
det                                   0.645671
rep                                   0.645683
vvcc#branch                         -0.0379664

low = 1.8e-01
"""


def test_initial_solution_reads_the_node_table():
    first = bare.initial_solution(LOG)
    assert first["det"] == pytest.approx(0.645671)
    assert first["rep"] == pytest.approx(0.645683)
    assert first["vvcc#branch"] == pytest.approx(-0.0379664)
    assert "low" not in first


def test_log_without_initial_solution_fails():
    with pytest.raises(ValueError):
        bare.initial_solution("Circuit: detector\nlow = 1.8e-01\n")
    with pytest.raises(ValueError):
        bare.initial_solution("Initial Transient Solution\n--------\n\nNode Voltage\n---- -------\n\n")
