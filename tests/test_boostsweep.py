# ------------------------------------------------------------------------------
# test_boostsweep.py: verdicts and choices of the boost sweep
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import boostsweep  # noqa: E402
from boostsweep import Limit, SweepError, location  # noqa: E402

FUNCTION = Limit("function", "function.max_error_mv", maximum=5.0, unit="mV")
SFDR = Limit("sfdr", "sfdr.sfdr_db", minimum=66.0, unit="dB")
COLD = location("slow_1p08V_m40C", {})
HOT = location("slow_1p08V_85C", {})
HEADER = "row,where,value,unit,netlist\n"


def values(function_cold, function_hot, sfdr_cold, sfdr_hot):
    return {("function", COLD): function_cold, ("function", HOT): function_hot,
            ("sfdr", COLD): sfdr_cold, ("sfdr", HOT): sfdr_hot}


def status(figures):
    return boostsweep.judge([FUNCTION, SFDR], [COLD, HOT], figures).status


# ---- Limits ------------------------------------------------------------------

def test_limits_come_from_the_locked_file():
    limits = {limit.name: limit for limit in boostsweep.read_limits()}
    assert limits["function"].maximum == 5.0 and limits["function"].minimum is None
    assert limits["sfdr"].minimum == 66.0 and limits["sfdr"].maximum is None
    assert limits["settling"].maximum == 0.25
    assert limits["droop"].maximum == 1.0
    assert [limit.bench for limit in limits.values()] == ["function", "sfdr", "settling", "droop"]


def test_a_row_absent_from_the_limits_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "function"\nfigure = "function.max_error_mv"\nmax = 5.0\n')
    with pytest.raises(SweepError, match="sfdr"):
        boostsweep.read_limits(path, ("function", "sfdr"))


# ---- Verdict of a point ------------------------------------------------------

def test_a_figure_at_exactly_its_limit_meets():
    assert status(values(5.0, 5.0, 66.0, 66.0)) == "met"


@pytest.mark.parametrize("figures", [values(10.0, 2.5, 70.0, 70.0), values(2.5, 5.001, 70.0, 70.0),
                                     values(2.5, 2.5, 33.0, 70.0), values(2.5, 2.5, 70.0, 65.99)])
def test_one_figure_past_its_limit_fails_the_point(figures):
    assert status(figures) == "failed"


def test_a_row_is_judged_on_its_own_side():
    assert status(values(-5.0, 2.5, 132.0, 70.0)) == "met"
    assert status(values(2.5, 2.5, -70.0, 70.0)) == "failed"


def test_a_missing_figure_is_an_error():
    figures = values(2.5, 2.5, 70.0, 70.0)
    del figures[("sfdr", HOT)]
    verdict = boostsweep.judge([FUNCTION, SFDR], [COLD, HOT], figures)
    assert verdict.status == "error"
    assert verdict.figures[("sfdr", HOT)] is None
    assert verdict.problems == ["no sfdr.sfdr_db at slow_1p08V_85C"]


def test_a_failure_beside_a_missing_figure_still_fails():
    figures = values(7.5, 2.5, 70.0, 70.0)
    del figures[("sfdr", HOT)]
    assert status(figures) == "failed"


def test_a_figure_from_the_log_is_judged_and_marked():
    figures = values(2.5, 2.5, 70.0, 70.0)
    del figures[("sfdr", HOT)]
    verdict = boostsweep.judge([FUNCTION, SFDR], [COLD, HOT], figures, {("sfdr", HOT): 60.0})
    assert verdict.status == "failed"
    assert verdict.figures[("sfdr", HOT)].source == "log"


# ---- Largest failing fraction ------------------------------------------------

POINTS = [(1.0, "met"), (0.5, "met"), (0.35, "failed"), (0.25, "error"), (0.15, "failed"), (0.0, "failed")]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_largest_failing_fraction_in_either_order(points):
    assert boostsweep.largest_failing(points) == 0.35


def test_an_error_is_no_failure():
    assert boostsweep.largest_failing([(0.5, "met"), (0.35, "error")]) is None


def test_step_above():
    assert boostsweep.step_above(0.35) == 0.5
    assert boostsweep.step_above(0.0) == 0.08
    assert boostsweep.step_above(1.0) is None


