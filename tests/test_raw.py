"""Tests of the raw file reader."""

import struct

import numpy as np
import pytest

from measure import raw


def write_binary(path, names, rows, flags="real"):
    header = [
        "Title: case",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        for row in rows:
            for value in row:
                if flags == "complex":
                    handle.write(struct.pack("<dd", value.real, value.imag))
                else:
                    handle.write(struct.pack("<d", value))


def test_binary_real(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "V(Out)"], [[0.0, 1.0], [1e-9, 2.5]])
    vectors = raw.read_raw(path)
    assert np.allclose(raw.vector(vectors, "v(out)"), [1.0, 2.5])


def test_binary_complex(tmp_path):
    path = tmp_path / "s.raw"
    write_binary(path, ["frequency", "s_1_1"], [[1e9 + 0j, 0.5 - 0.25j]], flags="complex")
    vectors = raw.read_raw(path)
    assert vectors["s_1_1"][0] == pytest.approx(0.5 - 0.25j)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "t.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(raw.RawError):
        raw.read_raw(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "m.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, 1.0]])
    with pytest.raises(raw.RawError):
        raw.vector(raw.read_raw(path), "v(b)")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "e.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read_raw(path)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "n.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, float("nan")], [2e-9, 2.0]])
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read_raw(path)


def test_infinite_complex_value_fails(tmp_path):
    path = tmp_path / "c.raw"
    write_binary(path, ["frequency", "s_2_1"], [[1e9 + 0j, complex(0.5, float("inf"))]], flags="complex")
    with pytest.raises(raw.RawError, match="s_2_1"):
        raw.read_raw(path)
