import numpy as np
import pytest

from major.rawfile import RawError, read

HEADER = ("Title: * test\nDate: Sun Dec 20 13:54:24  2026\nCommand: ngspice-45\n"
          "Plotname: Transient Analysis\nFlags: real\nNo. Variables: {count}\nNo. Points: {points}\n"
          "Variables:\n{names}Binary:\n")


def write(path, columns, names=None, flags="real", points=None, extra=b""):
    names = names or ["time"] + [f"v(n{k})" for k in range(len(columns) - 1)]
    table = np.column_stack(columns).astype("<f8")
    listing = "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
    header = HEADER.format(count=len(names), points=points or table.shape[0], names=listing)
    header = header.replace("Flags: real", f"Flags: {flags}")
    path.write_bytes(header.encode() + table.tobytes() + extra)
    return path


def test_reads_columns_in_order(tmp_path):
    t = np.linspace(0, 1e-9, 7)
    a, b = np.sin(t * 1e9), 2.0 - t * 1e9
    waves = read(write(tmp_path / "a.raw", [t, a, b], ["time", "v(ref)", "v(ph0)"]))
    assert list(waves) == ["time", "v(ref)", "v(ph0)"]
    np.testing.assert_array_equal(waves["time"], t)
    np.testing.assert_array_equal(waves["v(ref)"], a)
    np.testing.assert_array_equal(waves["v(ph0)"], b)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="not written"):
        read(tmp_path / "none.raw")


def test_ascii_file_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(RawError, match="not a binary"):
        read(path)


def test_truncated_data_fails(tmp_path):
    t = np.linspace(0, 1, 5)
    with pytest.raises(RawError, match="bytes of data"):
        read(write(tmp_path / "short.raw", [t, t], points=6))


def test_trailing_bytes_fail(tmp_path):
    t = np.linspace(0, 1, 5)
    with pytest.raises(RawError, match="bytes of data"):
        read(write(tmp_path / "long.raw", [t, t], extra=b"\0" * 8))


def test_complex_data_fails(tmp_path):
    t = np.linspace(0, 1, 4)
    with pytest.raises(RawError, match="complex"):
        read(write(tmp_path / "ac.raw", [t, t], flags="complex"))


def test_name_count_mismatch_fails(tmp_path):
    t = np.linspace(0, 1, 4)
    path = write(tmp_path / "names.raw", [t, t, t], ["time", "v(a)", "v(b)"])
    path.write_bytes(path.read_bytes().replace(b"\t2\tv(b)\tvoltage\n", b""))
    with pytest.raises(RawError):
        read(path)


def test_non_finite_values_fail(tmp_path):
    t = np.linspace(0, 1, 4)
    v = np.array([0.0, np.nan, 1.0, 2.0])
    with pytest.raises(RawError, match="non-finite"):
        read(write(tmp_path / "nan.raw", [t, v]))
