"""Sequencer through the stock OpenROAD flow.

Runs OpenROAD-flow-scripts on rtl/test_sequencer.sv with flow/test_sequencer/config.mk, in
a build folder of its own, then reads the flow's own reports. Setup and hold slack are the
worst over the slow and fast corners with the SDC's derate, and the violations are those
that the detailed router left plus the items of the platform's KLayout DRC.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "test_sequencer" / "config.mk"
DESIGN = "test_sequencer"
PLATFORM = "sky130hd"
VARIANT = "base"

# Flow folder where FLOW_HOME is not set, as signoff takes it
FLOW_HOME = "/opt/orfs/flow"

# Threads of each flow step, since the flow shares the machine with ngspice runs
CORES = 2

# Flow targets, in order
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")

# Corners that the final report must time
CORNERS = ("slow", "fast")

# Least derate that the SDC must set on every delay
EARLY = 0.95
LATE = 1.05

# OpenSTA gives the slack of an endpoint that no path reaches as 1e30
UNTIMED = 1e29

# Lines of the flow's log shown when a step fails
TAIL = 40

# Variables of an outer make that must not reach the flow's own
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def report(path):
    """Return the text of one report, which must exist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"report {path} is missing")
    return path.read_text(errors="replace")


def metric_number(metrics, key):
    """Return one number from a step's metrics, which must hold it."""
    if not isinstance(metrics, dict):
        raise ValueError("metrics are not a table")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} is missing or not a number")
    if not math.isfinite(value):
        raise ValueError(f"{key} is {value}")
    return value


def load_metrics(text, name):
    """Parse a step's JSON metrics."""
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{name} cannot be parsed: {error}") from None


def slacks(text):
    """Return the worst setup and hold slack in ns from the final report's metrics.

    The flow takes each from OpenSTA's worst_slack, which runs over every corner loaded.
    """
    metrics = load_metrics(text, "final report metrics")
    figures = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = float(metric_number(metrics, key))
        if abs(value) >= UNTIMED:
            raise ValueError(f"{key} is {value:g}, so no path was timed")
        figures.append(value)
    return tuple(figures)


def session(text):
    """Return the corners and the SDC file name that the final report's session read."""
    corners = re.findall(r"^read_liberty -corner (\S+) ", text, re.MULTILINE)
    sdc = re.findall(r"^read_sdc (\S+)\s*$", text, re.MULTILINE)
    if len(sdc) != 1:
        raise ValueError(f"final report log names {len(sdc)} SDC files, not one")
    return sorted(set(corners)), pathlib.PurePath(sdc[0]).name


def derate(text):
    """Return the early and late derate that an SDC sets on every delay.

    A later line overrides an earlier one. A line that derates only some delays or
    objects must not ease the bar either.
    """
    early = late = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        rest = [word for word in words[1:] if not word.startswith("-")]
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            raise ValueError(f"derate line cannot be parsed: {line.strip()}") from None
        sides = {"-early", "-late"} & set(flags) or {"-early", "-late"}
        if "-early" in sides and value > EARLY:
            raise ValueError(f"early derate {value} is weaker than {EARLY}: {line.strip()}")
        if "-late" in sides and value < LATE:
            raise ValueError(f"late derate {value} is weaker than {LATE}: {line.strip()}")
        # Keep a derate that covers every delay
        if set(flags) <= {"-early", "-late"} and len(rest) == 1:
            if "-early" in sides:
                early = value
            if "-late" in sides:
                late = value
    if early is None or late is None:
        raise ValueError("SDC does not derate every delay early and late")
    return early, late


def route_errors(text):
    """Return the violations that the detailed router left, from its step's metrics."""
    value = metric_number(load_metrics(text, "detailed route metrics"),
                          "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise ValueError(f"detailed route violations read as {value}")
    return int(value)


def drc_errors(text):
    """Return the number of items in a KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"DRC report cannot be parsed: {error}") from None
    if root.tag != "report-database":
        raise ValueError(f"DRC report starts with {root.tag}, not report-database")
    items = root.find("items")
    if items is None:
        raise ValueError("DRC report has no item list")
    return len(items.findall("item"))


def folders(home):
    """Return the flow's log, report and result folders under a work folder."""
    home = pathlib.Path(home)
    tail = pathlib.Path(PLATFORM) / DESIGN / VARIANT
    return {name: home / name / tail for name in ("logs", "reports", "results")}


def figures(home):
    """Read the figures from a finished flow's reports."""
    where = folders(home)

    # Check the corners and derate of the final timing
    corners, sdc_name = session(report(where["logs"] / "6_report.log"))
    if corners != sorted(CORNERS):
        raise ValueError(f"final report timed corners {corners}, not {sorted(CORNERS)}")
    early, late = derate(report(where["results"] / sdc_name))
    print(f"flow: final timing read {sdc_name} at corners {', '.join(corners)}, "
          f"derate {early} early and {late} late", flush=True)

    # Read the slack and the violations
    setup, hold = slacks(report(where["logs"] / "6_report.json"))
    routed = route_errors(report(where["logs"] / "5_2_route.json"))
    checked = drc_errors(report(where["reports"] / "6_drc.lyrdb"))
    print(f"flow: {routed} detailed-routing violations and {checked} DRC items", flush=True)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": routed + checked}


def work_folder():
    """Return the flow's work folder, inside signoff's run folder when signoff runs it."""
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def run_flow(flow_home, home, log):
    """Run each flow step in turn, and return False when one fails."""
    environment = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    for step in STEPS:
        print(f"flow: {step}", flush=True)
        start = time.monotonic()
        with open(log, "a") as stream:
            result = subprocess.run(
                ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={home}",
                 f"NUM_CORES={CORES}", step],
                stdout=stream, stderr=subprocess.STDOUT, env=environment)
        if result.returncode != 0:
            # Show the end of the log, marked so that no line reads as a figure
            for line in log.read_text(errors="replace").splitlines()[-TAIL:]:
                print(f"flow log: {line}")
            print(f"flow: {step} failed with exit {result.returncode}, log in {log}")
            return False
        print(f"flow: {step} done in {time.monotonic() - start:.0f} s", flush=True)
    return True


def main():
    flow_home = os.environ.get("FLOW_HOME") or FLOW_HOME
    if not pathlib.Path(flow_home, "Makefile").is_file():
        print(f"flow: {flow_home} is not an OpenROAD-flow-scripts folder")
        return 1
    home = work_folder()
    print(f"flow: {DESIGN} on {PLATFORM} with {flow_home}, in {home}, {CORES} threads", flush=True)

    # Start from an empty work folder, so that no old report is read
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(home / name, ignore_errors=True)
    home.mkdir(parents=True, exist_ok=True)
    log = home / "flow.log"
    log.write_text("")

    # Run the flow
    start = time.monotonic()
    if not run_flow(flow_home, home, log):
        return 1
    print(f"flow: finished in {time.monotonic() - start:.0f} s on {CORES} threads", flush=True)

    # Read its reports
    try:
        values = figures(home)
    except ValueError as error:
        print(f"flow: {error}")
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