@pytest.mark.parametrize("found, case", [({"both": 0.35, "p_side": 0.15}, "both"),
                                         ({"both": 0.15, "p_side": 0.35}, "p_side"),
                                         ({"both": 0.25, "p_side": 0.25}, "both"),
                                         ({"both": None, "p_side": 0.08}, "p_side"),
                                         ({"both": None, "p_side": None}, None)])
def test_case_that_fails_at_the_larger_fraction(found, case):
    assert boostsweep.chosen_case(found) == case


def test_descent_stops_at_the_first_failure():
    statuses = {1.0: "met", 0.5: "error", 0.35: "failed", 0.25: "met"}
    asked = []

    def evaluate(fraction):
        asked.append(fraction)
        return statuses[fraction]
    assert boostsweep.descend([1.0, 0.5, 0.35, 0.25], evaluate)[-1] == (0.35, "failed")
    assert asked == [1.0, 0.5, 0.35]


# ---- Values file and run logs ------------------------------------------------

def test_values_file_with_settings(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "sfdr,typ_1p20V_25C vdd=1.08 temp=-40.0,71.5,dB,schematic\n"
                             "sfdr,typ_1p20V_25C vdd=1.08 temp=85.0,68.25,dB,schematic\n")
    found = boostsweep.read_values(path)
    cold, hot = boostsweep.lot_locations("typical")
    assert found == {("sfdr", cold): 71.5, ("sfdr", hot): 68.25}


@pytest.mark.parametrize("text", ["", "row;where;value\n", HEADER + "sfdr,slow_1p08V_85C,seventy,dB,schematic\n",
                                  HEADER + "sfdr,slow_1p08V_85C,nan,dB,schematic\n",
                                  HEADER + "sfdr,slow_1p08V_85C\n"])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SweepError):
        boostsweep.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SweepError, match="no values file"):
        boostsweep.read_values(tmp_path / "values.csv")


def test_run_folder_names():
    corners = boostsweep.LOTS["fast"][0]
    assert boostsweep.parse_folder("fast_1p32V_85C_vdd_1.08_temp_-40.0", corners) == \
        location("fast_1p32V_85C", {"vdd": 1.08, "temp": -40.0})
    with pytest.raises(SweepError):
        boostsweep.parse_folder("typ_1p20V_25C", corners)


def test_stop_instant():
    line = "doAnalyses: TRAN:  Timestep too small; time = 1.00012e-05, timestep = 6.25e-21: trouble with node \"x\""
    assert boostsweep.stop_instant("ok\n" + line + "\n") == pytest.approx(1.00012e-05)
    assert boostsweep.stop_instant("max_error_mv = 2.0\n") is None


def test_bench_events_at_a_stop(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param tramp = 200n\n.param tclk = 500n\n"
                    "VSUP VDD 0 dc 1.08 pwl(0 0 {tramp} 1.08)\n"
                    "VCLKN CLKN 0 pulse(0 1 0 0.2n 0.2n {tclk/2-0.2n} {tclk})\n")
    assert boostsweep.bench_events(deck, 101.8e-9) == ["VSUP ramps from 0 ns to 200 ns"]
    assert boostsweep.bench_events(deck, 750.4e-9) == ["VCLKN has a pulse breakpoint at 750 ns"]
    assert boostsweep.bench_events(deck, 400e-9) == ["no pulse or pwl source changes within 1 ns"]


def test_a_repeated_stop_is_not_tried_again(tmp_path, monkeypatch):
    monkeypatch.setattr(boostsweep, "ROOT", tmp_path)
    run = tmp_path / "both_0p50" / "build" / "sweep" / "slow" / "spec" / "sfdr" / "slow_1p08V_m40C"
    run.mkdir(parents=True)
    (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.01797e-07, "
                                 "timestep = 1.25e-20: trouble with node \"xclk.net1\"\n")
    tried = {'sfdr slow_1p08V_m40C "xclk.net1" 102 ns': "both sides at 1, slow lot"}
    retries = boostsweep.retry_stops(tmp_path / "both_0p50", "slow", [SFDR], 1, tried, "both sides at 0.5, slow lot")
    assert retries == [{"bench": "sfdr", "where": "slow_1p08V_m40C", "same_as": "both sides at 1, slow lot",
                        "run": "both_0p50/build/sweep/slow/spec/sfdr/slow_1p08V_m40C"}]


