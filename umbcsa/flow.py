# ------------------------------------------------------------------
# flow.py  sequencer through the OpenROAD flow
# ------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from . import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
STAGES = ("logs", "objects", "reports", "results")
REQUIRED = ("slow", "fast")
CORES = 2
TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


# ------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------

def make_variables(text, names):
    """The values that the flow's print-NAME targets give, one 'NAME: value' line each."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"([A-Z][A-Z0-9_]*): ?(.*)$", line)
        if match:
            found[match[1]] = match[2].strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise measure.MeasureError(f"the flow gives no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def metrics(text, names):
    """The named entries of a flow metrics file; a missing or repeated one fails."""
    counts = {}

    def pairs(items):
        for key, _ in items:
            counts[key] = counts.get(key, 0) + 1
        return dict(items)

    try:
        values = json.loads(text, object_pairs_hook=pairs)
    except ValueError as error:
        raise measure.MeasureError(f"the metrics file is not JSON: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"the metrics have no {', '.join(missing)}")
    repeated = [name for name in names if counts[name] > 1]
    if repeated:
        raise measure.MeasureError(f"the metrics give {', '.join(repeated)} more than once")
    return {name: values[name] for name in names}


def number(name, value):
    if isinstance(value, str) and not re.fullmatch(measure.NUMBER, value):
        raise measure.MeasureError(f"{name} is printed as {value!r}, not a number")
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise measure.MeasureError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise measure.MeasureError(f"{name} is {value!r}, not a count")
    return value


def route_violations(text):
    """Violations left by the detailed router, from its metrics."""
    name = "detailedroute__route__drc_errors"
    return count(name, metrics(text, [name])[name])


def design_figures(text):
    """Cell count and areas of the finished block, from the final metrics."""
    names = {"cells": "finish__design__instance__count__stdcell",
             "cell_area_um2": "finish__design__instance__area__stdcell",
             "core_area_um2": "finish__design__core__area"}
    values = metrics(text, list(names.values()))
    figures = {"cells": count(names["cells"], values[names["cells"]])}
    for figure in ("cell_area_um2", "core_area_um2"):
        area = number(names[figure], values[names[figure]])
        if area <= 0:
            raise measure.MeasureError(f"{names[figure]} is {area}, not an area")
        figures[figure] = area
    return figures


def time_scale(text):
    """Nanoseconds in one unit of time of an STA report, from its report_units lines."""
    units = re.findall(r"(?m)^\s*time\s+(\S+)\s*$", text)
    if len(units) != 1:
        raise measure.MeasureError(f"the report gives {len(units)} time units, not one")
    match = re.fullmatch(rf"({measure.NUMBER})?([munpf]?s)", units[0])
    if not match or match[2] not in TIME_UNITS:
        raise measure.MeasureError(f"the time unit {units[0]!r} is not understood")
    return float(match[1] or 1) * TIME_UNITS[match[2]]


def slacks(text):
    """Worst setup and hold slack in ns of one STA session, from report_worst_slack."""
    if re.search(r"(?m)^(Warning|Error)\b", text):
        raise measure.MeasureError(f"the timing session reports: {re.search(r'(?m)^(Warning|Error).*$', text)[0]}")
    scale = time_scale(text)
    found = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        values = re.findall(rf"(?m)^worst slack {side}\s+(\S+)\s*$", text)
        if len(values) != 1:
            raise measure.MeasureError(f"the timing session gives {len(values)} worst {side} slacks, not one")
        found[check] = number(f"the worst {side} slack", values[0]) * scale
    return found


def power_total(text):
    """Total of the one report_power table in the text, in uW."""
    if "(Watts)" not in text:
        raise measure.MeasureError("the power table gives no unit of watts")
    totals = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text)
    if len(totals) != 1:
        raise measure.MeasureError(f"the text holds {len(totals)} power totals, not one")
    watts = number("the total power", totals[0][3])
    if watts < 0:
        raise measure.MeasureError(f"the total power is negative ({watts} W)")
    return watts * 1e6


def corner_power(text, corners):
    """Total power of each corner in the flow's final report, in uW."""
    start = text.find("report_power")
    if start < 0:
        raise measure.MeasureError("the final report has no report_power section")
    section = re.split(r"(?m)^={10,}$", text[start:])[0]
    blocks = dict(re.findall(r"(?ms)^Corner: (\S+)\s*$(.*?)(?=^Corner: |\Z)", section))
    missing = [corner for corner in corners if corner not in blocks]
    if missing:
        raise measure.MeasureError(f"the final report gives no power at {', '.join(missing)}")
    return {corner: power_total(blocks[corner]) for corner in corners}


