"""Tests of the detector bench's trim choice and step schedule."""

import numpy as np
import pytest

from measure import detector_bench as bench


def test_trim_runs_on_the_sweep_only_at_27_c_and_2_5_v():
    assert bench.trims_on_sweep({"vdd": 2.5, "vddd": 1.8, "temp": 27.0})
    assert not bench.trims_on_sweep({"vdd": 2.375, "vddd": 1.6, "temp": 27.0})
    assert not bench.trims_on_sweep({"vdd": 2.5, "vddd": 1.8, "temp": -20.0})


def test_trim_takes_the_steps_up_to_minus_10_dbm():
    count = bench.trim_steps()
    assert bench.DRIVES_DBM[count - 1] == -10 and count == 8


def test_schedule_starts_after_the_rep_reading():
    steps = bench.schedule()
    assert steps[0][0] >= bench.REP_READ[1] and steps[0][0] > bench.SELECT_CHANGE
    assert steps[0][1] - steps[0][0] == pytest.approx(bench.FIRST_STEP)
    assert np.allclose(np.diff([end for _, end in steps[1:]]), bench.STEP)


def test_deck_has_one_run_at_the_trim_conditions(tmp_path):
    tt = bench.write_deck(tmp_path, "/root", "header.spice", "cells.spice", {"vdd": 2.5, "vddd": 1.8, "temp": 27.0})
    assert tt.read_text().count("\ntran ") == 1
    hot = bench.write_deck(tmp_path, "/root", "header.spice", "cells.spice", {"vdd": 2.375, "vddd": 1.6, "temp": 85.0})
    assert hot.read_text().count("\ntran ") == 2 and "write trim.raw" in hot.read_text()


def test_a_run_that_ends_early_fails():
    time = np.linspace(0, bench.schedule()[2][1], 2000)
    vectors = {"time": time, "atest": 0.4 + 0 * time, "rfout": np.sin(2 * np.pi * bench.FREQUENCY * time)}
    with pytest.raises(RuntimeError, match="before its step"):
        bench.readings(vectors, 5)
