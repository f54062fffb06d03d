"""Crossing runs of every block's bench, written to a record."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

CORNERS = ["ss_low_passives", "ff_high_passives", "ff_hot_low_supply", "vdda_above", "iref_open"]
BENCHES = ["tx_sparam", "tx_idle", "tx_power", "detector", "tx_top"]


def revision():
    """Return the commit and whether the work tree differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    return commit + (" with uncommitted changes" if changed.strip() else "")


def bench_lines(output, bench):
    """Return {corner: line} of the figure or failure lines that the run printed for a bench."""
    found = {}
    for line in output.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\w+): (.*)$", line.strip())
        if match and match.group(1) in CORNERS:
            found[match.group(1)] = match.group(2)
    return found


FIGURE_LIST = re.compile(r"^\w+=\S+(, \w+=\S+)*$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def folder_figures(config, bench, corner):
    """Return every "name = number" line that a bench's run printed at one corner, in order."""
    folder = pathlib.Path("build/signoff") / f"{pathlib.Path(config).stem}.sim.{bench}" / "spec" / bench / corner
    figures = {}
    for log in ("run.log", "command.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return ", ".join(f"{name}={value}" for name, value in figures.items())


def whole_lines(found, config, bench):
    """Replace each line that signoff shortened with the run folder's full figures.

    A failure line keeps its text and gains the figures that the run printed before it failed.
    """
    for corner, line in found.items():
        full = folder_figures(config, bench, corner)
        if re.search(r"and \d+ more$", line):
            if not full:
                raise RuntimeError(f"{bench} at {corner}: the printed line was shortened and the run folder holds no figures")
            found[corner] = full
        elif not FIGURE_LIST.match(line) and full:
            found[corner] = f"{line}. Figures printed before the failure: {full}"
    return found


def kept_sections(path, benches):
    """Return {bench: lines} of the sections of an earlier record that this run does not redo.

    Each kept section names the revision that ran it, from its own note or else from the record's heading.
    """
    kept = {}
    if not pathlib.Path(path).exists():
        return kept
    text = pathlib.Path(path).read_text()
    heading = re.search(r"on (revision .+? on \d{4}-\d{2}-\d{2})", text.split("\n## ")[0])
    for section in text.split("\n## ")[1:]:
        bench, *body = section.splitlines()
        if bench.strip() in benches:
            continue
        note = next((re.match(r"Kept from the run on (.+)\.$", line) for line in body if line.startswith("Kept from")), None)
        origin = note or heading
        if not origin:
            raise RuntimeError(f"{path} does not say which revision ran {bench}")
        kept[bench.strip()] = [f"Kept from the run on {origin.group(1)}.", ""] + [line for line in body if line.startswith("- ")]
    return kept


def run(config, bench, corners):
    """Simulate one bench at every crossing and return what it printed."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0"]
    print(f"crossings: {bench} at {len(corners)} corners", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    return result.stdout + result.stderr


def record(results, config, kept):
    """Return the record as Markdown."""
    lines = [
        "# Crossing runs",
        "",
        "These figures come from the extracted layouts of pa_core and bias and the schematics of the other blocks,"
        f" written by measure/crossings.py (`make crossings`) from `signoff sim {config}`"
        f" on revision {revision()} on {datetime.date.today().isoformat()}.",
        "Each bench ran once at each corner below. A line that is not a list of figures is the failure that the run reported.",
        "",
        "| Corner | Conditions |",
        "|---|---|",
        "| ss_low_passives | slow transistors, low resistance and capacitance, 2.375 V, 85 C |",
        "| ff_high_passives | fast transistors, high resistance and capacitance, 2.625 V, -20 C |",
        "| ff_hot_low_supply | fast transistors, low passives, 2.375 V, 85 C |",
        "| vdda_above | slow transistors, high passives, VDD_PA 2.375 V with VDDA 50 mV above it, 85 C |",
        "| iref_open | fast transistors, low passives, 2.625 V, 85 C, with no current into IREF |",
        "",
    ]
    for bench in BENCHES:
        if bench in results:
            lines += [f"## {bench}", ""]
            for corner in CORNERS:
                lines.append(f"- {corner}: {results[bench].get(corner, 'no result line was printed')}")
            lines.append("")
        elif bench in kept:
            lines += [f"## {bench}", ""] + kept[bench] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run every block's bench at the crossing corners and record the figures.")
    parser.add_argument("--config", default="crossings/wold_tx_crossings.toml")
    parser.add_argument("--record", default="crossings/record.md")
    parser.add_argument("--bench", action="append", help="run only these benches")
    arguments = parser.parse_args()
    results = {}
    benches = arguments.bench or BENCHES
    kept = kept_sections(arguments.record, benches)
    for bench in benches:
        found = bench_lines(run(arguments.config, bench, CORNERS), bench)
        results[bench] = whole_lines(found, arguments.config, bench)
        for corner in CORNERS:
            print(f"  {corner}: {results[bench].get(corner, 'no result line')}", flush=True)
    pathlib.Path(arguments.record).write_text(record(results, arguments.config, kept) + "\n")
    print(f"crossings: wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
