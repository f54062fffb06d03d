"""Figures of the S-parameter bench."""

import sys

import numpy as np

from measure import deck, raw, stability

CASES = (
    ("ideal", "ideal supply"),
    ("package", "package"),
    ("route_half", "package, 0.5 nH to VG2"),
    ("route_one", "package, 1 nH to VG2"),
)


def figures(vectors):
    """Return (frequency, k, |delta|, s11, s21) of one sweep."""
    frequency = np.real(raw.vector(vectors, "frequency"))
    s11, s12, s21, s22 = (raw.vector(vectors, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    if frequency[0] > 0.1e9 * 1.001 or frequency[-1] < 10e9 * 0.999:
        raise ValueError("the sweep does not span 0.1 to 10 GHz")
    k = stability.rollett_k(s11, s12, s21, s22)
    delta = np.abs(stability.determinant(s11, s12, s21, s22))
    return frequency, k, delta, s11, s21


def main():
    folder = deck.run_folder()
    worst_k, worst_delta = np.inf, -np.inf
    for name, label in CASES:
        path = folder / f"{name}.raw"
        print(f"reading {path}", flush=True)
        frequency, k, delta, s11, s21 = figures(raw.read_raw(path))
        low, high = int(np.argmin(k)), int(np.argmax(delta))
        print(f"case {label}: K {k[low]:.3f} at {frequency[low] / 1e9:.2f} GHz, "
              f"delta {delta[high]:.4f} at {frequency[high] / 1e9:.2f} GHz")
        print(f"k_min_{name} = {float(k[low]):.4f}")
        print(f"delta_max_{name} = {float(delta[high]):.4f}")
        worst_k = min(worst_k, float(k[low]))
        worst_delta = max(worst_delta, float(delta[high]))

        # Take reflection and gain from the package case
        if name == "package":
            centre = int(np.argmin(np.abs(frequency - 2.44e9)))
            s11_db = stability.worst_reflection_db(frequency, s11, 2.40e9, 2.48e9)
            s21_db = 20 * np.log10(abs(s21[centre]))

    print(f"k_min = {worst_k:.4f}")
    print(f"delta_max = {worst_delta:.4f}")
    print(f"s11_db = {s11_db:.4f}")
    print(f"s21_db = {s21_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
