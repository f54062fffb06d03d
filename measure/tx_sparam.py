"""Figures of the S-parameter bench."""

import sys

import numpy as np

from measure import deck, raw, stability


def main():
    folder = deck.run_folder()
    print(f"reading {folder / 'tx_sparam.raw'}", flush=True)
    vectors = raw.read_raw(folder / "tx_sparam.raw")
    frequency = np.real(raw.vector(vectors, "frequency"))
    s11, s12, s21, s22 = (raw.vector(vectors, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    if frequency[0] > 0.1e9 * 1.001 or frequency[-1] < 10e9 * 0.999:
        raise ValueError("the sweep does not span 0.1 to 10 GHz")

    # Judge the whole sweep
    k = stability.rollett_k(s11, s12, s21, s22)
    delta = np.abs(stability.determinant(s11, s12, s21, s22))
    worst = int(np.argmin(k))
    centre = int(np.argmin(np.abs(frequency - 2.44e9)))
    print(f"lowest K at {frequency[worst] / 1e9:.3f} GHz, gain at 2.44 GHz {20 * np.log10(abs(s21[centre])):.2f} dB")
    print(f"k_min = {float(np.min(k)):.4f}")
    print(f"delta_max = {float(np.max(delta)):.4f}")
    print(f"s11_db = {stability.worst_reflection_db(frequency, s11, 2.40e9, 2.48e9):.4f}")
    print(f"s21_db = {20 * np.log10(abs(s21[centre])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
