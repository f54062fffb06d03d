"""Model figures: gain, output 1 dB compression and IMD3 of the real-number model on one table."""

import argparse
import pathlib
import subprocess
import sys
import tempfile
import time

import numpy as np

from measure import compression

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/test_sequencer.sv", "rtl/wold_tx_model.sv", "benches/model_tb.sv"]
LOAD_OHMS = 50.0
SWEEP_STEP_DB = 0.05
TONE_DBM = 0.0
TONE_TOLERANCE_DB = 0.01
TONE_ITERATIONS = 20

# DFT bins of one 1 us period, at the 1 MHz spacing from the carrier
LOWER_TONE, UPPER_TONE = -1, 1
LOWER_PRODUCT, UPPER_PRODUCT = -3, 3


class ModelError(RuntimeError):
    """The model could not be run or gave no figure."""


def report(message):
    """Print a progress line."""
    print(f"model_run: {message}", flush=True)


def dbm(amplitude):
    """Return the power in dBm of a peak amplitude across 50 ohm."""
    return 10.0 * np.log10(np.abs(amplitude) ** 2 / (2.0 * LOAD_OHMS) / 1e-3)


def amplitude_of_dbm(drive_dbm):
    """Return the peak incident amplitude of an available power in dBm."""
    return float(np.sqrt(2.0 * LOAD_OHMS * 1e-3 * 10 ** (drive_dbm / 10.0)))


def compile_harness(table_path, folder, gain_offset_db=0.0, compression_offset_db=0.0):
    """Compile the harness on a table and return the path of the binary."""
    binary = folder / "model_tb.vvp"
    command = [
        "iverilog", "-g2012", "-o", str(binary),
        "-P", f'model_tb.TABLE_FILE="{table_path}"',
        "-P", f"model_tb.GAIN_OFFSET_DB={gain_offset_db!r}",
        "-P", f"model_tb.COMPRESSION_OFFSET_DB={compression_offset_db!r}",
    ] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"harness does not compile:\n{result.stdout}{result.stderr}")
    return binary


