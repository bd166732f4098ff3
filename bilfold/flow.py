"""The logic through the kit's stock OpenROAD flow, timed after routing at its slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
THREADS = 2
VARIABLES = ("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTED = "[INFO DRT-0198] Complete detail routing."
TIMING_LINE = re.compile(r"^timing (\w+) = (.*?)\s*$", re.MULTILINE)
TIMING_NAMES = ("corner", "check_setup", "setup_slack_ns", "hold_slack_ns", "cells", "die_um")
# worst_slack gives 1e30 when no path is timed
NO_PATH = 1e3


class FlowError(Exception):
    pass


def make_variables(text, names=VARIABLES):
    """Values from the flow's print-NAME targets, one 'NAME: value' line each."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not give {', '.join(missing)}")
    return values


def route_violations(log):
    """The detailed router's last violation count, from a log that reaches the end of routing."""
    counts = list(VIOLATIONS.finditer(log))
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if ROUTED not in log[counts[-1].end():]:
        raise FlowError("the detailed router's log stops before the end of routing")
    return int(counts[-1].group(1))


def corner_timing(text):
    """Figures of one corner's session of flow/timing.tcl."""
    figures = {}
    for match in TIMING_LINE.finditer(text):
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"the timing log gives {name} twice")
        figures[name] = value
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise FlowError(f"the timing log gives no {', '.join(missing)}")
    if figures["check_setup"] != "1":
        raise FlowError(f"check_setup finds unconstrained or unclocked points at the {figures['corner']} corner")
    try:
        setup = float(figures["setup_slack_ns"])
        hold = float(figures["hold_slack_ns"])
        cells = int(figures["cells"])
        width, height = (float(value) for value in figures["die_um"].split())
    except ValueError as error:
        raise FlowError(f"the timing log cannot be read: {error}") from None
    for name, slack in (("setup", setup), ("hold", hold)):
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise FlowError(f"no {name} path is timed at the {figures['corner']} corner")
    return {"corner": figures["corner"], "setup_slack_ns": setup, "hold_slack_ns": hold,
            "cells": cells, "die_um": (width, height)}


def worst(corners):
    """Worst setup and hold slack over exactly the flow's corners."""
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise FlowError(f"timed corners {names}, expected {sorted(CORNERS)}")
    setup = min(corner["setup_slack_ns"] for corner in corners)
    hold = min(corner["hold_slack_ns"] for corner in corners)
    return setup, hold


def require(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read_report(path):
    return require(path).read_text(errors="replace")


def run_logged(command, log_path, **options):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, **options)
    if status.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit {status.returncode}, see {log_path}")


def run(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    out = out.resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    printed = subprocess.run(make + [f"print-{name}" for name in VARIABLES], cwd=work,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError(f"make cannot read the flow's configuration: {printed.stderr.strip()}")
    variables = make_variables(printed.stdout)

    # whole flow
    start = time.monotonic()
    run_logged(make + ["finish"], out / "flow.log", cwd=work)
    minutes = (time.monotonic() - start) / 60
    violations = route_violations(read_report(Path(variables["LOG_DIR"]) / "5_2_route.log"))

    # each corner in its own session
    results = Path(variables["RESULTS_DIR"])
    corners = []
    for corner in CORNERS:
        environment = dict(os.environ, FLOW_CORNER=corner,
                           FLOW_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
                           FLOW_ODB=str(require(results / "6_final.odb")),
                           FLOW_SPEF=str(require(results / "6_final.spef")),
                           FLOW_SDC=str(SDC))
        log_path = out / f"timing_{corner}.log"
        run_logged(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(TIMING)], log_path,
                   cwd=out, env=environment)
        corners.append(corner_timing(read_report(log_path)))
    setup, hold = worst(corners)

    width, height = corners[0]["die_um"]
    print(f"bilfold_logic: {corners[0]['cells']} cells, die {width:.2f} x {height:.2f} um, "
          f"flow {minutes:.1f} minutes", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


def main(argv):
    if len(argv) > 1:
        out = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python3 -m bilfold.flow OUT (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        run(out)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
