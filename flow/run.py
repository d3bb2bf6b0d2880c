#!/usr/bin/env python3
# ==============================================================================
# run.py  sequencer through OpenROAD-flow-scripts on sky130hd
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
FLOW       = REPOSITORY / "flow"
CONFIG     = FLOW / "config.mk"
SDC        = FLOW / "constraint.sdc"
STA_SCRIPT = FLOW / "sta.tcl"
DESIGN     = "nonivo_ctrl"
PLATFORM   = "sky130hd"
NUM_CORES  = 2

_DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
_DRC_ENTRY      = re.compile(r"^violation type: ", re.MULTILINE)
_WORST_SLACK    = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
_POWER_TOTAL    = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.MULTILINE)
_DESIGN_AREA    = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", re.MULTILINE)
_CELL_USAGE     = re.compile(r"^\s+(Fill cell|Tap cell|Total)\s+(\d+)\s+\S+\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    """A flow step that failed, or a report that could not be read."""


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """DRC count after detailed routing, from the route log and its DRC report."""
    counts = _DRT_VIOLATIONS.findall(route_log)
    if not counts:
        raise FlowError("the route log holds no final violation count (DRT-0199)")
    count = int(counts[-1])
    listed = len(_DRC_ENTRY.findall(drc_report))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and the DRC report lists {listed}")
    return count


def worst_slack(sta_output, check):
    """Worst slack in ns from OpenSTA's report_worst_slack, check 'max' or 'min'."""
    found = [value for kind, value in _WORST_SLACK.findall(sta_output) if kind == check]
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {check}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {check} is not a number: {found[0]!r}") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {check} is {found[0]}, so no path was timed")
    return slack


def worst_corner(slacks):
    """The corner of least slack and that slack, from a mapping corner -> ns."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def total_power_mw(power_report):
    """Total power in mW from the Total row of OpenSTA's report_power."""
    rows = _POWER_TOTAL.findall(power_report)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0].split())
    except ValueError:
        raise FlowError(f"the power report's Total row is not numeric: {rows[0].strip()!r}") from None
    if not math.isfinite(total) or total <= 0:
        raise FlowError(f"total power of {total} W is not a power")
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.01):
        raise FlowError("the power report's Total row does not add up")
    return total * 1e3


def design_summary(final_log):
    """Standard-cell area (um^2), utilisation (%) and cells without fill or taps."""
    areas = _DESIGN_AREA.findall(final_log)
    usage = dict(_CELL_USAGE.findall(final_log))
    if not areas or "Total" not in usage:
        raise FlowError("the final report holds no design area or cell usage")
    cells = int(usage["Total"]) - int(usage.get("Fill cell", 0)) - int(usage.get("Tap cell", 0))
    area, utilisation = areas[-1]
    return float(area), float(utilisation), cells


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def orfs(work, targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"ORFS {' '.join(targets)} failed (log {log}):\n{tail}")
    return log.read_text(errors="replace")


def liberty_files(work):
    """The Liberty files the flow used for each corner, as ORFS resolves them."""
    text = orfs(work, ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-LIB_FILES"],
                work / "liberty.log")
    found = dict(re.findall(r"^(SLOW_LIB_FILES|FAST_LIB_FILES|LIB_FILES): *(\S+) *$", text, re.MULTILINE))
    if len(found) != 3:
        raise FlowError(f"ORFS did not name one Liberty file for each corner: {found}")
    return {"slow": found["SLOW_LIB_FILES"], "fast": found["FAST_LIB_FILES"], "typical": found["LIB_FILES"]}


def sta(folder, results, liberty, check):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC),
                       FLOW_REPORTS=str(folder), FLOW_CHECK=check)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA_SCRIPT)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout + result.stderr:
        raise FlowError(f"OpenSTA failed in {folder}: {(result.stdout + result.stderr)[-600:]}")
    return result.stdout


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(work):
    orfs_home = work / "orfs"
    if orfs_home.exists():
        shutil.rmtree(orfs_home)
    orfs_home.mkdir(parents=True)
    results = orfs_home / "results" / PLATFORM / DESIGN / "base"
    reports = orfs_home / "reports" / PLATFORM / DESIGN / "base"
    logs    = orfs_home / "logs" / PLATFORM / DESIGN / "base"

    start = time.time()
    orfs(orfs_home, ["finish"], work / "orfs.log")
    minutes = (time.time() - start) / 60
    libraries = liberty_files(orfs_home)

    violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))

    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        output = sta(work / f"sta_{corner}", results, libraries[corner], "slack")
        setup[corner] = worst_slack(output, "max")
        hold[corner]  = worst_slack(output, "min")
    power = total_power_mw(sta(work / "sta_typical", results, libraries["typical"], "power"))
    area, utilisation, cells = design_summary(read_text(logs / "6_report.log"))

    setup_corner, setup_slack = worst_corner(setup)
    hold_corner, hold_slack   = worst_corner(hold)
    print(f"flow: {minutes:.1f} min, {cells} cells, {area:.0f} um^2 of cells at {utilisation:.0f}% utilisation")
    print(f"setup slack: slow {setup['slow']:.3f} ns, fast {setup['fast']:.3f} ns, worst {setup_corner}")
    print(f"hold slack: slow {hold['slow']:.3f} ns, fast {hold['fast']:.3f} ns, worst {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    print(f"power_mw = {power:.3f}")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or REPOSITORY / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        print("FLOW_HOME is not set; it must point at the flow folder of OpenROAD-flow-scripts", file=sys.stderr)
        return 1
    started = time.time()
    try:
        run(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"bench_seconds = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
