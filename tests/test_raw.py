import numpy as np
import pytest

from legook.raw import read_raw, vector, core_vector, RawError


def write_raw(path, names, rows, points=None, flags="real"):
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


def test_reads_vectors_by_name(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)", "v(x1.n)"], [[0, 1.5, -2], [1e-9, 2.5, -3]])
    (name, plot), = read_raw(path)
    assert name == "Transient Analysis"
    assert list(vector(plot, "v(OUT)")) == [1.5, 2.5]
    assert list(vector(plot, "v(x1.n)")) == [-2, -3]


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1.0]])
    (_, plot), = read_raw(path)
    with pytest.raises(RawError):
        vector(plot, "v(in)")


def test_short_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1.0]], points=5)
    with pytest.raises(RawError):
        read_raw(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("hello\n")
    with pytest.raises(RawError):
        read_raw(path)


def test_device_current_found_by_its_probe_name(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "i(@c.x1.c1[i])"], [[0, 2e-3], [1e-9, 3e-3]])
    (_, plot), = read_raw(path)
    assert list(vector(plot, "@c.x1.c1[i]")) == [2e-3, 3e-3]


def test_core_vector_takes_the_schematic_or_the_extracted_name():
    schematic = {"v(xdut.xcore.xcell2.bcb)": np.array([1.0])}
    extracted = {"v(xdut.xcore.xcell2_bcb)": np.array([2.0]),
                 "@q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]": np.array([3.0])}
    assert core_vector(schematic, "v(xdut.xcore.xcell2.bcb)")[0] == 1.0
    assert core_vector(extracted, "v(xdut.xcore.xcell2.bcb)")[0] == 2.0
    assert core_vector(extracted, "@q.xdut.xcore.xdriver.xq1.qnpn13g2[ib]")[0] == 3.0
    with pytest.raises(RawError):
        core_vector(extracted, "v(xdut.xcore.xcell3.bcb)")
    with pytest.raises(RawError):
        core_vector(extracted, "v(xdut.vcb)")


def test_core_vector_prefers_the_extracted_name_over_a_zeroed_schematic_one():
    plot = {"@q.xdut.xcore.xdriver.xq1.qnpn13g2[ib]": np.array([0.0]),
            "@q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]": np.array([5e-5])}
    assert core_vector(plot, "@q.xdut.xcore.xdriver.xq1.qnpn13g2[ib]")[0] == 5e-5
