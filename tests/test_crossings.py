"""Tests of the crossing record's reading and merging."""

import pytest

from measure import crossings

RECORD = """# Crossing runs

These figures come from the schematic, written by measure/crossings.py on revision abc1234 on 2026-12-01.

## tx_sparam

- ss_low_passives: k_min=1.3

## tx_power

Kept from the run on revision 0ld0000 on 2026-11-01.

- ss_low_passives: op1db_dbm=8.5
"""


def test_kept_sections_name_their_revision(tmp_path):
    path = tmp_path / "record.md"
    path.write_text(RECORD)
    kept = crossings.kept_sections(path, ["tx_idle"])
    assert kept["tx_sparam"][0] == "Kept from the run on revision abc1234 on 2026-12-01."
    assert kept["tx_power"][0] == "Kept from the run on revision 0ld0000 on 2026-11-01."
    assert kept["tx_power"][-1] == "- ss_low_passives: op1db_dbm=8.5"


def test_a_rerun_bench_is_not_kept(tmp_path):
    path = tmp_path / "record.md"
    path.write_text(RECORD)
    assert "tx_sparam" not in crossings.kept_sections(path, ["tx_sparam"])


def test_a_record_without_a_revision_fails(tmp_path):
    path = tmp_path / "record.md"
    path.write_text(RECORD.replace("on revision abc1234 on 2026-12-01", ""))
    with pytest.raises(RuntimeError):
        crossings.kept_sections(path, ["tx_idle"])


def test_a_shortened_line_is_read_whole_from_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build/signoff/cross.sim.tx_idle/spec/tx_idle/iref_open"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vx_v = 0.25\nnoise line\n")
    (folder / "post.log").write_text("pd_stress_ratio = 0.5\nbias_settle_us = 3e-1\n")
    found = crossings.whole_lines({"iref_open": "vx_v=0.25 and 2 more"}, "crossings/cross.toml", "tx_idle")
    assert found["iref_open"] == "vx_v=0.25, pd_stress_ratio=0.5, bias_settle_us=3e-1"


def test_a_shortened_line_without_a_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError):
        crossings.whole_lines({"iref_open": "vx_v=0.25 and 2 more"}, "crossings/cross.toml", "tx_idle")


def test_a_failure_line_stays_as_printed():
    found = crossings.whole_lines({"iref_open": "the post of bench tx_power exited with 1"}, "c.toml", "tx_power")
    assert found["iref_open"] == "the post of bench tx_power exited with 1"


def test_a_failure_line_gains_the_figures_printed_before_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build/signoff/cross.sim.tx_idle/spec/tx_idle/iref_open"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vx_v = 0.25\n")
    found = crossings.whole_lines({"iref_open": "the post of bench tx_idle exited with 1"}, "crossings/cross.toml", "tx_idle")
    assert found["iref_open"] == "the post of bench tx_idle exited with 1. Figures printed before the failure: vx_v=0.25"


def test_a_full_figure_line_stays_as_printed(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build/signoff/cross.sim.tx_sparam/spec/tx_sparam/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("k_min = 1.3\n")
    found = crossings.whole_lines({"tt": "k_min=1.3, s11_db=-14"}, "crossings/cross.toml", "tx_sparam")
    assert found["tt"] == "k_min=1.3, s11_db=-14"
