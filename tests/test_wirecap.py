import pytest

from legook.wirecap import main, wiring_ff

NETLIST = """* test
.subckt legook_core dout col gnd
Cw0 dout gnd 4.4e-14
Cw1 col dout 2f
Cw2 col gnd 0.01p
X1 dout col gnd npn13g2 nx=8
.ends
.subckt other dout col
C1 dout col 1p
.ends
"""


def test_sums_each_net():
    totals = wiring_ff(NETLIST, "legook_core", ["dout", "col"])
    assert totals["dout"] == pytest.approx(46.0)
    assert totals["col"] == pytest.approx(12.0)


def test_group_counts_each_capacitor_once():
    totals = wiring_ff(NETLIST, "legook_core", {"tree": ["dout", "col"], "col": ["col"]})
    assert totals["tree"] == pytest.approx(56.0)
    assert totals["col"] == pytest.approx(12.0)


def test_group_with_unknown_net_fails():
    with pytest.raises(ValueError, match="no net cola"):
        wiring_ff(NETLIST, "legook_core", {"tree": ["dout", "cola"]})


def test_other_subcircuit_ignored():
    assert wiring_ff(NETLIST, "other", ["dout"])["dout"] == pytest.approx(1000.0)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt legook_core dout col gnd\nCw0 dout gnd\n.ends\n", "incomplete"),
    (".subckt legook_core dout col gnd\nCw0 dout gnd 4x4\n.ends\n", "not a number"),
    (".subckt legook_core dout gnd\n.ends\n", "no net col"),
])
def test_bad_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        wiring_ff(text, "legook_core", ["dout", "col"])


def test_main_prints_and_fails(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert main(["--netlist", str(path), "--net", "dout", "--net", "col"]) == 0
    out = capsys.readouterr().out
    assert "dout_wire_ff = 46" in out and "col_wire_ff = 12" in out
    assert main(["--netlist", str(path), "--net", "tree=dout,col"]) == 0
    assert "tree_wire_ff = 56" in capsys.readouterr().out
    assert main(["--netlist", str(tmp_path / "missing.spice"), "--net", "dout"]) == 1
