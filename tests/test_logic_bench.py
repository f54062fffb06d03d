"""Tests of the logic bench's reading of its benches."""

import pathlib
import subprocess
import sys

import pytest

from measure import logic_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def text(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, checks, failures", [
    ("logic_bench_passed.log", 4, 0),
    ("logic_bench_failed.log", 5, 2),
])
def test_logic_known_counts(name, checks, failures):
    assert logic_bench.parse_logic(text(name)) == (checks, failures)


@pytest.mark.parametrize("name, message", [
    ("logic_bench_truncated.log", "did not reach its last line"),
    ("logic_bench_garbled.log", "printed 2 ok and 1 FAIL lines"),
])
def test_logic_bad_output_fails(name, message):
    with pytest.raises(logic_bench.LogicError, match=message):
        logic_bench.parse_logic(text(name))


def test_logic_empty_output_fails():
    with pytest.raises(logic_bench.LogicError, match="printed nothing"):
        logic_bench.parse_logic("")


@pytest.mark.parametrize("name, unknown", [
    ("reset_test_passed.log", 0),
    ("reset_test_unknown.log", 3),
])
def test_reset_known_counts(name, unknown):
    assert logic_bench.parse_reset(text(name)) == unknown


@pytest.mark.parametrize("name, message", [
    ("reset_test_truncated.log", "did not reach its last line"),
    ("reset_test_garbled.log", "counts 0 unknown outputs over steps of"),
])
def test_reset_bad_output_fails(name, message):
    with pytest.raises(logic_bench.LogicError, match=message):
        logic_bench.parse_reset(text(name))


def test_compile_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "LOGIC_BENCH", "tests/cases/broken_bench.sv")
    with pytest.raises(logic_bench.LogicError, match="logic_tb does not compile"):
        logic_bench.run(CASES / "rapp_table.txt", tmp_path)


def test_bad_table_prints_no_figure(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "measure.logic_bench", str(CASES / "garbled_table.txt"), "--work", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "logic_tb.vvp stopped with exit status" in result.stderr
    assert " = " not in result.stdout
