# ------------------------------------------------------------------------------
# test_coverage.py: fault list and classification of the coverage run
# ------------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import coverage  # noqa: E402
from coverage import CoverageError, caught_by, fault_list, faulted_cell, nearest_check, read_limits  # noqa: E402

LIMITS = {"droop": 1.0, "ordinary": 5.0}

CELL = """\
* ---- Small switch ----
.subckt bootswitch VDD VSS VIN VOUT P1 P1B
XMS   VIN  GATE VOUT VSS  sg13_lv_nmos w=10u l=0.13u   $ switch
XCB   TOP  BOT  cap_cmim w=23u l=23u
XMCH  VDD  GATE TOP TOP   sg13_lv_pmos w=2u l=0.13u
XMIN  BOT  GATE VIN VSS   sg13_lv_nmos w=4u l=0.13u
.ends bootswitch
"""


def figures(margin=20.0, droop=0.01, ordinary=-2.0, error=None):
    error = 28.45 - margin if error is None else error
    return {"bootstrap_error_mv": error, "threshold_mv": 28.45, "margin_mv": margin,
            "tester_droop_mv": droop, "ordinary_error_mv": ordinary, "start_level_mv": 110.0}


# ---- Fault list --------------------------------------------------------------

def test_counts_of_opens_and_shorts():
    faults = fault_list(CELL)
    opens = [fault for fault in faults if fault.kind == "open"]
    shorts = [fault for fault in faults if fault.kind == "short"]
    assert faults[0].kind == "healthy"
    assert len(opens) == 4 + 2 + 4 + 4
    assert sum(len(fault.sites) for fault in shorts) == 6 + 1 + 5 + 6
    assert len(shorts) == 6 + 1 + 3 + 3


def test_short_is_deduplicated_by_net_pair():
    shorts = {fault.name: fault for fault in fault_list(CELL) if fault.kind == "short"}
    assert shorts["short_gate_top"].sites == [("XMCH", "gate-source"), ("XMCH", "gate-body")]
    assert shorts["short_gate_vin"].sites == [("XMS", "drain-gate"), ("XMIN", "gate-source")]
    assert shorts["short_gate_vdd"].nets == ("GATE", "VDD")
    assert "short_top_top" not in shorts


def test_faulted_cell_moves_one_terminal_or_adds_one_resistor():
    faults = {fault.name: fault for fault in fault_list(CELL)}
    opened = faulted_cell(CELL, faults["open_xcb_bottom"])
    assert "XCB TOP XCB_BOTTOM_OPEN cap_cmim" in opened
    shorted = faulted_cell(CELL, faults["short_bot_top"]).split("\n")
    assert shorted[-3].startswith(f"RFAULT BOT TOP {coverage.SHORT_OHM} ")
    assert shorted[-2] == ".ends bootswitch"


def test_cell_without_boost_capacitor_fails():
    with pytest.raises(CoverageError, match="no boost capacitor"):
        fault_list("\n".join(line for line in CELL.split("\n") if not line.startswith("XCB")))


@pytest.mark.parametrize("line", ["XMPU  PGATE P1 VDD sg13_lv_pmos w=1u l=0.13u",
                                  "R1 GATE VSS 1k", "XMX A B C D sg13_hv_nmos w=1u l=0.45u"])
def test_garbled_line_fails(line):
    with pytest.raises(CoverageError, match="line 4"):
        fault_list(CELL.replace("XCB ", f"{line}\nXCB "))


def test_project_switch_parses():
    faults = fault_list((ROOT / "circuit" / "bootswitch.spice").read_text())
    assert len([fault for fault in faults if fault.kind == "open"]) == 11 * 4 + 2


def test_limits_come_from_the_limits_file():
    assert read_limits() == {"droop": 1.0, "ordinary": 5.0}


# ---- Classification ------------------------------------------------------------

def test_healthy_figures_catch_nothing():
    assert caught_by(figures(), LIMITS) == []


@pytest.mark.parametrize("margin, caught", [(0.01, []), (0.0, []), (-0.01, ["bootstrap"])])
def test_bootstrap_check_on_both_sides(margin, caught):
    assert caught_by(figures(margin=margin), LIMITS) == caught


@pytest.mark.parametrize("droop, caught", [(0.99, []), (1.0, []), (1.01, ["droop"]), (-1.01, ["droop"]),
                                           (-0.99, [])])
def test_droop_check_on_both_sides(droop, caught):
    assert caught_by(figures(droop=droop), LIMITS) == caught


@pytest.mark.parametrize("ordinary, caught", [(4.99, []), (-4.99, []), (5.01, ["ordinary"]),
                                              (-5.01, ["ordinary"])])
def test_ordinary_check_on_both_sides(ordinary, caught):
    assert caught_by(figures(ordinary=ordinary), LIMITS) == caught


def test_every_check_at_once():
    assert caught_by(figures(margin=-1.0, droop=2.0, ordinary=-9.0), LIMITS) == ["bootstrap", "droop", "ordinary"]


def test_nearest_check_in_both_orders():
    assert nearest_check(figures(droop=0.8, ordinary=1.0), LIMITS) == ("droop", pytest.approx(0.8))
    assert nearest_check(figures(droop=0.2, ordinary=-4.0), LIMITS) == ("ordinary", pytest.approx(0.8))
    assert nearest_check(figures(error=-27.0, droop=0.1, ordinary=1.0), LIMITS)[0] == "bootstrap"


@pytest.mark.parametrize("name", ["margin_mv", "tester_droop_mv", "ordinary_error_mv"])
def test_missing_figure_fails(name):
    values = figures()
    values[name] = None
    with pytest.raises(CoverageError, match=name):
        caught_by(values, LIMITS)
    del values[name]
    with pytest.raises(CoverageError, match=name):
        nearest_check(values, LIMITS)
