"""Tests that every post script fails on a raw file with one NaN."""

import shutil

import numpy as np
import pytest

from measure import raw, tx_idle, tx_power, tx_sparam, tx_top
from tests.test_raw import write_binary

BENCHES = {"tx_power": tx_power, "tx_idle": tx_idle, "tx_top": tx_top}


def transient_rows(bad_column):
    """Return ten time points of three vectors, one sample of bad_column a NaN."""
    rows = [[k * 1e-9, 0.1 * k, 2.5] for k in range(10)]
    rows[6][bad_column] = float("nan")
    return rows


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_transient_post_fails_on_nan(tmp_path, monkeypatch, name):
    shutil.copy(f"benches/{name}.sp", tmp_path / "run.sp")
    write_binary(tmp_path / f"{name}.raw", ["time", "v(rfout)", "v(board_pa)"], transient_rows(1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="not finite"):
        BENCHES[name].main()


def test_sparam_post_fails_on_nan_in_one_case(tmp_path, monkeypatch):
    frequency = [0.1e9, 2.40e9, 2.44e9, 2.48e9, 10e9]
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    for case, _ in tx_sparam.CASES:
        rows = [[f + 0j, 0.2 + 0j, 0.01 + 0j, 3.0 + 0j, 0.3 + 0j] for f in frequency]
        if case == "route_one":
            rows[2][3] = complex(float("nan"), 0.0)
        write_binary(tmp_path / f"{case}.raw", names, rows, flags="complex")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="route_one.raw: s_2_1 is not finite"):
        tx_sparam.main()


def test_sparam_post_passes_without_nan(tmp_path, monkeypatch, capsys):
    frequency = [0.1e9, 2.40e9, 2.44e9, 2.48e9, 10e9]
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    for case, _ in tx_sparam.CASES:
        rows = [[f + 0j, 0.2 + 0j, 0.01 + 0j, 3.0 + 0j, 0.3 + 0j] for f in frequency]
        write_binary(tmp_path / f"{case}.raw", names, rows, flags="complex")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tx_sparam.main() == 0
    assert "k_min = " in capsys.readouterr().out
