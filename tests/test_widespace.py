import pathlib
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from legook.widespace import METALS, main, read_top, wide_spaces

CASES = tomllib.loads((pathlib.Path(__file__).parent / "cases" / "widespace.toml").read_text())["case"]
LAYERS = dict(METALS, TopMetal1=(126, 0), IND=(27, 0))


def write_gds(path, boxes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
    for metal, *corners in boxes:
        index = layout.layer(*LAYERS[metal])
        cell.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(tmp_path, case):
    layout, top = read_top(str(write_gds(tmp_path / "case.gds", case["boxes"])))
    found = [(rule, metal, round(gap, 4), round(x, 4), round(y, 4))
             for rule, metal, gap, x, y, _ in wide_spaces(layout, top)]
    assert found == [tuple(space) for space in case["spaces"]]


def test_run_is_reported(tmp_path):
    layout, top = read_top(str(write_gds(tmp_path / "case.gds", CASES[0]["boxes"])))
    assert wide_spaces(layout, top)[0][5] == pytest.approx(12.0)


def test_main_prints_and_fails(tmp_path, capsys):
    assert main([str(write_gds(tmp_path / "bad.gds", CASES[0]["boxes"]))]) == 1
    out = capsys.readouterr().out
    assert "M5.f Metal5: 0.500 um" in out and "(10.000, 20.250)" in out and "wide_space_errors = 1" in out
    assert main([str(write_gds(tmp_path / "good.gds", CASES[1]["boxes"]))]) == 0
    assert "wide_space_errors = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "missing.gds")]) == 1
    assert "no layout" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    assert main([str(path)]) == 1
    assert "widespace failed" in capsys.readouterr().err


def test_no_metal_fails(tmp_path, capsys):
    assert main([str(write_gds(tmp_path / "top1.gds", [["TopMetal1", 0, 0, 20, 20]]))]) == 1
    assert "none of Metal1" in capsys.readouterr().err


def test_cell_choice(tmp_path):
    path = write_gds(tmp_path / "two.gds", CASES[0]["boxes"], cells=("other", "top"))
    with pytest.raises(ValueError, match="2 top cells"):
        read_top(str(path))
    with pytest.raises(ValueError, match="no cell core"):
        read_top(str(path), "core")
    layout, top = read_top(str(path), "top")
    assert len(wide_spaces(layout, top)) == 1


ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_planted_fault_is_found(tmp_path):
    """The core drawn from a patched copy of its script shows the four spaces the patch makes."""
    for tool in ("make", "magic", "patch"):
        assert shutil.which(tool), f"missing tool: {tool}"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "core_plane_mim_space.patch")],
                   cwd=tmp_path, check=True)
    # the project's own layout rule, run in the copy
    subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "build/layout/legook_core.gds"],
                   cwd=tmp_path, stdout=subprocess.DEVNULL, check=True, timeout=300)
    layout, top = read_top(str(tmp_path / "build" / "layout" / "legook_core.gds"), "legook_core")
    found = wide_spaces(layout, top)
    assert [(rule, round(gap, 3)) for rule, _, gap, *_ in found] == [("M5.f", 0.5)] * 4
    assert sorted(round(x, 2) for _, _, _, x, _, _ in found) == [-66.45, -26.5, 26.5, 66.45]
