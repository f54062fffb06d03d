"""Bias settling, start-up stress and power-down stress of the idle bench."""

import sys

import numpy as np

from measure import deck, raw, stress
from measure.tx_power import current, node_waveforms

# Settling band, as a share of the final value
TOLERANCE = 0.01

# Enable edges, each with the PD edge that ends its enabled stretch
ENABLES = (("t_enable_high", "t_off_high"), ("t_enable_low", "t_off_low"))

# Stretches that start from an enable edge, the test's included
ENABLED = ENABLES + (("t_test_on", "t_test_off"),)

# Stretches in which the bias is meant to be off, as (start, end) parameter names
POWER_DOWN = (
    (None, "t_enable_high"),
    ("t_off_high", "t_enable_low"),
    ("t_off_low", "t_test_on"),
    ("t_test_off", "t_end"),
)


def settle_time(time, signal, start, stop, final_span, tolerance=TOLERANCE):
    """Return the time from start until signal stays within tolerance of its final value.

    The final value is the mean over the last final_span before stop, and the signal
    is judged from start to stop. A signal that is still outside the band when the
    final stretch begins has no final value, and fails.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    tail = (time >= stop - final_span) & (time <= stop)
    if not np.any(tail):
        raise ValueError("no samples in the final stretch")
    final = float(np.mean(signal[tail]))
    if final == 0.0:
        raise ValueError("the final value is zero, so a relative band means nothing")
    judged = (time >= start) & (time <= stop)
    outside = judged & (np.abs(signal - final) > tolerance * abs(final))
    if not np.any(outside):
        return 0.0, final
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= time.size or time[last + 1] > stop - final_span:
        raise ValueError("the signal does not settle before its final stretch")
    return float(time[last + 1] - start), final


def power_down_mask(time, values, windows=POWER_DOWN):
    """Return a mask of the time points inside the given stretches, power-down by default."""
    time = np.asarray(time, dtype=float)
    mask = np.zeros(time.size, dtype=bool)
    for first, last in windows:
        begin = values[first] if first else -np.inf
        mask |= (time >= begin) & (time <= values[last])
    return mask


def main():
    text, values, vectors = deck.finished_run("tx_idle.raw")
    time = np.real(raw.vector(vectors, "time"))

    # Settle VG2 and the power-stage current after each enable edge
    vg2 = np.real(raw.vector(vectors, "xdut.xanalog.vg2"))
    stage = -np.real(current(vectors, "vpa"))
    worst = 0.0
    for enable, off in ENABLES:
        start, stop = values[enable], values[off]
        vg2_time, vg2_final = settle_time(time, vg2, start, stop, values["t_final"])
        stage_time, stage_final = settle_time(time, stage, start, stop, values["t_final"])
        print(f"enable at {start * 1e6:.2f} us: VG2 settles to {vg2_final:.4f} V in {vg2_time * 1e6:.3f} us, "
              f"I_Q to {stage_final * 1e3:.3f} mA in {stage_time * 1e6:.3f} us", flush=True)
        worst = max(worst, vg2_time, stage_time)

    # Judge every rated device from each enable edge, then over the power-down stretches
    devices = stress.flatten_devices(*stress.parse_subcircuits(text))
    waveforms = node_waveforms(vectors)
    start_ratio, device, pair = stress.worst_stress(devices, waveforms, select=power_down_mask(time, values, ENABLED))
    print(f"most stressed from the enable edges: {device} across {pair}, {len(devices)} devices judged")
    ratio, device, pair = stress.worst_stress(devices, waveforms, select=power_down_mask(time, values))
    print(f"most stressed in power-down: {device} across {pair}, {len(devices)} devices judged")

    print(f"bias_settle_us = {worst * 1e6:.4f}")
    print(f"startup_stress_ratio = {start_ratio:.4f}")
    print(f"pd_stress_ratio = {ratio:.4f}")
    if max(ratio, start_ratio) > 1.0:
        print(f"stress {max(ratio, start_ratio):.4f} exceeds the rating")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
