import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402


# LOG EXCERPTS
# The lines that flow/sta.tcl prints among OpenROAD's own, as in a run on the routed controller.

def corner_log(setup="8.3131", hold="0.3827", cells="206", area="2870.381", antenna="0", markers="0"):
    return f"""OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
worst slack max {setup}
worst slack min {hold}
Startpoint: sleep (input port)
                                  8.31   slack (MET)
size cells {cells} area {area} die 14400.000
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
[INFO DRT-0149] Reading tech and libs.
drc markers {markers}
"""


def test_corner_known_answer():
    figures = flow.parse_corner(corner_log())
    assert figures == {"setup": 8.3131, "hold": 0.3827, "cells": 206, "area": 2870.381,
                       "die": 14400.0, "antenna": 0, "markers": 0}


def test_negative_slack_keeps_its_sign():
    figures = flow.parse_corner(corner_log(setup="-1.25", hold="-0.031"))
    assert figures["setup"] == -1.25
    assert figures["hold"] == -0.031


# WORST OF TWO CORNERS

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_in_both_orders(order):
    logs = {"slow": corner_log(setup="2.5", hold="0.4"), "fast": corner_log(setup="5.0", hold="0.12")}
    corners = {name: flow.parse_corner(logs[name]) for name in order}
    figures = flow.combine(corners)
    assert figures["setup_slack_ns"] == 2.5
    assert figures["hold_slack_ns"] == 0.12


def test_violations_add_markers_and_antennas():
    corners = {name: flow.parse_corner(corner_log(antenna="1", markers="3")) for name in ("slow", "fast")}
    figures = flow.combine(corners)
    assert figures["violations"] == 4
    assert figures["cells"] == 206
    assert figures["area_um2"] == 2870.381


def test_corners_that_disagree_fail():
    corners = {"slow": flow.parse_corner(corner_log(cells="206")),
               "fast": flow.parse_corner(corner_log(cells="207"))}
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.combine(corners)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.combine({})


# MISSING AND GARBLED REPORTS

@pytest.mark.parametrize("dropped", ["worst slack min", "worst slack max", "size cells", "ANT-0002", "drc markers"])
def test_missing_line_fails(dropped):
    text = "\n".join(line for line in corner_log().splitlines() if dropped not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_corner(text)


@pytest.mark.parametrize("garbled", [dict(setup="INF"), dict(hold="nan"), dict(setup="8.3.1"),
                                     dict(cells="-3"), dict(area="wide"), dict(markers="many")])
def test_garbled_value_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.parse_corner(corner_log(**garbled))


def test_repeated_line_fails():
    with pytest.raises(flow.FlowError, match="twice|times"):
        flow.parse_corner(corner_log() + "worst slack min 0.5\n")


def test_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corner("")
