import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .post import show

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sanderling_cal"
PLATFORM = "ihp-sg13g2"
TOOLS = ["make", "yosys", "openroad", "klayout"]

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
FOUND = re.compile(r"^Found (\d+) (?:partially )?unannotated drivers?\.$")
FLOATING = re.compile(r"^floating driver (\S+)\s*$", re.MULTILINE)

# Far beyond any slack at a 1.7 ns period. OpenSTA prints INF when nothing
# is constrained.
SLACK_BOUND_NS = 100


class FlowError(RuntimeError):
    """A flow run, a timing run or a report that failed."""


# REPORT READERS

def section(text, name):
    """The lines between 'begin NAME' and 'end NAME', which must occur once."""
    lines = text.splitlines()
    begins = [number for number, line in enumerate(lines) if line.strip() == f"begin {name}"]
    ends = [number for number, line in enumerate(lines) if line.strip() == f"end {name}"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise FlowError(f"timing log has no single {name} section")
    return [line.strip() for line in lines[begins[0] + 1:ends[0]] if line.strip()]


def unannotated(text):
    """Drivers that the SPEF left out, other than pins that drive no net."""
    drivers, counts = [], []
    for line in section(text, "annotation"):
        found = FOUND.match(line)
        if found:
            counts.append(int(found.group(1)))
        elif " " in line:
            raise FlowError(f"unread annotation line '{line}'")
        else:
            drivers.append(line)
    # one count of drivers without parasitics and one of partly annotated ones
    if len(counts) != 2 or len(drivers) != sum(counts):
        raise FlowError(f"annotation report counts {counts} drivers and lists {len(drivers)}")
    floating = set(FLOATING.findall(text))
    return [driver for driver in drivers if driver not in floating]


def read_timing(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    missing = unannotated(text)
    if missing:
        raise FlowError(f"{len(missing)} drivers have no parasitics: {' '.join(missing[:5])}")
    warnings = [line for line in section(text, "constraints") if line.startswith(("Warning", "Error"))]
    if warnings:
        raise FlowError(f"check_setup: {'; '.join(warnings)}")

    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise FlowError(f"timing log has two worst {kind} slacks")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_BOUND_NS:
            raise FlowError(f"worst {kind} slack is {value}, so no path was timed")
        slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"timing log has no worst {kind} slack")
    return slacks["max"], slacks["min"]


def read_metrics(path):
    """One stage's metrics as a dict, from the flow's JSON file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"metrics {path} is not a table")
    return metrics


def metric(metrics, key, kind=int):
    value = metrics.get(key)
    if kind is int and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
        raise FlowError(f"metric {key} is {value!r}, not a count")
    if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))
                          or not math.isfinite(value) or value <= 0):
        raise FlowError(f"metric {key} is {value!r}, not a size")
    return value


def route_figures(route, final):
    """Figures of the detailed router's and the final report's metrics."""
    return {
        "route_violations": metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
        "antenna_pins": metric(route, "detailedroute__antenna__violating__pins"),
        "cells": metric(final, "finish__design__instance__count__stdcell"),
        "core_area_um2": metric(final, "finish__design__core__area", float),
    }


# RUNS

def tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing on PATH: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no ORFS Makefile")
    libraries = Path(os.environ.get("PDK_ROOT", "")) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    for name in LIBERTY.values():
        if not (libraries / name).is_file():
            raise FlowError(f"missing Liberty {libraries / name}")
    return Path(flow_home), libraries


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    text = Path(log).read_text(errors="replace")
    if result.returncode:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return text


def flow(work, flow_home):
    # A folder left by an earlier run would let make skip every step.
    home = work / "orfs"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)

    # One job and one thread, so that the run costs one core.
    run(["make", "-j1", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={home}", "NUM_CORES=1", "finish"], work / "flow.log")
    stage = f"{PLATFORM}/{DESIGN}/base"
    return home / "results" / stage, home / "logs" / stage


def timing(work, results, liberty, corner):
    env = dict(os.environ,
               SANDERLING_LIBERTY=str(liberty),
               SANDERLING_RESULTS=str(results),
               SANDERLING_SDC=str(FLOW / f"{DESIGN}.sdc"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
               work / f"timing_{corner}.log", env)
    return read_timing(text)


def figures(work):
    flow_home, libraries = tools()
    results, logs = flow(work, flow_home)
    found = route_figures(read_metrics(logs / "5_2_route.json"), read_metrics(logs / "6_report.json"))
    for corner, name in LIBERTY.items():
        setup, hold = timing(work, results, libraries / name, corner)
        found[f"setup_{corner}_ns"] = setup
        found[f"hold_{corner}_ns"] = hold
        found[f"slack_{corner}_ns"] = min(setup, hold)
    return found


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            found = figures(Path(os.environ["SIGNOFF_DIR"]).resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="sanderling_flow_") as scratch:
                found = figures(Path(scratch))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    show(found, ".4f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
