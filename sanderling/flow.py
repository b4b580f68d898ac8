import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import model
from .post import show

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sanderling_logic"
PLATFORM = "ihp-sg13g2"
TOOLS = ["make", "yosys", "openroad", "klayout"]

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

# TRACKING ACTIVITY
# The oscillator at 1 MHz and the ring at 800 MHz: the count's lowest bit
# toggles once a divided cycle while the gate is open, for two of every
# three periods.
OSCILLATOR_HZ = 1e6
COUNT_TOGGLES = (model.track_count(model.TARGET_HZ, OSCILLATOR_HZ)
                 / (model.TRACK_WINDOW_PERIODS + 1))     # a period, lowest bit

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
FOUND = re.compile(r"^Found (\d+) (?:partially )?unannotated drivers?\.$")
FLOATING = re.compile(r"^floating driver (\S+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")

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
        raise FlowError(f"log has no single {name} section")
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


def read_power(text):
    """Total power in mW from the power log's report, checked against its own columns."""
    totals = [TOTAL.match(line) for line in section(text, "power") if line.startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowError(f"power report has {len(totals)} total lines, or one that does not read")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if not 0 < total < 1 or min(internal, switching, leakage) < 0:
        raise FlowError(f"total power {total} W is not a logic block's")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise FlowError(f"power columns {internal}, {switching} and {leakage} W do not add to {total} W")
    return 1e3 * total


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
    for name in [*LIBERTY.values(), TYPICAL]:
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


def power(work, results, liberty):
    """The tracker's power in mW while tracking, from the routed design at the typical Liberty."""
    env = dict(os.environ,
               SANDERLING_LIBERTY=str(liberty),
               SANDERLING_RESULTS=str(results),
               SANDERLING_RCCLK_PERIOD=f"{1e9 / OSCILLATOR_HZ:g}",
               SANDERLING_COUNT_TOGGLES=f"{COUNT_TOGGLES:.6g}")
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "power.tcl")],
               work / "power.log", env)
    return read_power(text)


def track_logic_power(work):
    """Runs the flow in work and gives the tracker's power in mW, for a bench of its own."""
    work = Path(work).resolve()
    flow_home, libraries = tools()
    results, _ = flow(work, flow_home)
    return power(work, results, libraries / TYPICAL)


def figures(work):
    flow_home, libraries = tools()
    results, logs = flow(work, flow_home)
    found = route_figures(read_metrics(logs / "5_2_route.json"), read_metrics(logs / "6_report.json"))
    for corner, name in LIBERTY.items():
        setup, hold = timing(work, results, libraries / name, corner)
        found[f"setup_{corner}_ns"] = setup
        found[f"hold_{corner}_ns"] = hold
        found[f"slack_{corner}_ns"] = min(setup, hold)
    found["track_logic_mw"] = power(work, results, libraries / TYPICAL)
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

    power_mw = found.pop("track_logic_mw")
    show(found, ".4f")
    show({"track_logic_mw": power_mw}, ".6f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
