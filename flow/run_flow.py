#!/usr/bin/env python3
# OpenROAD flow of serom_bist

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "serom_bist"
VARIANT = "base"
CORES = 2

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA returns about 1e30 when no path is timed
LARGEST_SLACK_NS = 1000.0

# The per-corner report keeps four decimals
METRIC_TOLERANCE_NS = 0.0005


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", flush=True)


def read_corner_slack(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}:{number}: slack {fields[2]} means no timed path")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric_number(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"{path}: no metric {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {key} is '{value}', not a number")
    return value


def read_route_violations(path):
    value = metric_number(read_metrics(path), "detailedroute__route__drc_errors", path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {value} is not a count of violations")
    return int(value)


def read_figures(corner_report, final_metrics, route_metrics):
    slack = read_corner_slack(corner_report)
    figures = {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
    }

    # Compare with the flow's own worst slack over all corners
    metrics = read_metrics(final_metrics)
    for check in CHECKS:
        stock = metric_number(metrics, f"finish__timing__{check}__ws", final_metrics)
        ours = figures[f"{check}_slack_ns"]
        if abs(stock - ours) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{corner_report}: worst {check} slack {ours} ns differs from "
                            f"the flow's {stock} in {final_metrics}")

    figures["route_violations"] = read_route_violations(route_metrics)
    return figures


def output_folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "reports" / tail, work / "logs" / tail


def run_stage(stage, flow_home, work, environment):
    log = work / f"make_{stage}.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", stage]
    start = time.monotonic()
    with open(log, "w") as output:
        output.write(" ".join(command) + "\n")
        output.flush()
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-25:]) + "\n")
        raise FlowError(f"{stage} failed with exit status {result.returncode}, see {log}")
    progress(f"{stage} done in {seconds:.0f} s")


def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow of serom_bist.")
    parser.add_argument("--work", type=Path, default=WORK,
                        help="work folder, emptied first (default build/flow)")
    work = parser.parse_args().work.resolve()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must name the OpenROAD flow folder that holds its Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    # Run the stages one after another, whatever make the script was called from
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # Start from an empty work folder, so that no old result is read. Remove only
    # a folder that is empty or holds an earlier run, to avoid deleting sources.
    if work.exists():
        if any(work.iterdir()) and not (work / "make_synth.log").is_file():
            raise FlowError(f"{work} holds files of no earlier flow run, so it is left alone")
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Give KLayout and the flow's image writer their own folders under the work folder
    for name, folder in (("HOME", "home"), ("XDG_RUNTIME_DIR", "runtime")):
        (work / folder).mkdir(mode=0o700)
        environment[name] = str(work / folder)
    progress(f"{DESIGN} on {PLATFORM}, {CORES} cores, output in {work}")

    start = time.monotonic()
    for stage in STAGES:
        progress(f"{stage} ...")
        run_stage(stage, flow_home, work, environment)

    # Read the figures
    reports, logs = output_folders(work)
    figures = read_figures(reports / "6_corner_slack.rpt", logs / "6_report.json",
                           logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")
    cells = metric_number(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
    progress(f"{int(cells)} standard cells without fill, whole flow in {time.monotonic() - start:.0f} s")

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
