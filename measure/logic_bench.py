"""Logic bench: the self-checking bench around the model and the reset test, in Icarus.

The logic bench runs on the sequencer's RTL. The reset test runs on the RTL and on a
gate netlist that Yosys maps to sky130_fd_sc_hd cells, simulated with the kit's
functional cell models, since a gate netlist carries an unknown state where RTL may
hide it. Prints failures and unknown_outputs, or no figure when a step fails.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER = "rtl/test_sequencer.sv"
MODEL = "rtl/wold_tx_model.sv"
LOGIC_BENCH = "benches/logic_tb.sv"
RESET_TEST = "benches/reset_tb.sv"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

LOGIC_LINE = re.compile(r"logic bench: (\d+) checks, (\d+) failures")
RESET_LINE = re.compile(r"reset test: (\d+) unknown outputs")

# Map the sequencer to the kit's cells
# The lpflow cells serve isolation and keep-alive supplies, so they are left out of logic.
SYNTHESIS = """read_verilog -sv {source}
synth -top test_sequencer -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
stat -liberty {liberty}
write_verilog -noattr -noexpr {netlist}
"""


class LogicError(RuntimeError):
    """A bench did not compile, did not finish or printed a line that cannot be read."""


def report(message):
    """Print a progress line."""
    print(f"logic_bench: {message}", flush=True)


def parse_logic(text):
    """Return (checks, failures) from the logic bench's output.

    The last line must be the bench's summary, and the failures that it counts must be
    the FAIL lines that it printed.
    """
    lines = text.strip().splitlines()
    if not lines:
        raise LogicError("the logic bench printed nothing")
    match = LOGIC_LINE.fullmatch(lines[-1].strip())
    if not match:
        raise LogicError(f"the logic bench did not reach its last line, it ends with: {lines[-1]}")
    checks, failures = int(match[1]), int(match[2])
    printed = sum(1 for line in lines if line.startswith("FAIL:"))
    passed = sum(1 for line in lines if line.startswith("ok:"))
    if printed != failures or passed + printed != checks:
        raise LogicError(f"the logic bench counts {checks} checks and {failures} failures "
                         f"but printed {passed} ok and {printed} FAIL lines")
    return checks, failures


def parse_reset(text):
    """Return the unknown outputs that the reset test counted.

    The last line must be the test's summary, and its count the sum of the steps'.
    """
    lines = text.strip().splitlines()
    if not lines:
        raise LogicError("the reset test printed nothing")
    match = RESET_LINE.fullmatch(lines[-1].strip())
    if not match:
        raise LogicError(f"the reset test did not reach its last line, it ends with: {lines[-1]}")
    steps = [re.fullmatch(r"(.+): (\d+) unknown outputs", line.strip()) for line in lines[:-1]]
    counts = [int(step[2]) for step in steps if step]
    if len(counts) != 3 or sum(counts) != int(match[1]):
        raise LogicError(f"the reset test counts {match[1]} unknown outputs over steps of {counts}")
    return int(match[1])


def compile_bench(top, sources, folder, table, defines=()):
    """Compile one bench on a table and return the path of the binary."""
    binary = folder / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(binary), "-P", f'{top}.TABLE_FILE="{table}"']
    command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise LogicError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return binary


def simulate(binary, log):
    """Run a compiled bench, keep its output in log and return it."""
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise LogicError(f"{binary.name} stopped with exit status {result.returncode}:\n{tail}")
    return result.stdout


def synthesise(folder):
    """Map the sequencer to sky130_fd_sc_hd cells and return the netlist and the kit's cell models."""
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set, so the kit's cells cannot be found")
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / CELLS
    netlist = folder / "test_sequencer_gates.v"
    netlist.unlink(missing_ok=True)
    script = folder / "test_sequencer_gates.ys"
    script.write_text(SYNTHESIS.format(source=ROOT / SEQUENCER, liberty=cells / LIBERTY, netlist=netlist))
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "test_sequencer_gates.log"), "-s", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise LogicError(f"Yosys does not map the sequencer:\n{result.stdout}{result.stderr}")
    flops = netlist.read_text().count("sky130_fd_sc_hd__df")
    report(f"mapped the sequencer to sky130_fd_sc_hd with {flops} flip-flops")
    return netlist, [cells / "verilog/primitives.v", cells / "verilog/sky130_fd_sc_hd.v"]


def run(table, folder):
    """Run both benches in folder and return the figures."""
    start = time.monotonic()
    table = pathlib.Path(table).resolve()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not table.is_file():
        raise LogicError(f"no table at {table}")
    rtl = [ROOT / SEQUENCER, ROOT / MODEL]

    # Self-checking bench on the RTL
    report(f"compile the logic bench on {table} in {folder}")
    binary = compile_bench("logic_tb", rtl + [ROOT / LOGIC_BENCH], folder, table)
    checks, failures = parse_logic(simulate(binary, folder / "logic_tb.log"))
    report(f"logic bench: {checks} checks, {failures} failures, log in logic_tb.log")

    # Reset test on the RTL
    report("compile the reset test on the RTL")
    binary = compile_bench("reset_tb", rtl + [ROOT / RESET_TEST], folder, table)
    unknown_rtl = parse_reset(simulate(binary, folder / "reset_tb.log"))
    report(f"reset test on the RTL: {unknown_rtl} unknown outputs, log in reset_tb.log")

    # Reset test on the gate netlist
    netlist, models = synthesise(folder)
    gate_folder = folder / "gates"
    gate_folder.mkdir(exist_ok=True)
    report("compile the reset test on the gate netlist with the kit's functional models")
    binary = compile_bench("reset_tb", models + [netlist, ROOT / MODEL, ROOT / RESET_TEST], gate_folder, table,
                           defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
    unknown_gates = parse_reset(simulate(binary, gate_folder / "reset_tb.log"))
    report(f"reset test on the gate netlist: {unknown_gates} unknown outputs, log in gates/reset_tb.log")

    report(f"done in {time.monotonic() - start:.1f} s")
    return {"checks": checks, "failures": failures, "unknown_outputs": unknown_rtl + unknown_gates}


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench and the reset test, and print their counts.")
    parser.add_argument("table", help="table of the model, input_peak_v, output_peak_v and phase_deg rows")
    parser.add_argument("--work", help="folder to run in, SIGNOFF_DIR if not given")
    arguments = parser.parse_args()
    folder = arguments.work or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench: FAIL: give --work or set SIGNOFF_DIR", file=sys.stderr, flush=True)
        return 1

    # Print the figures only when every step has finished
    try:
        figures = run(arguments.table, folder)
    except (LogicError, OSError) as error:
        print(f"logic_bench: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
