#!/usr/bin/env python3
"""Runs the decoder through the stock ORFS flow on ihp-sg13g2 and prints its slack and routing figures."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "flow" / "decoder" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "decoder"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)
THREADS = 2
TIMEOUT_S = 20 * 60
SLACK_LIMIT_NS = 1e6  # OpenSTA reports 1e30 where no path is constrained
AGREEMENT_NS = 1e-3
SIZE_FILE = "decoder_size.txt"


class FlowError(Exception):
    pass


# METRICS

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path.name} ({path})")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not valid JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path.name} holds no metrics table")
    return metrics


def number(metrics, key):
    if key not in metrics:
        raise FlowError(f"the metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"the metric {key} is not a number: {value!r}")
    return value


def worst_slack(metrics, kind, corners=CORNERS):
    """Worst slack in ns over the corners, kind "setup" or "hold", from the final report's metrics."""
    slacks = {}
    for corner in corners:
        key = f"finish__timing__{kind}__ws__corner:{corner}"
        slacks[corner] = number(metrics, key)
        if abs(slacks[corner]) > SLACK_LIMIT_NS:
            raise FlowError(f"no constrained {kind} path at the {corner} corner ({key} = {slacks[corner]})")
    worst = min(slacks.values())

    # the flow's own figure covers both corners and must agree
    overall = number(metrics, f"finish__timing__{kind}__ws")
    if abs(overall - worst) > AGREEMENT_NS:
        raise FlowError(f"the {kind} slack over both corners is {overall} ns, the corners give {slacks}")
    return worst


def route_violations(metrics):
    key = "detailedroute__route__drc_errors"
    count = number(metrics, key)
    if count != int(count) or count < 0:
        raise FlowError(f"the metric {key} is not a count: {count!r}")
    return int(count)


def design_size(metrics):
    """(die area in um2, standard-cell area in um2, standard-cell count), fill excluded."""
    count = number(metrics, "finish__design__instance__count__stdcell")
    if count != int(count) or count <= 0:
        raise FlowError(f"the standard-cell count is not a count: {count!r}")
    return (number(metrics, "finish__design__die__area"),
            number(metrics, "finish__design__instance__area__stdcell"),
            int(count))


def check_derate(sdc_text):
    """The SDC that the final report read must still carry the derate that the figures assume."""
    found = {kind: float(value) for kind, value in DERATE.findall(sdc_text)}
    for kind, factor in DERATES.items():
        if kind not in found or not math.isclose(found[kind], factor):
            raise FlowError(f"the final SDC has no 'set_timing_derate -{kind} {factor}'")


# FLOW

def run_flow(flow_home, work, log_path):
    log_dir = work / "logs" / PLATFORM / DESIGN / VARIANT
    target = log_dir / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", str(target)]

    # The flow runs in its own process group so that a time-out also ends OpenROAD and Yosys.
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"the flow took more than {TIMEOUT_S // 60} minutes (log: {log_path})")
    if code != 0:
        tail = "\n".join(Path(log_path).read_text(errors="replace").strip().splitlines()[-15:])
        raise FlowError(f"the flow exited with {code} (log: {log_path}):\n{tail}")
    return log_dir


def run(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")
    if not CONFIG.is_file():
        raise FlowError(f"no flow configuration at {CONFIG}")

    folder = Path(folder).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    log_dir = run_flow(Path(flow_home), work, folder / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    final_sdc = results / "6_1_fill.sdc"
    if not final_sdc.is_file():
        raise FlowError(f"the flow wrote no {final_sdc.name} in {results}")
    check_derate(final_sdc.read_text())

    final = read_metrics(log_dir / "6_report.json")
    route = read_metrics(log_dir / "5_2_route.json")
    figures = {
        "setup_slack_ns": worst_slack(final, "setup"),
        "hold_slack_ns": worst_slack(final, "hold"),
        "route_violations": route_violations(route),
    }

    die_area, cell_area, cell_count = design_size(final)
    (folder / SIZE_FILE).write_text(f"die_area_um2 = {die_area:.1f}\n"
                                    f"cell_area_um2 = {cell_area:.1f}\n"
                                    f"cell_count = {cell_count}\n")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    try:
        figures = run(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