def worst(values):
    """The least of the corners' values; none at all fails."""
    if not values:
        raise measure.MeasureError("no corner was timed")
    return min(values.values())


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise measure.MeasureError(f"{name} is not installed")
    return path


def run(command, log, cwd=None, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        tail = "\n".join(pathlib.Path(log).read_text().splitlines()[-15:])
        raise measure.MeasureError(f"{' '.join(map(str, command[:3]))} ... exited with {done.returncode}; see {log}\n{tail}")
    return pathlib.Path(log).read_text()


def present(path):
    if not path.is_file():
        raise measure.MeasureError(f"the flow left no {path}")
    return path


def read(path):
    return present(path).read_text()


def timing(folder, corner, liberty, results, env):
    """Slack and idle power at one corner, in an STA session that loads only that corner's Liberty."""
    settings = {"TIMING_LIBERTY": liberty,
                "TIMING_NETLIST": str(present(results / "6_final.v")),
                "TIMING_SPEF": str(present(results / "6_final.spef")),
                "TIMING_SDC": str(SDC)}
    log = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(TIMING)], folder / f"timing_{corner}.log",
              cwd=folder, env={**env, **settings})
    return {**slacks(log), "idle": power_total(log)}


def flow(folder, flow_home):
    # The flow gets a make of its own, so that a calling make's jobs and flags don't reach it.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = [tool("make"), "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={CORES}"]

    for stage in STAGES:
        shutil.rmtree(folder / stage, ignore_errors=True)

    # Settings
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    variables = make_variables(run([*make, "-s", *(f"print-{name}" for name in names)], folder / "variables.log", env=env), names)
    corners = variables["CORNERS"].split()
    missing = [corner for corner in REQUIRED if corner not in corners]
    if missing:
        raise measure.MeasureError(f"the flow's CORNERS ({variables['CORNERS']}) leave out {', '.join(missing)}")
    keys = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    libraries = make_variables(run([*make, "-s", *(f"print-{key}" for key in keys)], folder / "libraries.log", env=env), keys)
    results, reports, logs = (pathlib.Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # Flow
    run([*make, "finish"], folder / "flow.log", env=env)

    # Figures
    found = {corner: timing(folder, corner, libraries[key], results, env) for corner, key in zip(corners, keys)}
    figures = {"route_violations": route_violations(read(logs / "5_2_route.json")),
               "setup_slack_ns": worst({corner: found[corner]["setup"] for corner in corners}),
               "hold_slack_ns": worst({corner: found[corner]["hold"] for corner in corners})}
    for corner in corners:
        figures[f"setup_slack_{corner}_ns"] = found[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = found[corner]["hold"]
    figures.update(design_figures(read(logs / "6_report.json")))
    for corner, power in corner_power(read(reports / "6_finish.rpt"), corners).items():
        figures[f"power_{corner}_uw"] = power
    for corner in corners:
        figures[f"idle_power_{corner}_uw"] = found[corner]["idle"]
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
            raise measure.MeasureError(f"FLOW_HOME ({flow_home}) does not hold the OpenROAD flow")
        if not os.environ.get("PDK_ROOT"):
            raise measure.MeasureError("PDK_ROOT is not set")
        folder.mkdir(parents=True, exist_ok=True)
        figures = flow(folder, flow_home)
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
