"""Datasheet curves from a sign-off run."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import compression, deck, raw, rf, stability  # noqa: E402
from measure.tx_power import sweep  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
STEP_LINE = re.compile(r"step: output\s+(\S+) dBm, DET-REP\s+(\S+) mV, read\s+(\S+) dBm")
SIZE = (6.4, 3.6)


def figure(rows=1, columns=1, height=SIZE[1]):
    """Return a small figure with its axes."""
    return plt.subplots(rows, columns, figsize=(SIZE[0], height), dpi=100, squeeze=False)


def finish(fig, axes, names, xlabel, title, path):
    """Label every axis, title the figure and save it."""
    for axis, name in zip(axes, names):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def power_curves(run, out, label):
    """Plot output power, gain and PAE against drive at every corner."""
    fig, axes = figure(1, 3, 3.0)
    for corner in CORNERS:
        folder = run / "tx_power" / corner
        text = deck.netlist_text(folder)
        values = deck.parameters(text)
        available, delivered, supplied, _ = sweep(raw.read_raw(folder / "tx_power.raw"), values)
        drive = rf.power_dbm(available)
        output = rf.power_dbm(delivered)
        efficiency = compression.power_added_efficiency(delivered, available, supplied)
        axes[0][0].plot(drive, output, label=corner)
        axes[0][1].plot(drive, output - drive, label=corner)
        axes[0][2].plot(drive, efficiency, label=corner)
        print(f"plots: tx_power at {corner}, {len(drive)} steps", flush=True)
    axes[0][0].legend(fontsize=7)
    finish(fig, axes[0], ("Output (dBm)", "Gain (dB)", "PAE (%)"), "Available drive (dBm)",
           f"Stepped-drive sweep at 2.44 GHz, {label}", out / "power_sweep.png")


def am_pm(run, out, label):
    """Plot the model bench's AM-AM and AM-PM tables at every corner."""
    fig, axes = figure(1, 2)
    found = 0
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, corner in zip(colours, CORNERS):
        for table in sorted((run / "model" / corner).glob("*.table")):
            data = np.loadtxt(table, comments="#")
            drive = 10 * np.log10(data[:, 0] ** 2 / 100 / 1e-3)
            output = 10 * np.log10(data[:, 1] ** 2 / 100 / 1e-3)
            phase = data[:, 2] - data[0, 2]
            name = f"{corner} {table.stem}"
            style = "--" if "bodytied" in table.stem else "-"
            axes[0][0].plot(drive, output - drive, style, color=colour, label=name)
            axes[0][1].plot(drive, phase, style, color=colour, label=name)
            found += 1
    if not found:
        raise FileNotFoundError(f"no model table under {run / 'model'}")
    print(f"plots: {found} model tables", flush=True)
    axes[0][1].legend(fontsize=5)
    finish(fig, axes[0], ("Gain (dB)", "Phase from small signal (deg)"), "Available drive (dBm)",
           f"AM-AM and AM-PM tables, {label}", out / "am_pm.png")


def s_parameters(run, out, label):
    """Plot S11, S21 and Rollett K through the package at every corner."""
    fig, axes = figure(1, 3, 3.0)
    for corner in CORNERS:
        vectors = raw.read_raw(run / "tx_sparam" / corner / "package.raw")
        frequency = np.real(raw.vector(vectors, "frequency")) / 1e9
        s11, s12, s21, s22 = (raw.vector(vectors, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
        axes[0][0].plot(frequency, 20 * np.log10(np.abs(s11)), label=corner)
        axes[0][1].plot(frequency, 20 * np.log10(np.abs(s21)), label=corner)
        axes[0][2].plot(frequency, stability.rollett_k(s11, s12, s21, s22), label=corner)
        print(f"plots: S-parameters at {corner}", flush=True)
    axes[0][2].set_ylim(0, 10)
    axes[0][2].axhline(1.0, color="k", linewidth=0.8)
    axes[0][0].legend(fontsize=7)
    finish(fig, axes[0], ("S11 (dB)", "S21 (dB)", "Rollett K"), "Frequency (GHz)",
           f"S-parameters through the package, {label}", out / "s_parameters.png")


def detector(run, out, label):
    """Plot the detector's law and its error after the trim at every corner."""
    fig, axes = figure(1, 2)
    for corner in CORNERS:
        log = (run / "detector" / corner / "command.log").read_text()
        steps = np.array([[float(value) for value in match] for match in STEP_LINE.findall(log)])
        if steps.size == 0:
            raise ValueError(f"no detector steps in the {corner} log")
        inside = (steps[:, 0] >= -0.5) & (steps[:, 0] <= 8.5)
        axes[0][0].plot(steps[:, 0], steps[:, 1], label=corner)
        axes[0][1].plot(steps[inside, 0], steps[inside, 2] - steps[inside, 0], label=corner)
        print(f"plots: detector at {corner}, {len(steps)} steps", flush=True)
    axes[0][1].axhline(2.0, color="k", linewidth=0.8)
    axes[0][1].axhline(-2.0, color="k", linewidth=0.8)
    axes[0][0].legend(fontsize=7)
    finish(fig, axes[0], ("DET - REP at ATEST (mV)", "Reading less true output (dB)"), "True output (dBm)",
           f"Detector law and error after the 27 C trim, {label}", out / "detector.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/wold_tx/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder of the pictures")
    parser.add_argument("--label", required=True, help="the run and netlist that the titles name")
    arguments = parser.parse_args()
    run, out = pathlib.Path(arguments.run), pathlib.Path(arguments.out)

    # Draw each curve in turn
    power_curves(run, out, arguments.label)
    am_pm(run, out, arguments.label)
    s_parameters(run, out, arguments.label)
    detector(run, out, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
