"""Tests of the real-number model and its figures."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import detector_law, model_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# Cubic table, G(A) = g (1 - c A^2), written by tests/cases/write_tables.py
CUBIC_GAIN = 10 ** (15.0 / 20.0)
CUBIC_OP1DB_DBM = 9.0
TONE_V = math.sqrt(0.1)


def cubic_coefficient():
    drop = 10 ** (-1.0 / 20.0)
    compressed_input = math.sqrt(0.1 * 10 ** (CUBIC_OP1DB_DBM / 10.0)) / (CUBIC_GAIN * drop)
    return (1.0 - drop) / compressed_input ** 2


def cubic_two_tone(c):
    """Return (drive dBm per tone, IMD3 dBc) of the cubic law at 0 dBm per tone.

    With x = A (e^-jwt + e^+jwt) and y = g x (1 - c |x|^2), each tone is
    g A (1 - 3 c A^2) and each third-order product is -g c A^3.
    """
    roots = np.roots([3.0 * CUBIC_GAIN * c, 0.0, -CUBIC_GAIN, TONE_V])
    drive = min(r.real for r in roots if abs(r.imag) < 1e-12 and r.real > 0)
    imd3 = 20 * math.log10(c * drive ** 2 / (1.0 - 3.0 * c * drive ** 2))
    return 10 * math.log10(drive ** 2 / 0.1), imd3


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    return model_run.run(CASES / "cubic_table.txt", tmp_path_factory.mktemp("cubic"))


def test_cubic_known_answer(cubic):
    drive, imd3 = cubic_two_tone(cubic_coefficient())
    assert cubic["gain_db"] == pytest.approx(15.0, abs=0.01)
    # The sweep's first steps sit 0.003 dB into compression, which moves the point by 0.01 dB.
    assert cubic["op1db_dbm"] == pytest.approx(CUBIC_OP1DB_DBM, abs=0.03)
    assert cubic["imd3_dbc"] == pytest.approx(imd3, abs=0.05)
    assert cubic["tone_drive_dbm"] == pytest.approx(drive, abs=0.02)
    assert abs(cubic["lower_tone_dbm"]) <= 0.05 and abs(cubic["upper_tone_dbm"]) <= 0.05


def test_rapp_known_op1db(tmp_path):
    figures = model_run.run(CASES / "rapp_table.txt", tmp_path)
    # Rapp law with p = 2 loses 1 dB where (g A / V_sat)^4 = 10^0.2 - 1.
    expected = 10 * math.log10((1.2 * (10 ** 0.2 - 1) ** 0.25 * 10 ** (-1 / 20)) ** 2 / 0.1)
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["imd3_dbc"] < -30.0


def test_gain_offset(tmp_path, cubic):
    figures = model_run.run(CASES / "cubic_table.txt", tmp_path, gain_offset_db=-2.0)
    assert figures["gain_db"] == pytest.approx(cubic["gain_db"] - 2.0, abs=0.005)
    assert figures["op1db_dbm"] == pytest.approx(cubic["op1db_dbm"] - 2.0, abs=0.01)


def test_compression_offset(tmp_path, cubic):
    # Compression 2 dB earlier is the cubic law with c scaled by 10^(2/10).
    figures = model_run.run(CASES / "cubic_table.txt", tmp_path, compression_offset_db=2.0)
    _, imd3 = cubic_two_tone(cubic_coefficient() * 10 ** 0.2)
    assert figures["gain_db"] == pytest.approx(cubic["gain_db"], abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(cubic["op1db_dbm"] - 2.0, abs=0.02)
    assert figures["imd3_dbc"] == pytest.approx(imd3, abs=0.05)


def test_sweep_follows_the_table(tmp_path):
    binary = model_run.compile_harness(CASES / "rapp_table.txt", tmp_path)
    inputs, outputs = model_run.sweep(binary, step_db=1.0)
    table = np.loadtxt(CASES / "rapp_table.txt")
    assert inputs == pytest.approx(table[:, 0], rel=1e-6)
    assert np.abs(outputs) == pytest.approx(table[:, 1], rel=1e-6)
    # Phase is positive, crosses 180 degrees unwrapped, and is compared on the circle.
    difference = np.angle(outputs * np.exp(-1j * np.radians(table[:, 2])))
    assert np.max(np.abs(difference)) < 1e-6


def test_spectrum_known_answer():
    n = np.arange(64)
    samples = 0.5 * np.exp(2j * np.pi * n / 64) + 0.1 * np.exp(-2j * np.pi * 3 * n / 64)
    lines = model_run.spectrum(samples, [-3, -1, 1, 3])
    assert abs(lines[1]) == pytest.approx(0.5)
    assert abs(lines[-3]) == pytest.approx(0.1)
    assert abs(lines[-1]) < 1e-12 and abs(lines[3]) < 1e-12


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-30.0, -40.0), (-40.0, -30.0)])
def test_worse_side_in_both_orders(lower_dbc, upper_dbc):
    n = np.arange(256)
    tone = TONE_V
    samples = tone * (np.exp(-2j * np.pi * n / 256) + np.exp(2j * np.pi * n / 256))
    samples += tone * 10 ** (lower_dbc / 20) * np.exp(-2j * np.pi * 3 * n / 256)
    samples += tone * 10 ** (upper_dbc / 20) * np.exp(2j * np.pi * 3 * n / 256)
    lower_tone, upper_tone, worst, lower, upper = model_run.intermodulation(samples)
    assert lower_tone == pytest.approx(0.0, abs=1e-9) and upper_tone == pytest.approx(0.0, abs=1e-9)
    assert lower == pytest.approx(lower_dbc) and upper == pytest.approx(upper_dbc)
    assert worst == pytest.approx(-30.0)


@pytest.mark.parametrize("name, message", [
    ("missing_table.txt", "cannot open table"),
    ("garbled_table.txt", "line 4 is not three numbers"),
    ("trailing_table.txt", "line 3 has text after three numbers"),
    ("falling_table.txt", "line 4 does not rise"),
    ("empty_table.txt", "holds 0 rows"),
])
def test_bad_table_fails(tmp_path, name, message):
    with pytest.raises(model_run.ModelError, match=message):
        model_run.run(CASES / name, tmp_path)


def test_no_compression_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="no compression"):
        model_run.run(CASES / "linear_table.txt", tmp_path)


def test_tones_not_reached_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="tones not reached"):
        model_run.run(CASES / "saturated_table.txt", tmp_path)


def test_command_line(tmp_path):
    good = subprocess.run([sys.executable, "-m", "measure.model_run", str(CASES / "rapp_table.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    print(good.stdout)
    assert good.returncode == 0
    names = [line.split(" = ")[0] for line in good.stdout.splitlines() if " = " in line]
    assert names == ["model_op1db_dbm", "imd3_dbc", "model_gain_db"]
    bad = subprocess.run([sys.executable, "-m", "measure.model_run", str(CASES / "missing_table.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "FAIL" in bad.stderr


def test_model_unit_bench(tmp_path):
    binary = tmp_path / "model_unit_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-P", f'model_unit_tb.TABLE_FILE="{CASES / "rapp_table.txt"}"',
         str(ROOT / "rtl/test_sequencer.sv"), str(ROOT / "rtl/wold_tx_model.sv"), str(ROOT / "tests/model_unit_tb.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "model unit bench: 0 failures" in result.stdout
    assert "FAIL" not in result.stdout

    # Gain holds below the table, and output amplitude and phase beyond it
    table = np.loadtxt(CASES / "rapp_table.txt")
    ends = [[float(word) for word in line.split()[1:]] for line in result.stdout.splitlines() if line.startswith("end ")]
    (low_drive, low_i, low_q), (_, high_i, high_q) = ends
    assert abs(complex(low_i, low_q)) / low_drive == pytest.approx(table[0, 1] / table[0, 0], rel=1e-6)
    assert abs(complex(high_i, high_q)) == pytest.approx(table[-1, 1], rel=1e-6)
    assert np.degrees(np.angle(complex(high_i, high_q))) % 360 == pytest.approx(table[-1, 2] % 360, abs=1e-6)

    # DET less REP follows the detector law
    readings = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("det ")]
    assert len(readings) == 6
    for amplitude, atest in readings:
        expected = 0.35 + float(detector_law.volts(float(amplitude), detector_law.NOMINAL_COUPLING))
        assert float(atest) == pytest.approx(expected, abs=1e-6)


def test_model_lints_in_verilator():
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "wold_tx_model",
         str(ROOT / "rtl/wold_tx_model.sv"), str(ROOT / "rtl/test_sequencer.sv")],
        capture_output=True, text=True,
    )
    print(result.stderr)
    assert result.returncode == 0
