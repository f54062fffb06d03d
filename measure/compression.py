"""Gain, compression and efficiency from a stepped-drive sweep."""

import numpy as np

# Lowest steps that make the small-signal reference
FLAT_STEPS = 4
FLAT_TOLERANCE_DB = 0.1


def small_signal_gain(available_dbm, output_dbm, steps=1):
    """Return the transducer gain of the lowest drive steps, in dB."""
    available_dbm = np.asarray(available_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if available_dbm.size < 2 or available_dbm.shape != output_dbm.shape:
        raise ValueError("need at least two drive steps with an output each")
    if np.any(np.diff(available_dbm) <= 0):
        raise ValueError("drive steps must rise")
    return float(np.mean(output_dbm[:steps] - available_dbm[:steps]))


def flat_reference(available_dbm, output_dbm, steps=FLAT_STEPS, tolerance_db=FLAT_TOLERANCE_DB):
    """Return the mean gain of the lowest steps, which must agree within tolerance_db.

    A sweep whose gain still moves over its first steps (a bias that is still
    settling, or expansion) has no small-signal reference, so it raises.
    """
    available_dbm = np.asarray(available_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if available_dbm.size <= steps:
        raise ValueError(f"need more than {steps} drive steps for a flat reference")
    gains = output_dbm[:steps] - available_dbm[:steps]
    spread = float(np.max(gains) - np.min(gains))
    if spread > tolerance_db:
        raise ValueError(f"gain of the first {steps} steps spans {spread:.3f} dB, more than {tolerance_db} dB")
    return small_signal_gain(available_dbm, output_dbm, steps)


def compression_point(available_dbm, output_dbm, drop_db=1.0):
    """Return (output dBm, fractional step index) where the gain has fallen by drop_db.

    The gain is referred to the flat stretch of the lowest steps and is
    interpolated linearly between the two steps that bracket the drop.
    """
    available_dbm = np.asarray(available_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    reference = flat_reference(available_dbm, output_dbm)
    shortfall = reference - (output_dbm - available_dbm) - drop_db
    beyond = np.nonzero(shortfall >= 0)[0]
    if beyond.size == 0 or beyond[0] == 0:
        raise ValueError(f"gain never falls {drop_db} dB below its small-signal value in the sweep")
    upper = int(beyond[0])
    lower = upper - 1
    fraction = -shortfall[lower] / (shortfall[upper] - shortfall[lower])
    output = output_dbm[lower] + fraction * (output_dbm[upper] - output_dbm[lower])
    return float(output), lower + fraction


def drift(values, steps=FLAT_STEPS):
    """Return the largest departure of the first steps' values from their mean, as a fraction."""
    values = np.asarray(values, dtype=float)[:steps]
    if values.size < steps:
        raise ValueError(f"need {steps} steps to judge drift")
    centre = float(np.mean(values))
    if centre == 0:
        raise ValueError("cannot judge drift around zero")
    return float(np.max(np.abs(values - centre)) / abs(centre))


def at_step(values, position):
    """Interpolate a per-step figure at a fractional step index."""
    values = np.asarray(values, dtype=float)
    lower = int(np.floor(position))
    if lower < 0 or lower >= values.size:
        raise ValueError(f"step {position} lies outside the sweep")
    if lower == values.size - 1:
        return float(values[lower])
    fraction = position - lower
    return float(values[lower] + fraction * (values[lower + 1] - values[lower]))


def power_added_efficiency(output_w, available_w, supply_w):
    """Return PAE in percent: output less available drive, over supply power."""
    output_w = np.asarray(output_w, dtype=float)
    available_w = np.asarray(available_w, dtype=float)
    supply_w = np.asarray(supply_w, dtype=float)
    if np.any(supply_w <= 0):
        raise ValueError("supply power must be positive")
    return 100.0 * (output_w - available_w) / supply_w
