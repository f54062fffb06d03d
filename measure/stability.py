"""Rollett stability figures from two-port S-parameters."""

import numpy as np


def determinant(s11, s12, s21, s22):
    """Return delta = S11 S22 - S12 S21."""
    return np.asarray(s11) * np.asarray(s22) - np.asarray(s12) * np.asarray(s21)


def rollett_k(s11, s12, s21, s22):
    """Return the Rollett stability factor K at each frequency."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    delta = determinant(s11, s12, s21, s22)
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise ValueError("S12 S21 is zero, so K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)


def worst_reflection_db(frequency, s11, low, high):
    """Return the largest |S11| in dB between two frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise ValueError(f"no frequency between {low:g} and {high:g} Hz")
    return float(20 * np.log10(np.max(np.abs(np.asarray(s11)[band]))))
