#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("results/ihp-sg13g2/misdet_ctrl/base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# READING

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SIZE = re.compile(r"^size cells (\S+) area (\S+) die (\S+)\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
MARKERS = re.compile(r"^drc markers (\S+)\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def count(text, what):
    if not text.isdigit():
        raise FlowError(f"{what} is not a count: {text!r}")
    return int(text)


def only(pattern, lines, what):
    found = [match for line in lines if (match := pattern.match(line))]
    if not found:
        raise FlowError(f"no {what} in the report")
    if len(found) > 1:
        raise FlowError(f"{what} appears {len(found)} times")
    return found[0]


def parse_corner(text):
    """Figures of one corner's run of flow/sta.tcl, from its log."""
    lines = text.splitlines()
    slacks = {}
    for line in lines:
        if match := WORST.match(line):
            kind = match[1]
            if kind in slacks:
                raise FlowError(f"worst {kind} slack appears twice")
            slacks[kind] = number(match[2], f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the report")
    size = only(SIZE, lines, "size line")
    return {
        "setup": slacks["max"],
        "hold": slacks["min"],
        "cells": count(size[1], "cell count"),
        "area": number(size[2], "cell area"),
        "die": number(size[3], "die area"),
        "antenna": count(only(ANTENNA, lines, "antenna net count")[1], "antenna nets"),
        "markers": count(only(MARKERS, lines, "DRC marker count")[1], "DRC markers"),
    }


def combine(corners):
    """Worst slacks over the corners; the layout figures must agree between them."""
    if not corners:
        raise FlowError("no corner was timed")
    figures = {
        "setup_slack_ns": min(corner["setup"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold"] for corner in corners.values()),
    }
    for key in ("cells", "area", "die", "antenna", "markers"):
        values = {corner[key] for corner in corners.values()}
        if len(values) != 1:
            raise FlowError(f"corners disagree on {key}: {sorted(values)}")
    first = next(iter(corners.values()))
    figures["violations"] = first["markers"] + first["antenna"]
    figures["cells"] = first["cells"]
    figures["area_um2"] = first["area"]
    figures["die_area_um2"] = first["die"]
    return figures


# RUNNING

def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log}:\n" + "\n".join(tail))


def main():
    if len(sys.argv) > 2:
        raise FlowError("usage: benches/flow.py [OUT_DIR], or SIGNOFF_DIR in the environment")
    out = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not out:
        raise FlowError("no output folder: give one or set SIGNOFF_DIR")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"

    run(["bash", "flow/run.sh", str(work)], out / "flow.log")

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    corners = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ,
                           FLOW_RESULTS=str(work / RESULTS),
                           STA_LIBERTY=str(kit / liberty),
                           STA_SDC=str(ROOT / "flow/constraint.sdc"),
                           STA_DRC_REPORT=str(out / f"drc_{corner}.rpt"))
        log = out / f"sta_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", "flow/sta.tcl"], log, environment)
        corners[corner] = parse_corner(log.read_text(errors="replace"))

    for name, value in combine(corners).items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
