import numpy as np
import pytest

from phorvel import rawfile


def write_raw(path, names, table, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


def test_known_columns(tmp_path):
    table = [[0.0, 0.1, -1.0], [1e-9, 0.2, -2.0], [2e-9, 0.3, -3.0]]
    write_raw(tmp_path / "a.raw", ["time", "v(A)", "i(v1)"], table)
    data = rawfile.read(tmp_path / "a.raw")
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert data["v(a)"].tolist() == [0.1, 0.2, 0.3]
    assert data["i(v1)"][-1] == -3.0


def test_cut_file_fails(tmp_path):
    write_raw(tmp_path / "b.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], cut=4)
    with pytest.raises(ValueError):
        rawfile.read(tmp_path / "b.raw")


def test_not_a_raw_file_fails(tmp_path):
    (tmp_path / "c.raw").write_text("Title: nothing here\n")
    with pytest.raises(ValueError):
        rawfile.read(tmp_path / "c.raw")
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "missing.raw")
