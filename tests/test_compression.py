"""Tests of gain, compression and efficiency."""

import numpy as np
import pytest

from measure import compression


def clipped_sweep(gain_db=12.0, limit_dbm=10.0):
    available = np.arange(-40.0, 9.0, 1.0)
    linear = available + gain_db
    # Soft limiter: output = linear power compressed toward the limit
    output = linear - 10 * np.log10(1 + 10 ** ((linear - limit_dbm) / 10))
    return available, output


def test_small_signal_gain():
    available, output = clipped_sweep(12.0)
    assert compression.small_signal_gain(available, output) == pytest.approx(12.0, abs=0.05)


def test_compression_point_known_answer():
    available, output = clipped_sweep(12.0, 10.0)
    point, _ = compression.compression_point(available, output)
    # The soft limiter loses 1 dB where linear power is limit - 5.87 dB.
    expected = 10.0 - 5.868 - 1.0
    assert point == pytest.approx(expected, abs=0.15)


def test_compression_scales_with_limit():
    low, _ = compression.compression_point(*clipped_sweep(12.0, 8.0))
    high, _ = compression.compression_point(*clipped_sweep(12.0, 11.0))
    assert high - low == pytest.approx(3.0, abs=0.2)


def test_rising_gain_fails():
    # A bias still settling makes the first steps gain 0.3 dB each.
    available, output = clipped_sweep(12.0, 10.0)
    output = output + np.where(np.arange(available.size) < 6, 0.3 * np.arange(available.size) - 1.8, 0.0)
    with pytest.raises(ValueError, match="spans"):
        compression.compression_point(available, output)


def test_flat_reference_order_does_not_matter():
    available = np.arange(-26.0, -20.0, 1.0)
    for steps in ([12.0, 12.05, 12.2, 12.0], [12.2, 12.0, 12.05, 12.0]):
        output = available + np.concatenate([steps, [12.0, 12.0]])
        with pytest.raises(ValueError):
            compression.flat_reference(available, output)
    output = available + np.array([12.0, 12.05, 12.08, 12.02, 11.0, 10.0])
    assert compression.flat_reference(available, output) == pytest.approx(12.0375)


def test_drift_known_answer():
    assert compression.drift([1.0, 1.0, 1.02, 0.98]) == pytest.approx(0.02)
    assert compression.drift([0.98, 1.02, 1.0, 1.0, 5.0]) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        compression.drift([1.0, 1.0])


def test_no_compression_fails():
    available = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        compression.compression_point(available, available + 12.0)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        compression.small_signal_gain([0.0, -1.0], [10.0, 9.0])
    with pytest.raises(ValueError):
        compression.small_signal_gain([0.0], [10.0])


def test_interpolation_between_steps():
    assert compression.at_step([1.0, 3.0, 5.0], 1.5) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        compression.at_step([1.0, 3.0], 4.0)


def test_power_added_efficiency_sign():
    pae = compression.power_added_efficiency([0.01], [0.001], [0.03])
    assert pae[0] == pytest.approx(30.0)
    with pytest.raises(ValueError):
        compression.power_added_efficiency([0.01], [0.001], [0.0])
