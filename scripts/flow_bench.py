#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
SDC_FILE = ROOT / "flow" / "constraint.sdc"
DEFAULT_RUN = ROOT / "build" / "flow_try" / "run"
STAGE_FOLDER = Path("ihp-sg13g2") / "makring_seq" / "base"

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowError(f"{name}: not a number ({value!r})")
    try:
        result = float(value)
    except ValueError:
        raise FlowError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(result):
        raise FlowError(f"{name}: not finite ({value!r})")
    return result


def parse_metrics(text, keys):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("metrics are not a JSON object")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError("metrics lack " + ", ".join(missing))
    return {key: number(metrics[key], key) for key in keys}


def parse_corner_report(text):
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        slacks[kind] = number(found[0], f"worst slack {kind}")
    return slacks["max"], slacks["min"]


def flow_environment():
    """The environment of the flow's make. A make that started sign-off hands its job server and
    flags down, under which the flow's own make ran its steps out of order, so they are dropped."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run_flow(work, log):
    environment = flow_environment()
    command = [
        "make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_CONFIG}",
        f"FLOW_HOME={environment['FLOW_HOME']}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
    ]
    # The flow's own output goes to a log, because stdout carries the figures.
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit code {result.returncode}, see {log}")


def corner_timing(work, corner):
    library_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    environment = dict(os.environ)
    environment["CORNER_LIB"] = str(library_folder / CORNER_LIBS[corner])
    environment["RESULTS_DIR"] = str(work / "results" / STAGE_FOLDER)
    environment["SDC_FILE"] = str(SDC_FILE)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(CORNER_SCRIPT)], cwd=work,
                            env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed with exit code {result.returncode}")
    return parse_corner_report(result.stdout)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_RUN).resolve()
    work = run_folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run_flow(work, work / "flow.log")
    run_time = time.monotonic() - start

    figures = {}

    # SLACK, ONE CORNER AT A TIME
    # An openroad session on 6_final.odb and 6_final.spef with one corner's Liberty
    # and the committed SDC (derates included), from 'worst slack max|min' lines.
    for corner in CORNER_LIBS:
        setup, hold = corner_timing(work, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNER_LIBS)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNER_LIBS)

    # ROUTE
    # The detailed router's own count after its last iteration, from the route stage's metrics.
    logs = work / "logs" / STAGE_FOLDER
    route = parse_metrics((logs / "5_2_route.json").read_text(), ["detailedroute__route__drc_errors"])
    figures["route_violations"] = route["detailedroute__route__drc_errors"]

    # FINISH
    # The finish stage's metrics, both corners in the flow's own session: its
    # slacks, the cells without fill, and the die.
    finish_keys = [
        "finish__timing__setup__ws",
        "finish__timing__hold__ws",
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
        "finish__design__die__area",
    ]
    finish = parse_metrics((logs / "6_report.json").read_text(), finish_keys)
    figures["setup_slack_flow_ns"] = finish["finish__timing__setup__ws"]
    figures["hold_slack_flow_ns"] = finish["finish__timing__hold__ws"]
    figures["cells"] = finish["finish__design__instance__count__stdcell"]
    figures["cell_area_um2"] = finish["finish__design__instance__area__stdcell"]
    figures["die_area_um2"] = finish["finish__design__die__area"]
    figures["run_time_s"] = run_time

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
