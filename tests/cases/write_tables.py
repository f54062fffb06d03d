"""Write the model's test tables.

Run from the project root: python3 tests/cases/write_tables.py
"""

import math
import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).resolve().parent
LOAD_OHMS = 50.0
HEADER = "# Written by tests/cases/write_tables.py, do not edit"

# Cubic law, exact 1 dB compression at 9 dBm output
CUBIC_GAIN_DB = 15.0
CUBIC_OP1DB_DBM = 9.0

# Rapp law with AM-PM, in the transistor sweep's 1 dB steps
RAPP_GAIN_DB = 15.0
RAPP_SATURATION_V = 1.2
RAPP_SMOOTHNESS = 2.0
RAPP_PHASE_DEG = 150.0
RAPP_PHASE_SWING_DEG = 40.0

# Saturation too low for two tones of 0 dBm each
SATURATED_V = 0.25


def amplitude_of_dbm(dbm):
    """Return the peak amplitude of a power in dBm across 50 ohm."""
    return math.sqrt(2.0 * LOAD_OHMS * 1e-3 * 10 ** (dbm / 10.0))


def cubic_coefficient():
    """Return c of G(A) = g (1 - c A^2) that puts 1 dB compression at CUBIC_OP1DB_DBM."""
    gain = 10 ** (CUBIC_GAIN_DB / 20.0)
    drop = 10 ** (-1.0 / 20.0)
    compressed_input = amplitude_of_dbm(CUBIC_OP1DB_DBM) / (gain * drop)
    return (1.0 - drop) / compressed_input ** 2


def rapp(amplitude, gain_db, saturation, smoothness=RAPP_SMOOTHNESS):
    """Return the Rapp law's output amplitude."""
    linear = 10 ** (gain_db / 20.0) * amplitude
    return linear / (1.0 + (linear / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness))


def write(name, comment, rows):
    """Write one table with its header."""
    path = FOLDER / name
    lines = [HEADER, f"# {comment}", "# input_peak_v output_peak_v phase_deg"]
    lines += [f"{inp:.9e} {out:.9e} {phase:.6f}" for inp, out, phase in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}, {len(rows)} rows")


def main():
    # Cubic law in 0.1 dB rows, up to about 3 dB of compression
    gain = 10 ** (CUBIC_GAIN_DB / 20.0)
    c = cubic_coefficient()
    inputs = [amplitude_of_dbm(dbm) for dbm in np.arange(-30.0, -0.95, 0.1)]
    write("cubic_table.txt",
          f"G(A) = g (1 - c A^2), g {CUBIC_GAIN_DB} dB, c {c:.6f} per V^2, no AM-PM, OP1dB {CUBIC_OP1DB_DBM} dBm",
          [(a, gain * a * (1.0 - c * a * a), 0.0) for a in inputs])

    # Rapp law in 1 dB rows from -26 dBm, with phase crossing 180 degrees unwrapped
    inputs = [amplitude_of_dbm(dbm) for dbm in np.arange(-26.0, 3.5, 1.0)]
    rows = []
    for a in inputs:
        out = rapp(a, RAPP_GAIN_DB, RAPP_SATURATION_V)
        rows.append((a, out, RAPP_PHASE_DEG + RAPP_PHASE_SWING_DEG * (out / RAPP_SATURATION_V) ** 4))
    write("rapp_table.txt",
          f"Rapp law, g {RAPP_GAIN_DB} dB, saturation {RAPP_SATURATION_V} V, p {RAPP_SMOOTHNESS}, "
          f"phase {RAPP_PHASE_DEG} deg plus {RAPP_PHASE_SWING_DEG} deg (out / saturation)^4",
          rows)

    # Constant gain, which never compresses
    write("linear_table.txt", "Constant 15 dB gain, no compression",
          [(a, 10 ** 0.75 * a, 0.0) for a in inputs])

    # Rapp law that saturates below two tones of 0 dBm
    write("saturated_table.txt", f"Rapp law, g {RAPP_GAIN_DB} dB, saturation {SATURATED_V} V",
          [(a, rapp(a, RAPP_GAIN_DB, SATURATED_V), 0.0) for a in inputs])


if __name__ == "__main__":
    main()
