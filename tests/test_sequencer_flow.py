# ------------------------------------------------------------------------------
# test_sequencer_flow.py: report parsers of the sequencer's flow bench
# ------------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("sequencer_flow", ROOT / "benches" / "sequencer_flow.py")
sequencer_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sequencer_flow)

FlowError = sequencer_flow.FlowError


# ---- Detailed router's DRC report ----------------------------------------------

def test_clean_route_has_no_violations():
    assert sequencer_flow.route_violations(CASES / "flow_drc_clean.rpt") == 0


def test_violations_are_counted():
    assert sequencer_flow.route_violations(CASES / "flow_drc_three.rpt") == 3


@pytest.mark.parametrize("name", ["flow_drc_missing.rpt", "flow_drc_garbled.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(FlowError):
        sequencer_flow.route_violations(CASES / name)


# ---- Timing at one corner ------------------------------------------------------

def test_corner_figures():
    figures = sequencer_flow.corner_timing(CASES / "flow_timing_slow.log")
    assert figures == {"cells": 123, "setup_slack": 19.0589, "hold_slack": 0.4335}


def test_negative_slack_keeps_its_sign():
    figures = sequencer_flow.corner_timing(CASES / "flow_timing_violated.log")
    assert figures["setup_slack"] == -2.5
    assert figures["hold_slack"] == -0.04


@pytest.mark.parametrize("name", [
    "flow_timing_missing.log",
    "flow_timing_garbled.log",
    "flow_timing_truncated.log",
    "flow_timing_unconstrained.log",
    "flow_timing_unannotated.log",
    "flow_timing_untimed.log",
])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        sequencer_flow.corner_timing(CASES / name)


# ---- Worst over the corners ------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_slack_from_its_own_corner(order):
    logs = {"slow": "flow_timing_slow.log", "fast": "flow_timing_fast.log"}
    corners = {corner: sequencer_flow.corner_timing(CASES / logs[corner]) for corner in order}
    assert sequencer_flow.worst(corners) == {"setup_slack": 19.0589, "hold_slack": 0.1539, "cells": 123}


@pytest.mark.parametrize("order", [("slow", "violated"), ("violated", "slow")])
def test_worst_keeps_a_violation(order):
    logs = {"slow": "flow_timing_slow.log", "violated": "flow_timing_violated.log"}
    corners = {corner: sequencer_flow.corner_timing(CASES / logs[corner]) for corner in order}
    assert sequencer_flow.worst(corners) == {"setup_slack": -2.5, "hold_slack": -0.04, "cells": 123}


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        sequencer_flow.worst({})


def test_corners_with_different_cells_fail():
    slow = sequencer_flow.corner_timing(CASES / "flow_timing_slow.log")
    with pytest.raises(FlowError):
        sequencer_flow.worst({"slow": slow, "fast": dict(slow, cells=122)})
