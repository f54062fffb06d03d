"""Run the sequencer unit bench in Icarus."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_sequencer_bench(tmp_path):
    binary = tmp_path / "sequencer_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/test_sequencer.sv"), str(ROOT / "tests/sequencer_tb.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "sequencer bench: 0 failures" in result.stdout
    assert "FAIL" not in result.stdout
