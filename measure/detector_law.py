"""Detector law: DET - REP against the RF peak amplitude at RFOUT.

The follower pair rectifies in weak inversion, so the difference follows
U ln I0(k A / U), with U fixed by design and k trimmed at one drive.
"""

import argparse
import math

import numpy as np

SLOPE_VOLTS = 0.0536
NOMINAL_COUPLING = 0.447
LOAD_OHMS = 50.0


def volts(amplitude, coupling, slope=SLOPE_VOLTS):
    """Return DET - REP for an RF peak amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude < 0) or coupling <= 0:
        raise ValueError("amplitude and coupling must not be negative")
    argument = coupling * amplitude / slope
    # Use the scaled Bessel function so that large arguments do not overflow.
    return slope * (np.log(np.i0(np.minimum(argument, 600.0))) + np.maximum(argument - 600.0, 0.0))


def amplitude(difference, coupling, slope=SLOPE_VOLTS):
    """Invert the law: the RF peak amplitude that gives DET - REP."""
    if not np.isfinite(difference) or difference <= 0:
        raise ValueError(f"DET - REP of {difference} V has no amplitude")
    low, high = 0.0, 1.0
    while volts(high, coupling, slope) < difference:
        high *= 2.0
        if high > 1e3:
            raise ValueError(f"DET - REP of {difference} V is out of range")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if volts(middle, coupling, slope) < difference:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trim(difference, true_amplitude, slope=SLOPE_VOLTS):
    """Return the coupling k that makes the law read true_amplitude."""
    if true_amplitude <= 0 or difference <= 0:
        raise ValueError("the trim point needs a drive and a reading")
    low, high = 1e-4, 10.0
    if not volts(true_amplitude, low, slope) < difference < volts(true_amplitude, high, slope):
        raise ValueError("no coupling fits the trim point")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if volts(true_amplitude, middle, slope) < difference:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def amplitude_of_dbm(dbm, resistance=LOAD_OHMS):
    """Return the peak amplitude of a power in dBm across a resistance."""
    return math.sqrt(2.0 * resistance * 1e-3 * 10 ** (dbm / 10.0))


def dbm_of_amplitude(value, resistance=LOAD_OHMS):
    """Return the power in dBm of a peak amplitude across a resistance."""
    if value <= 0:
        raise ValueError("amplitude must be positive")
    return 10.0 * math.log10(value ** 2 / (2.0 * resistance) / 1e-3)


def reading_dbm(difference, coupling):
    """Return the output power that a DET - REP reading stands for."""
    return dbm_of_amplitude(amplitude(difference, coupling))


def main():
    parser = argparse.ArgumentParser(description="Write the tester's windows as SPICE parameters.")
    parser.add_argument("--windows", nargs="+", metavar="NAME=DBM", required=True)
    arguments = parser.parse_args()
    print("* Tester windows from the nominal detector law, written by measure/detector_law.py")
    for item in arguments.windows:
        name, _, dbm = item.partition("=")
        offset = float(volts(amplitude_of_dbm(float(dbm)), NOMINAL_COUPLING))
        print(f".param {name}={offset:.5f}")


if __name__ == "__main__":
    main()
