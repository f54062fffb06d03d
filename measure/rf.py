"""Fundamental phasors and power from transient waveforms."""

import numpy as np


def phasor(time, signal, frequency, start, cycles):
    """Return the complex amplitude of the fundamental over whole cycles.

    The waveform is resampled uniformly over `cycles` periods from `start`, so the
    simulator's uneven time steps do not bias the result. A sine of peak A and
    phase 0 gives A.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    period = 1.0 / frequency
    stop = start + cycles * period
    if cycles < 1 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    samples = 64 * cycles
    grid = start + np.arange(samples) * (cycles * period / samples)
    uniform = np.interp(grid, time, np.real(signal))
    kernel = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2.0 * np.mean(uniform * kernel)


def mean_value(time, signal, start, stop):
    """Return the time average of a waveform between two instants."""
    time = np.asarray(time, dtype=float)
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = np.linspace(start, stop, 4096)
    return float(np.mean(np.interp(grid, time, np.asarray(signal, dtype=float))))


def power_dbm(watts):
    """Convert watts to dBm."""
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise ValueError("power must be positive to convert to dBm")
    return 10.0 * np.log10(watts / 1e-3)


def load_power(amplitude, resistance):
    """Return the power of a peak amplitude across a resistance."""
    return abs(amplitude) ** 2 / (2.0 * resistance)