def test_placed_cell_is_undone_in_the_source_digest(tmp_path):
    plain, placed = tmp_path / "plain", tmp_path / "placed"
    for folder, cell, include in ((plain, "bootswitch", ""), (placed, "bootswitch_boost", "\n.include bootswitch_boost.spice")):
        (folder / "circuit").mkdir(parents=True)
        (folder / "signoff").mkdir()
        (folder / "circuit" / "agahold.spice").write_text(f".include bootswitch.spice{include}\nXBSP VDD VSS A B P1 P1B {cell}\n")
        (folder / "signoff" / "agahold.toml").write_text(
            'cells = ["clockgen", "bootswitch"' + ', "bootswitch_boost"' * (cell != "bootswitch") + ']\n')
    (placed / "circuit" / "bootswitch_boost.spice").write_text(".subckt bootswitch_boost\n")
    assert boostsweep.source_files(plain) == boostsweep.source_files(placed)
    (placed / "circuit" / "agahold.spice").write_text("XBSP VDD VSS A B P1 P1B bootswitch_boost m=2\n")
    assert boostsweep.digest(boostsweep.source_files(plain)) != boostsweep.digest(boostsweep.source_files(placed))


def test_retry_deck_changes_one_option(tmp_path):
    deck = ".option seed=1 method=gear reltol=1e-3 rshunt=1e12\nwrdata /old/outdiff.txt v(x)\n"
    assert boostsweep.retry_deck(deck, Path("/old"), Path("/new"), "reltol=1e-4") == \
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e12\nwrdata /new/outdiff.txt v(x)\n"
    assert boostsweep.retry_deck(deck, Path("/old"), Path("/new"), "method=trap").startswith(
        ".option seed=1 method=trap reltol=1e-3 ")


# ---- Evaluation of a run folder ----------------------------------------------

def fake_run(root, text, code=0, output="row function, met: 2 mV\nrow sfdr, met: 70 dB\n"):
    folder = root / "both_0p50"
    sweep = folder / "build" / "sweep"
    (sweep / "slow" / "spec").mkdir(parents=True)
    if text is not None:
        (sweep / "slow" / "spec" / "values.csv").write_text(text)
    (sweep / "slow.log").write_text(output)
    return {"folder": str(folder), "lot": "slow", "exit": code}


def test_run_with_every_figure_meets(tmp_path, monkeypatch):
    monkeypatch.setattr(boostsweep, "ROOT", tmp_path)
    text = HEADER + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in
                            [("function", "slow_1p08V_m40C", 2.0), ("function", "slow_1p08V_85C", 2.4),
                             ("sfdr", "slow_1p08V_m40C", 70.0), ("sfdr", "slow_1p08V_85C", 69.0)])
    verdict, stops, _ = boostsweep.evaluate(fake_run(tmp_path, text), [FUNCTION, SFDR])
    assert (verdict.status, verdict.problems, stops) == ("met", [], [])


@pytest.mark.parametrize("text", [None, "", HEADER + "function,slow_1p08V_m40C,x,mV,schematic\n"])
def test_run_without_usable_values_is_an_error(tmp_path, monkeypatch, text):
    monkeypatch.setattr(boostsweep, "ROOT", tmp_path)
    verdict, _, _ = boostsweep.evaluate(fake_run(tmp_path, text), [FUNCTION, SFDR])
    assert verdict.status == "error"


def test_unexpected_exit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(boostsweep, "ROOT", tmp_path)
    text = HEADER + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in
                            [("function", "slow_1p08V_m40C", 2.0), ("function", "slow_1p08V_85C", 2.4),
                             ("sfdr", "slow_1p08V_m40C", 70.0), ("sfdr", "slow_1p08V_85C", 69.0)])
    verdict, _, _ = boostsweep.evaluate(fake_run(tmp_path, text, code=1), [FUNCTION, SFDR])
    assert verdict.status == "error"
    assert "signoff sim exited with 1" in verdict.problems

