#!/usr/bin/env python3
"""wakectl through the ORFS flow on ihp-sg13g2, timed at its slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "wakectl"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Generous, so that only a hang trips them
FLOW_TIMEOUT = 4 * 3600
STA_TIMEOUT = 1800

# No routed path has a slack anywhere near a millisecond.
SLACK_BOUND_NS = 1e6


class ReportError(Exception):
    pass


# Slack reports

SLACK_LINE = re.compile(r"(setup|hold)_slack_ns (-?\d+(?:\.\d+)?)")


def read_slack_report(path, corner):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ReportError(f"{path}: empty")
    if lines[0] != f"corner {corner}":
        raise ReportError(f"{path}: expected the {corner} corner, found {lines[0]!r}")
    if lines[-1] != "end":
        raise ReportError(f"{path}: truncated")

    slacks = {}
    for line in lines[1:-1]:
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] in slacks:
            raise ReportError(f"{path}: cannot read {line!r}")
        value = float(match[2])
        if abs(value) > SLACK_BOUND_NS:
            raise ReportError(f"{path}: {line!r} is no real path's slack")
        slacks[match[1]] = value
    if set(slacks) != {"setup", "hold"}:
        raise ReportError(f"{path}: needs one setup and one hold slack")
    return slacks


def worst_slacks(corner_slacks):
    if not corner_slacks:
        raise ReportError("no corner was timed")
    return {
        check: min(slacks[check] for slacks in corner_slacks.values())
        for check in ("setup", "hold")
    }


# Routing reports

# We count the markers in the detailed router's DRC report (5_route_drc.rpt) and
# the nets that the last check_antennas in the routing log (5_2_route.log) finds.
# A clean DRC report is an empty file, so the marker count must also agree with
# the router's own final total in that log. Unrouted nets stop detail_route.tcl,
# which fails the flow itself.

BBOX_LINE = re.compile(
    r"bbox = \( ?-?[\d.]+, ?-?[\d.]+ ?\) - \( ?-?[\d.]+, ?-?[\d.]+ ?\) on Layer \S+")
ROUTE_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def count_drc_markers(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")

    markers = 0
    open_marker = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            if open_marker:
                raise ReportError(f"{path}:{number}: previous marker has no bbox")
            markers += 1
            open_marker = True
        elif open_marker and line.startswith("\tsrcs:"):
            continue
        elif open_marker and BBOX_LINE.fullmatch(line.strip()):
            open_marker = False
        else:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
    if open_marker:
        raise ReportError(f"{path}: truncated in its last marker")
    return markers


def read_route_log(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    totals = list(ROUTE_TOTAL.finditer(text))
    antennas = list(ANTENNA_NETS.finditer(text))
    if not totals:
        raise ReportError(f"{path}: no final violation count from the router")
    if not antennas or antennas[-1].start() < totals[-1].start():
        raise ReportError(f"{path}: no antenna check after routing")
    if "Elapsed time:" not in text[antennas[-1].end():]:
        raise ReportError(f"{path}: truncated")
    return int(totals[-1][1]), int(antennas[-1][1])


def count_violations(drc_report, route_log):
    markers = count_drc_markers(drc_report)
    route_total, antenna_nets = read_route_log(route_log)
    if markers != route_total:
        raise ReportError(
            f"{drc_report} has {markers} markers but {route_log} reports {route_total}")
    return markers + antenna_nets


# Results

def collect(run_dir, flow_dirs):
    corner_slacks = {
        corner: read_slack_report(Path(run_dir) / f"slack_{corner}.rpt", corner)
        for corner in CORNER_LIBS
    }
    worst = worst_slacks(corner_slacks)
    figures = {
        "violations": count_violations(
            flow_dirs["reports"] / "5_route_drc.rpt", flow_dirs["logs"] / "5_2_route.log"),
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }
    for corner, slacks in corner_slacks.items():
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    return figures


def stage_dirs(work_home):
    return {
        kind: Path(work_home) / kind / PLATFORM / DESIGN / "base"
        for kind in ("logs", "reports", "results")
    }


def run_flow(work_home, log_path):
    # make lvs is left out because the platform leaves KLAYOUT_LVS_FILE unset, so it compares nothing.
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work_home}",
        "NUM_CORES=2",
    ]
    # Yosys's abc can hang under a long TMPDIR when TERM is unset, as it is in CI.
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work_home, env=env, stdout=log, stderr=subprocess.STDOUT,
                                timeout=FLOW_TIMEOUT)
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        sys.exit("flow failed, see " + str(log_path) + "\n" + "\n".join(tail))


def time_corner(corner, run_dir, results):
    report = Path(run_dir) / f"slack_{corner}.rpt"
    env = dict(
        os.environ,
        CORNER_NAME=corner,
        CORNER_LIB=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
                       / CORNER_LIBS[corner]),
        CORNER_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
        FINAL_ODB=str(results / "6_final.odb"),
        FINAL_SPEF=str(results / "6_final.spef"),
        SLACK_REPORT=str(report),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2",
               str(FLOW_DIR / "corner_slack.tcl")]
    with open(Path(run_dir) / f"sta_{corner}.log", "w") as log:
        result = subprocess.run(command, env=env, cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, timeout=STA_TIMEOUT)
    if result.returncode != 0:
        sys.exit(f"timing at the {corner} corner failed, see {log.name}")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("SIGNOFF_DIR is not set")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    run_dir = Path(run_dir).resolve()

    # Fresh flow folders, so that no stale report is read
    work_home = run_dir / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    for corner in CORNER_LIBS:
        (run_dir / f"slack_{corner}.rpt").unlink(missing_ok=True)

    start = time.monotonic()
    run_flow(work_home, run_dir / "flow.log")
    print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    flow_dirs = stage_dirs(work_home)
    for corner in CORNER_LIBS:
        time_corner(corner, run_dir, flow_dirs["results"])

    try:
        figures = collect(run_dir, flow_dirs)
    except ReportError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
