import pytest

from legook.fingers import merge, number, FingerError, main

FINGERS = """.subckt core a b c vdd gnd
X1 a b c gnd sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=5u l=0.45u pre_layout=0
X2 c b a gnd sg13_hv_nmos ad=4p pd=7u as=8p ps=11u w=5u l=0.45u pre_layout=0
X3 a c vdd vdd sg13_hv_pmos ad=1p pd=3u as=1p ps=3u w=4u l=0.4u pre_layout=0
X4 a b c gnd sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=5u l=0.9u pre_layout=0
C1 a gnd 2f
.ends core
"""


def words_of(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_two_fingers_become_one_device_with_areas_by_net():
    lines = merge(FINGERS.splitlines())
    mos = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(mos) == 2
    nets, params = words_of(mos[0])
    assert nets == ["X1", "a", "b", "c", "gnd", "sg13_hv_nmos"]
    assert params["ng"] == "2"
    assert number(params["w"]) == pytest.approx(10e-6)
    # X2 is drawn with source and drain swapped: its as (8p) lies on net a
    assert number(params["ad"]) == pytest.approx(9e-12)
    assert number(params["as"]) == pytest.approx(6e-12)
    assert number(params["pd"]) == pytest.approx(14e-6)
    assert number(params["ps"]) == pytest.approx(12e-6)


def test_other_length_gate_or_model_stays_apart():
    lines = merge(FINGERS.splitlines())
    assert any(line.startswith("X4 ") and "ng=1" in line for line in lines)
    assert any(line.startswith("X3 ") and "sg13_hv_pmos" in line for line in lines)
    assert "C1 a gnd 2f" in lines


def test_garbled_line_fails():
    with pytest.raises(FingerError):
        merge(["X1 a b c gnd sg13_hv_nmos w=5u l=0.45u junk"])
    with pytest.raises(FingerError):
        merge(["X1 a b c gnd sg13_hv_nmos l=0.45u"])
    with pytest.raises(FingerError):
        merge(["X1 a b c gnd sg13_hv_nmos w=5q l=0.45u", "X2 a b c gnd sg13_hv_nmos w=5q l=0.45u"])


def test_missing_or_empty_input_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
