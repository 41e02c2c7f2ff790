#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Design configuration, its SDC and the default output folder
DESIGNS = {
    "readout": ("config.mk", "constraint.sdc", "flow"),
    "trim": ("trim.mk", "trim.sdc", "flow-trim"),
}


class FlowError(Exception):
    pass


# REPORT PARSERS

def read_variables(text, names):
    """Values from the output of the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            if name in found:
                raise FlowError(f"{name} printed twice")
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the flow has no value for {name}")
    return found


def route_violations(metrics_text, drc_report_text):
    """Violations left by the detailed router, from its metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics have no final drc_errors count")

    listed = 0
    for line in drc_report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            listed += 1
        elif not line[0].isspace():
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    if listed != count:
        raise FlowError(f"DRC report lists {listed} violations, metrics say {count}")
    return count


def slacks(log_text):
    """Worst setup and hold slack in ns, from the output of slack.tcl."""
    found = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"(setup|hold)_ns = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} slack printed twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{name} slack is not a number: {value!r}")
        found[name] = float(value)
    for name in ("setup", "hold"):
        if name not in found:
            raise FlowError(f"no {name} slack in the timing log")
    return found


# STEPS

def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log}\n{tail}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main(design):
    config, sdc, folder = DESIGNS[design]
    config = ROOT / "flow" / config
    sdc = ROOT / "flow" / sdc
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / folder).resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "--no-print-directory", "-C", flow_home,
            f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "NUM_CORES=2"]
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    run(make + ["-s"] + [f"print-{name}" for name in names], out / "variables.log")
    variables = read_variables(read_text(out / "variables.log"), names)

    run(make + ["finish"], out / "flow.log")
    results = Path(variables["RESULTS_DIR"])
    violations = route_violations(
        read_text(Path(variables["LOG_DIR"]) / "5_2_route.json"),
        read_text(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))

    figures = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one Liberty file at the {corner} corner, got {liberty}")
        env = dict(os.environ, TIMING_LIB=liberty[0], TIMING_SDC=str(sdc),
                   TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"))
        log = out / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)], log, env)
        figures[corner] = slacks(read_text(log))

    print(f"route_violations = {violations}")
    for name in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{name}_{corner}_ns = {figures[corner][name]:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Stock flow of one of the project's logic blocks, with its routing and slack figures")
    parser.add_argument("design", nargs="?", default="readout", choices=sorted(DESIGNS))
    arguments = parser.parse_args()
    try:
        main(arguments.design)
    except FlowError as error:
        sys.exit(f"flow: {error}")