def simulate(binary, plusarg):
    """Run the harness with one plusarg and return its lines, split into words."""
    result = subprocess.run(["vvp", "-n", str(binary), plusarg], capture_output=True, text=True)
    lines = [line.split() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or ["done"] not in lines:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise ModelError(f"harness failed with {plusarg}:\n{tail}\n{result.stderr}")
    return lines


def values(lines, key):
    """Return the numbers of every line that starts with key, as rows of floats."""
    rows = [[float(word) for word in line[1:]] for line in lines if line[0] == key]
    if not rows:
        raise ModelError(f"harness printed no {key} line")
    return np.array(rows)


def sweep(binary, step_db=SWEEP_STEP_DB):
    """Step a single tone across the table.

    Returns the input amplitudes and the complex output envelopes, and prints the
    harness's proof that the bias had settled first.
    """
    lines = simulate(binary, f"+sweep={step_db}")
    rows, first, last = values(lines, "table")[0]
    report(f"table of {int(rows)} rows from {dbm(first):.2f} to {dbm(last):.2f} dBm available")
    off, on, quiet = values(lines, "bias")[0]
    report(f"bias settled: no output {off:.3f} us after the PD edge, output at {on:.3f} us, "
           f"unchanged over the next {quiet:.3f} us")
    data = values(lines, "sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def two_tone(binary, amplitude):
    """Return one period of the complex output envelope for two tones of amplitude each."""
    data = values(simulate(binary, f"+two_tone={amplitude!r}"), "two_tone")
    return data[:, 0] + 1j * data[:, 1]


def spectrum(samples, bins):
    """Return the complex amplitude of each DFT bin over one whole period."""
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or samples.size < 8:
        raise ModelError("a period needs at least 8 samples")
    n = np.arange(samples.size)
    return {k: complex(np.mean(samples * np.exp(-2j * np.pi * k * n / samples.size))) for k in bins}


def intermodulation(samples):
    """Return (lower tone dBm, upper tone dBm, worst IMD3 dBc, lower dBc, upper dBc).

    Each third-order product is referred to the tone on its own side, and the
    worse of the two sides is the figure.
    """
    lines = spectrum(samples, [LOWER_TONE, UPPER_TONE, LOWER_PRODUCT, UPPER_PRODUCT])
    if abs(lines[LOWER_TONE]) == 0 or abs(lines[UPPER_TONE]) == 0:
        raise ModelError("a tone is missing from the output")
    lower = float(dbm(lines[LOWER_PRODUCT]) - dbm(lines[LOWER_TONE])) if lines[LOWER_PRODUCT] else -np.inf
    upper = float(dbm(lines[UPPER_PRODUCT]) - dbm(lines[UPPER_TONE])) if lines[UPPER_PRODUCT] else -np.inf
    return float(dbm(lines[LOWER_TONE])), float(dbm(lines[UPPER_TONE])), max(lower, upper), lower, upper


def find_drive(binary, gain_db, table_end_dbm):
    """Adjust the drive per tone until both tones leave at TONE_DBM, by secant steps in dB.

    Returns (drive dBm per tone, intermodulation tuple).
    """
    def tones(drive):
        result = intermodulation(two_tone(binary, amplitude_of_dbm(drive)))
        report(f"two tones of {drive:.3f} dBm available each give {result[0]:.3f} and {result[1]:.3f} dBm")
        return result

    drive = TONE_DBM - gain_db
    result = tones(drive)
    previous = None
    for _ in range(TONE_ITERATIONS):
        error = 0.5 * (result[0] + result[1]) - TONE_DBM
        if max(abs(result[0] - TONE_DBM), abs(result[1] - TONE_DBM)) <= TONE_TOLERANCE_DB:
            return drive, result
        if previous is None:
            step = -error
        else:
            slope = (error - previous[1]) / (drive - previous[0])
            if not slope > 0:
                raise ModelError(f"tones not reached: output stops rising at {drive:.2f} dBm of drive")
            step = -error / slope
        previous = (drive, error)
        drive += step
        if drive > table_end_dbm + 20.0:
            raise ModelError(f"tones not reached: drive of {drive:.2f} dBm lies far beyond the table")
        result = tones(drive)
    raise ModelError(f"tones not reached within {TONE_ITERATIONS} steps, last at {result[0]:.3f} and {result[1]:.3f} dBm")


def run(table_path, work_folder, gain_offset_db=0.0, compression_offset_db=0.0):
    """Run the model on a table and return its figures.

    The returned dict holds gain_db, op1db_dbm and imd3_dbc, and besides them
    the drive and tone powers of the two-tone point and IMD3 on each side.
    """
    start = time.monotonic()
    table_path = pathlib.Path(table_path).resolve()
    folder = pathlib.Path(work_folder)
    folder.mkdir(parents=True, exist_ok=True)
    report(f"compile the harness on {table_path} in {folder}")
    binary = compile_harness(table_path, folder, gain_offset_db, compression_offset_db)

    # Single tone across the table
    inputs, outputs = sweep(binary)
    report(f"single-tone sweep of {inputs.size} steps of {SWEEP_STEP_DB} dB")
    available = dbm(inputs)
    output = dbm(outputs)
    try:
        gain_db = compression.flat_reference(available, output)
        op1db_dbm, _ = compression.compression_point(available, output)
    except ValueError as error:
        raise ModelError(f"no compression found within the table: {error}") from error
    report(f"small-signal gain {gain_db:.3f} dB, output 1 dB compression {op1db_dbm:.3f} dBm")

    # Two tones at TONE_DBM each
    drive, (lower_tone, upper_tone, imd3, lower, upper) = find_drive(binary, gain_db, available[-1])
    report(f"IMD3 {lower:.2f} dBc below and {upper:.2f} dBc above the tones")
    seconds = time.monotonic() - start
    report(f"done in {seconds:.1f} s")
    return {
        "gain_db": gain_db,
        "op1db_dbm": op1db_dbm,
        "imd3_dbc": imd3,
        "imd3_lower_dbc": lower,
        "imd3_upper_dbc": upper,
        "tone_drive_dbm": drive,
        "lower_tone_dbm": lower_tone,
        "upper_tone_dbm": upper_tone,
        "seconds": seconds,
    }


def main():
    parser = argparse.ArgumentParser(description="Print the model's gain, OP1dB and IMD3 on a table.")
    parser.add_argument("table", help="table of input_peak_v, output_peak_v and phase_deg rows")
    parser.add_argument("--work", help="folder for the compiled harness, a temporary one if not given")
    parser.add_argument("--gain-offset-db", type=float, default=0.0)
    parser.add_argument("--compression-offset-db", type=float, default=0.0)
    arguments = parser.parse_args()

    # Run in the given folder or a temporary one
    try:
        if arguments.work:
            figures = run(arguments.table, arguments.work, arguments.gain_offset_db, arguments.compression_offset_db)
        else:
            with tempfile.TemporaryDirectory(prefix="model_run_") as folder:
                figures = run(arguments.table, folder, arguments.gain_offset_db, arguments.compression_offset_db)
    except (ModelError, OSError) as error:
        print(f"model_run: FAIL: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"model_op1db_dbm = {figures['op1db_dbm']:.3f}")
    print(f"imd3_dbc = {figures['imd3_dbc']:.2f}")
    print(f"model_gain_db = {figures['gain_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
