from legook.netlist import read_deck
from legook.report import report


def test_figures_printed_by_name(capsys):
    assert report("x", lambda: {"a_db": 1.5, "b_ps": 120.0}) == 0
    assert capsys.readouterr().out.splitlines() == ["a_db = 1.5", "b_ps = 120"]


def test_failed_measurement_returns_one(capsys):
    def broken():
        raise ValueError("no value")

    assert report("x", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no value" in captured.err


def test_relative_include_is_inlined(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inv a y\n.ends inv\n")
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.include /opt/models.lib\nX1 p q inv\n")
    text = read_deck(str(tmp_path / "run.sp"))
    assert ".subckt inv a y" in text
    assert ".include /opt/models.lib" in text
