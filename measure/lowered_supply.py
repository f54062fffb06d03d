"""Self-test against a lowered supply, written to a record."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

from measure.crossings import revision

SUPPLIES = ["2.2", "2.0", "1.9", "1.8"]
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
STROBE = re.compile(r"^(strobe_\w+): DET (\S+) V in window (\S+) to (\S+) V, done (\d) pass (\d) fail (\d)$")


def simulate(bench, out):
    """Run one bench at the typical corner at every supply."""
    command = ["signoff", "sim", "signoff/wold_tx.toml", bench, "--corner", "tt", "--samples", "0",
               "--at", "vdd=" + ",".join(SUPPLIES), "--out", str(out)]
    print(f"lowered supply: {bench} at {', '.join(SUPPLIES)} V", flush=True)
    subprocess.run(command, check=False)


def post_lines(out, bench, supply):
    """Return the figures and strobe lines that a run's post printed."""
    log = pathlib.Path(out) / "spec" / bench / f"tt_vdd_{supply}" / "post.log"
    if not log.is_file():
        raise FileNotFoundError(f"{bench} at {supply} V left no post log at {log}")
    figures, strobes = {}, {}
    for line in log.read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            figures[match.group(1)] = float(match.group(2))
        elif match := STROBE.match(line.strip()):
            strobes[match.group(1)] = match.groups()[1:]
    return figures, strobes


def verdict(strobes):
    """Return what the tester reads after the function-drive strobe."""
    if "strobe_compressed" not in strobes:
        raise ValueError("the run printed no function-drive strobe")
    passed, failed = strobes["strobe_compressed"][4:6]
    return "TEST_FAIL" if failed == "1" else ("TEST_PASS" if passed == "1" else "no result")


def record(rows):
    """Return the record as Markdown."""
    lines = [
        "# Self-test against a lowered supply",
        "",
        "These figures come from the extracted layouts of pa_core and bias and the schematics of the other blocks,"
        " written by measure/lowered_supply.py (`make lowered-supply`) from `signoff sim signoff/wold_tx.toml`"
        f" at the typical corner with VDD_PA and VDDA lowered together, on revision {revision()}"
        f" on {datetime.date.today().isoformat()}.",
        "OP1dB and gain come from tx_power. The strobes come from tx_top, whose windows are fixed by the nominal detector law.",
        "",
        "| Supply | OP1dB | Gain | DET at the function drive | Its window | Result after the function-drive strobe |",
        "|---|---|---|---|---|---|",
    ]
    for supply, figures, strobes in rows:
        det, low, high = strobes["strobe_compressed"][:3]
        lines.append(f"| {supply} V | {figures['op1db_dbm']:.2f} dBm | {figures['gain_db']:.2f} dB | {det} V"
                     f" | {low} to {high} V | {verdict(strobes)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Record what the self-test catches as the supply falls.")
    parser.add_argument("--out", default="build/lowered_supply")
    parser.add_argument("--record", default="crossings/lowered_supply.md")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)

    # Simulate both benches at every supply
    simulate("tx_power", out / "tx_power")
    simulate("tx_top", out / "tx_top")

    # Pair OP1dB with the tester's result
    rows = []
    for supply in SUPPLIES:
        figures, _ = post_lines(out / "tx_power", "tx_power", supply)
        _, strobes = post_lines(out / "tx_top", "tx_top", supply)
        print(f"  {supply} V: OP1dB {figures['op1db_dbm']:.2f} dBm, {verdict(strobes)}", flush=True)
        rows.append((supply, figures, strobes))
    pathlib.Path(arguments.record).write_text(record(rows) + "\n")
    print(f"lowered supply: wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
