"""Tests of the detector law."""

import math

import pytest

from measure import detector_law as law


def test_tabulated_point():
    # 4 dBm into 50 ohm is 0.501 V peak, which read 138.4 mV at tt with k = 0.447
    assert law.volts(law.amplitude_of_dbm(4.0), 0.447) == pytest.approx(0.1384, abs=0.004)


def test_large_signal_is_linear():
    slope = law.volts(1.2, 0.4) - law.volts(1.0, 0.4)
    assert slope == pytest.approx(0.4 * 0.2, rel=0.1)


def test_inverse_round_trip():
    for dbm in (0.0, 4.0, 8.0, 12.0):
        difference = law.volts(law.amplitude_of_dbm(dbm), 0.447)
        assert law.reading_dbm(difference, 0.447) == pytest.approx(dbm, abs=1e-6)


def test_trim_recovers_coupling():
    difference = law.volts(0.5, 0.39)
    assert law.trim(difference, 0.5) == pytest.approx(0.39, rel=1e-6)


def test_factor_of_two_in_power_is_three_db():
    assert law.dbm_of_amplitude(math.sqrt(2) * 0.5) - law.dbm_of_amplitude(0.5) == pytest.approx(3.0103, abs=1e-3)


def test_bad_readings_fail():
    with pytest.raises(ValueError):
        law.amplitude(-0.01, 0.447)
    with pytest.raises(ValueError):
        law.amplitude(float("nan"), 0.447)
    with pytest.raises(ValueError):
        law.trim(0.1, 0.0)
