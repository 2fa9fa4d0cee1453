import pytest

from legook.netlist import NetlistError
from legook.segments import joined, main, restored, segments

SCHEMATIC = """* core
.subckt core din col gnd
Xd din mid gnd drv
Xla mid t gnd inductor2 w=4e-6 s=2e-6 d=20e-6 nr_r=1
Xlb t c1 gnd inductor2 w=4e-6 s=2e-6 d=30e-6 nr_r=1
Xlc t col gnd inductor2 w=6e-6 s=4e-6 d=90e-6 nr_r=1
Xcell c1 gnd cap_cmim w=8e-6 l=8e-6 m=1
.ends core
.subckt drv a b gnd
Xq b a gnd gnd npn13G2 Nx=8
.ends drv
"""

EXTRACTED = """* core, extracted by Magic
.subckt core din col gnd
X0 mid din gnd gnd npn13g2 nx=8
X1 c1 gnd cap_cmim l=8u w=8u
Rw0 mid t 0.05
Rw1 c1 t 0.08
Rw2 col t 0.2
Cw0 la_body gnd 4e-15
Cw1 la_body lb_body 2e-15
Cw2 lb_body gnd 1e-15
Cw3 lc_body col 6e-15
Cw4 t gnd 3e-15
Rfloat0 la_body 0 1e15
Rfloat1 lb_body 0 1e15
Rfloat2 lc_body 0 1e15
Rfloat3 net_1_2 0 1e15
.ends core
"""


def test_lines_found_with_their_ends():
    assert [(name, a, b) for name, a, b, _ in segments(SCHEMATIC, "core")] == [
        ("Xla", "mid", "t"), ("Xlb", "t", "c1"), ("Xlc", "t", "col")]


def test_join_keeps_the_port_name_and_drops_the_lines():
    text = joined(SCHEMATIC, "core")
    assert "inductor2" not in text
    assert "Xd din col gnd drv" in text
    assert "Xcell col gnd cap_cmim w=8e-6 l=8e-6 m=1" in text
    # the other subcircuit is left alone
    assert "Xq b a gnd gnd npn13G2 Nx=8" in text


def test_restore_puts_each_line_between_its_nets_and_halves_body_capacitance():
    text = restored(EXTRACTED, SCHEMATIC, "core")
    lines = text.splitlines()
    assert not any(line.startswith("Rw") for line in lines)
    assert "Xlb t c1 gnd inductor2 w=4e-6 s=2e-6 d=30e-6 nr_r=1" in lines
    caps = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Cw"):
            key = frozenset(words[1:3])
            caps[key] = caps.get(key, 0.0) + float(words[3])
    # 4 fF from la's body to gnd goes half to mid, half to t
    assert caps[frozenset(("mid", "gnd"))] == pytest.approx(2e-15)
    assert caps[frozenset(("t", "gnd"))] == pytest.approx(3e-15 + 2e-15 + 0.5e-15)
    # 2 fF between the bodies of la (mid, t) and lb (t, c1): a quarter each, t to t dropped
    assert caps[frozenset(("mid", "c1"))] == pytest.approx(0.5e-15)
    assert caps[frozenset(("mid", "t"))] == pytest.approx(0.5e-15)
    assert caps[frozenset(("t", "c1"))] == pytest.approx(0.5e-15)
    # lc's body to its own end col: half is col to col and goes, half is t to col
    assert caps[frozenset(("t", "col"))] == pytest.approx(3e-15)
    assert not any("_body" in line for line in lines)
    assert "Rfloat3 net_1_2 0 1e15" in lines
    # the driver's HBT, numbered by the extraction, is named as in the schematic
    assert "Xd_Xq mid din gnd gnd npn13g2 nx=8" in lines


def test_restore_does_not_depend_on_the_order_of_the_resistor_ends():
    swapped = EXTRACTED.replace("Rw0 mid t 0.05", "Rw0 t mid 0.05")
    assert restored(swapped, SCHEMATIC, "core") == restored(EXTRACTED, SCHEMATIC, "core")


@pytest.mark.parametrize("change, message", [
    (("Rw2 col t 0.2\n", ""), "no extracted resistor for the lines between col t"),
    (("Rw2 col t 0.2\n", "Rw2 col t 0.2\nRw3 c1 mid 0.1\n"), "is no drawn line"),
    (("Rw2 col t 0.2\n", "Rw2 col t 0.2\nRw3 t col 0.1\n"), "two resistors"),
    (("Cw3 lc_body col 6e-15\n", ""), "no extracted capacitance on lc_body"),
    (("Cw4 t gnd 3e-15", "Cw4 t gnd"), "incomplete"),
    ((".ends core\n", ""), "no .ends"),
    (("X0 mid din gnd", "X0 t din gnd"), "has no match in the schematic"),
])
def test_garbled_extraction_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        restored(EXTRACTED.replace(*change), SCHEMATIC, "core")


def test_schematic_without_lines_or_cell_fails():
    with pytest.raises(NetlistError, match="holds no inductor2"):
        joined(SCHEMATIC.replace("inductor2", "other"), "core")
    with pytest.raises(NetlistError, match="no subcircuit"):
        joined(SCHEMATIC, "nocore")
    with pytest.raises(NetlistError, match="joins the ports"):
        joined(SCHEMATIC.replace("Xlc t col", "Xlc din col"), "core")


def test_main_writes_and_fails(tmp_path):
    schematic, extracted = tmp_path / "core.spice", tmp_path / "split.spice"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    assert main(["join", str(schematic), str(tmp_path / "joined.spice"), "--cell", "core"]) == 0
    assert main(["restore", str(extracted), str(tmp_path / "out.spice"), "--schematic", str(schematic), "--cell", "core"]) == 0
    assert "inductor2" in (tmp_path / "out.spice").read_text()
    assert main(["restore", str(extracted), str(tmp_path / "out.spice"), "--cell", "core"]) == 1
    assert main(["join", str(tmp_path / "missing.spice"), str(tmp_path / "x.spice")]) == 1
