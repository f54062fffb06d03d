"""Tests of the Rollett stability figures."""

import numpy as np
import pytest

from measure import stability


def test_matched_isolator_is_stable():
    # A matched attenuator: S11 = S22 = 0, S21 = S12 = 0.5 gives K = (1 + 0.0625) / 0.5
    k = stability.rollett_k(0, 0.5, 0.5, 0)
    assert k == pytest.approx(2.125)


def test_known_amplifier():
    s11, s12, s21, s22 = 0.6 * np.exp(-1j), 0.05 * np.exp(1j), 4 * np.exp(2j), 0.5 * np.exp(-0.5j)
    delta = s11 * s22 - s12 * s21
    expected = (1 - 0.36 - 0.25 + abs(delta) ** 2) / (2 * 0.2)
    assert stability.rollett_k(s11, s12, s21, s22) == pytest.approx(expected)
    assert abs(stability.determinant(s11, s12, s21, s22)) == pytest.approx(abs(delta))


def test_swapped_sign_of_delta_matters():
    plus = stability.rollett_k(0.5, 0.1, 2.0, 0.5)
    minus = stability.rollett_k(0.5, -0.1, 2.0, 0.5)
    assert plus != pytest.approx(minus)


def test_worst_reflection_in_band():
    frequency = np.array([2.3e9, 2.40e9, 2.44e9, 2.48e9, 2.6e9])
    s11 = np.array([0.9, 0.1, 0.2, 0.05, 0.9])
    assert stability.worst_reflection_db(frequency, s11, 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(0.2))
    assert stability.worst_reflection_db(frequency, s11[::-1], 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(0.2))


def test_undefined_k_fails():
    with pytest.raises(ValueError):
        stability.rollett_k(0.5, 0.0, 2.0, 0.5)
    with pytest.raises(ValueError):
        stability.worst_reflection_db([1e9], [0.5], 2.4e9, 2.48e9)
