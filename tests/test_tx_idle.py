"""Tests of the idle bench's settling and power-down windows."""

import numpy as np
import pytest

from measure import tx_idle


def rising(tau, start=1e-6, stop=4e-6, final=1.8):
    """Return a first-order rise from start, sampled every nanosecond."""
    time = np.arange(0, 5e-6, 1e-9)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, signal, start, stop


def test_first_order_known_answer():
    time, signal, start, stop = rising(100e-9)
    settle, final = tx_idle.settle_time(time, signal, start, stop, 50e-9)
    # A first-order rise enters a 1 % band after ln(100) time constants
    assert settle == pytest.approx(100e-9 * np.log(100), abs=2e-9)
    assert final == pytest.approx(1.8, rel=1e-6)


def test_overshoot_counts_until_it_returns():
    time, signal, start, stop = rising(50e-9)
    bump = (time > 2e-6) & (time < 2.1e-6)
    signal = signal + 0.05 * bump
    settle, _ = tx_idle.settle_time(time, signal, start, stop, 50e-9)
    assert settle == pytest.approx(1.1e-6, abs=2e-9)


def test_falling_current_uses_magnitude():
    time, signal, start, stop = rising(80e-9, final=-16e-3)
    settle, final = tx_idle.settle_time(time, signal, start, stop, 50e-9)
    assert final < 0
    assert settle == pytest.approx(80e-9 * np.log(100), abs=2e-9)


def test_settled_from_the_start_gives_zero():
    time = np.linspace(0, 1e-6, 1001)
    settle, _ = tx_idle.settle_time(time, np.full(time.size, 0.9), 0.2e-6, 1e-6, 50e-9)
    assert settle == 0.0


def test_unsettled_signal_fails():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time * 1e6
    with pytest.raises(ValueError):
        tx_idle.settle_time(time, ramp, 0.1e-6, 1e-6, 50e-9)


def test_power_down_mask_covers_each_stretch():
    values = {"t_enable_high": 1.0, "t_off_high": 2.0, "t_enable_low": 3.0, "t_off_low": 4.0,
              "t_test_on": 5.0, "t_test_off": 6.0, "t_end": 7.0}
    time = np.array([0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5])
    mask = tx_idle.power_down_mask(time, values)
    assert mask.tolist() == [True, False, True, False, True, False, True]
