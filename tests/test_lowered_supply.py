"""Tests of the lowered-supply record."""

import pytest

from measure import lowered_supply


def write_post(folder, bench, supply, text):
    run = folder / "spec" / bench / f"tt_vdd_{supply}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_reads_figures_and_strobes(tmp_path):
    write_post(tmp_path, "tx_top", "2.0", "strobe_small: DET 0.512 V in window 0.402 to 0.950 V, done 1 pass 1 fail 0\n"
               "strobe_compressed: DET 0.601 V in window 0.655 to 0.950 V, done 1 pass 0 fail 1\n"
               "pout_dbm = 6.1000\n")
    figures, strobes = lowered_supply.post_lines(tmp_path, "tx_top", "2.0")
    assert figures["pout_dbm"] == pytest.approx(6.1)
    assert strobes["strobe_compressed"][0] == "0.601"
    assert lowered_supply.verdict(strobes) == "TEST_FAIL"


def test_pass_is_told_from_fail():
    passing = {"strobe_compressed": ("0.7", "0.6", "0.95", "1", "1", "0")}
    failing = {"strobe_compressed": ("0.5", "0.6", "0.95", "1", "0", "1")}
    assert lowered_supply.verdict(passing) == "TEST_PASS"
    assert lowered_supply.verdict(failing) == "TEST_FAIL"


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lowered_supply.post_lines(tmp_path, "tx_top", "1.8")


def test_missing_strobe_fails():
    with pytest.raises(ValueError):
        lowered_supply.verdict({"strobe_small": ("0.5", "0.4", "0.95", "1", "1", "0")})
