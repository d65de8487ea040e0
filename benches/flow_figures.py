import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
OUTPUT_DRIVER = "sky130_fd_sc_hd__buf_2"
DRIVEN = ("hl", "en")  # ports into the core, each driven by a buf_2 in the mode bench
RESULTS = "results/sky130hd/lna_ctrl/base"
ROUTE_LOG = "logs/sky130hd/lna_ctrl/base/5_2_route.log"
ROUTE_DRC = "reports/sky130hd/lna_ctrl/base/5_route_drc.rpt"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
COMPLETE = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite")
    return value


# TIMING REPORT

def sections(text):
    """The report's parts under each '== NAME' line, by name."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def worst_slack(lines, what):
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{what}: unreadable slack line '{line.strip()}'")
        slacks.append(number(match.group(1), what))
    if not slacks:
        raise ReportError(f"{what}: no path")
    return min(slacks)


def design_figures(lines):
    figures = {}
    for line in lines:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ReportError(f"design: unreadable line '{line.strip()}'")
        name, value = words
        if name in figures:
            raise ReportError(f"design: {name} given twice")
        figures[name] = value
    drivers = [f"{port}_driver" for port in DRIVEN]
    for name in ("cells", "area_um2", *drivers):
        if name not in figures:
            raise ReportError(f"design: no {name}")
    cells = number(figures["cells"], "cells")
    if cells != int(cells) or cells <= 0:
        raise ReportError(f"cells: {figures['cells']} is not a count")
    area = number(figures["area_um2"], "area_um2")
    if area <= 0:
        raise ReportError(f"area_um2: {area} is not an area")
    return {"cells": int(cells), "area_um2": area, **{name: figures[name] for name in drivers}}


def read_timing(text):
    """Worst setup and hold slack (ns), cells, area and the cells on hl and en from one corner's report."""
    parts = sections(text)
    for name in ("setup", "hold", "design"):
        if name not in parts:
            raise ReportError(f"no {name} section")
    figures = design_figures(parts["design"])
    figures["setup_slack"] = worst_slack(parts["setup"], "setup")
    figures["hold_slack"] = worst_slack(parts["hold"], "hold")
    return figures


# ROUTING REPORT

def read_route(log, drc):
    """Violations left by detailed routing: its last count in the log, which the DRC report
    must list one by one."""
    counts = []
    complete = False
    for line in log.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            counts.append(match.group(1))
            complete = False
        elif line.strip() == COMPLETE:
            complete = True
    if not counts:
        raise ReportError("route log: no count of violations")
    if not complete:
        raise ReportError("route log: detailed routing did not complete after its last count")
    count = number(counts[-1], "route violations")
    if count != int(count) or count < 0:
        raise ReportError(f"route violations: {counts[-1]} is not a count")
    listed = sum(1 for line in drc.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ReportError(f"route: the log counts {int(count)} violations, the DRC report lists {listed}")
    return int(count)


def check_design(timing):
    """Both corners read one netlist, whose hl and en ports are driven by the cell of the mode bench."""
    slow, fast = timing["slow"], timing["fast"]
    drivers = [f"{port}_driver" for port in DRIVEN]
    for name in ("cells", "area_um2", *drivers):
        if slow[name] != fast[name]:
            raise ReportError(f"{name} differs between corners ({slow[name]}, {fast[name]})")
    for port in DRIVEN:
        cell = slow[f"{port}_driver"]
        if cell != OUTPUT_DRIVER:
            raise ReportError(f"{port} is driven by {cell}, and the mode bench has {OUTPUT_DRIVER} there")


# RUN

def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def run_flow(folder):
    work = os.path.join(folder, "flow")
    log = os.path.join(folder, "flow.log")
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"flow: exit {status} after {time.monotonic() - start:.0f} s, log in {log}")
    if status:
        raise ReportError(f"the flow failed (exit {status}), see {log}")
    return work


def run_timing(work, corner, folder):
    results = os.path.join(work, RESULTS)
    env = dict(os.environ,
               LNA_CTRL_LIBERTY=os.path.join(LIBERTY, CORNERS[corner]),
               LNA_CTRL_NETLIST=os.path.join(results, "6_final.v"),
               LNA_CTRL_SPEF=os.path.join(results, "6_final.spef"),
               LNA_CTRL_SDC=os.path.join(ROOT, "flow", "lna_ctrl.sdc"))
    for name in ("LNA_CTRL_NETLIST", "LNA_CTRL_SPEF", "LNA_CTRL_LIBERTY"):
        read_file(env[name])
    report = os.path.join(folder, f"timing_{corner}.txt")
    with open(report, "w") as handle:
        status = subprocess.run(["sta", "-no_init", "-exit", os.path.join(ROOT, "flow", "timing.tcl")],
                                stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=folder).returncode
    if status:
        raise ReportError(f"sta failed at {corner} (exit {status}), see {report}")
    return read_timing(read_file(report))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_figures.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        work = run_flow(os.path.abspath(folder))
        timing = {corner: run_timing(work, corner, folder) for corner in CORNERS}
        violations = read_route(read_file(os.path.join(work, ROUTE_LOG)),
                                read_file(os.path.join(work, ROUTE_DRC)))
        check_design(timing)
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    slow = timing["slow"]
    for port in DRIVEN:
        print(f"{port} is driven by {slow[port + '_driver']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack']:.4f}")
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {slow['cells']}")
    print(f"area_um2 = {slow['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
