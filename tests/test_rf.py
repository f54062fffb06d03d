"""Tests of the fundamental phasor."""

import numpy as np
import pytest

from measure import rf


def sine(amplitude, phase, frequency=2.44e9, cycles=12, points=4000):
    time = np.sort(np.random.default_rng(1).uniform(0, cycles / frequency, points))
    time = np.concatenate(([0.0], time, [cycles / frequency]))
    return time, amplitude * np.cos(2 * np.pi * frequency * time + phase)


def test_amplitude_and_phase():
    time, signal = sine(0.7, 0.3)
    value = rf.phasor(time, signal, 2.44e9, 2 / 2.44e9, 8)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.3 + 2 * np.pi * 2, abs=2e-2) or np.angle(value) == pytest.approx(0.3, abs=2e-2)


def test_harmonic_and_offset_rejected():
    time, signal = sine(0.5, 0.0)
    signal = signal + 0.2 * np.cos(2 * np.pi * 2 * 2.44e9 * time) + 1.1
    value = rf.phasor(time, signal, 2.44e9, 0.0, 10)
    assert abs(value) == pytest.approx(0.5, rel=3e-3)


def test_power_of_amplitude():
    assert rf.load_power(1.0, 50.0) == pytest.approx(0.01)
    assert rf.power_dbm(0.01) == pytest.approx(10.0)


def test_window_outside_fails():
    time, signal = sine(0.5, 0.0, cycles=4)
    with pytest.raises(ValueError):
        rf.phasor(time, signal, 2.44e9, 0.0, 5)


def test_nonpositive_power_fails():
    with pytest.raises(ValueError):
        rf.power_dbm(0.0)
