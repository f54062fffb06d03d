"""Figures of the whole-circuit bench."""

import sys

import numpy as np

from measure import deck, raw, rf


def level(vectors, name, time, at, threshold):
    """Return the logic level of a node at one instant."""
    value = float(np.interp(at, time, np.real(raw.vector(vectors, name))))
    return value > threshold


def main():
    _, values, vectors = deck.finished_run("tx_top.raw")
    time = np.real(raw.vector(vectors, "time"))
    half = 0.5 * values["vddd"]

    # Output power at the function drive, over its last 100 ns
    frequency = values["rf_frequency"]
    end = values["rf_stop"]
    amplitude = rf.phasor(time, np.real(raw.vector(vectors, "rfout")), frequency, end - 100e-9, 244)
    pout = rf.power_dbm(rf.load_power(amplitude, 50.0))

    # Read the latched results once each strobe's result is valid
    expected = []
    for strobe, want_pass, want_fail in (
        ("strobe_small", True, False),
        ("strobe_compressed", True, False),
        ("strobe_undriven", False, True),
    ):
        at = values[strobe] + values["valid_time"]
        done = level(vectors, "test_done", time, at, half)
        passed = level(vectors, "test_pass", time, at, half)
        failed = level(vectors, "test_fail", time, at, half)
        det = float(np.interp(values[strobe], time, np.real(raw.vector(vectors, "xdut.xanalog.det"))))
        low = float(np.interp(values[strobe], time, np.real(raw.vector(vectors, "vth_lo"))))
        high = float(np.interp(values[strobe], time, np.real(raw.vector(vectors, "vth_hi"))))
        print(f"{strobe}: DET {det:.3f} V in window {low:.3f} to {high:.3f} V, done {done:d} pass {passed:d} fail {failed:d}")
        expected.append(done and passed == want_pass and failed == want_fail)

    print(f"rep_held_v = {float(np.real(raw.vector(vectors, 'held'))[-1]):.4f}")
    print(f"pout_dbm = {pout:.4f}")
    print(f"selftest_ok = {int(all(expected))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
