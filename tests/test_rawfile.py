"""Raw file reader tests"""

from pathlib import Path

import numpy as np
import pytest

from sansdiode.rawfile import RawFileError, read_raw, read_signals

CASES = Path(__file__).parent / "cases"


def write_binary(path, names, table, points=None):
    """Write a real binary raw file as ngspice does."""
    table = np.asarray(table, dtype="<f8")
    header = [
        "Title: binary case",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0] if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def test_ascii_case_reads():
    signals = read_signals(CASES / "sine_ascii_raw.txt", ["time", "v(fw)"])
    assert signals["time"][-1] == pytest.approx(1e-6)
    assert list(signals["v(fw)"]) == pytest.approx([0.9, 1.0, 0.9, 1.0, 0.9])


def test_binary_reads(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    table = np.column_stack([time, 0.9 + 0.1 * np.sin(2e6 * np.pi * time)])
    write_binary(tmp_path / "run.raw", ["time", "v(fw)"], table)
    signals = read_signals(tmp_path / "run.raw", ["time", "v(fw)"])
    assert np.allclose(signals["v(fw)"], table[:, 1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")


def test_garbled_value_fails():
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(CASES / "garbled_raw.txt")


def test_cut_binary_fails(tmp_path):
    table = np.zeros((10, 2))
    write_binary(tmp_path / "cut.raw", ["time", "v(fw)"], table, points=20)
    with pytest.raises(RawFileError, match="cut short"):
        read_raw(tmp_path / "cut.raw")


def test_missing_vector_fails():
    with pytest.raises(RawFileError, match="no vector v\\(hwp\\)"):
        read_signals(CASES / "sine_ascii_raw.txt", ["time", "v(hwp)"])
