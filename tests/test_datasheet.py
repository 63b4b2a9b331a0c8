# ==============================================================================
# test_datasheet.py    Datasheet loading, conditions, results and judgement
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import pytest

from jolt_bias import datasheet
from jolt_bias.datasheet import DatasheetError

ROOT   = Path(__file__).resolve().parents[1]
SHEET  = ROOT / "cace" / "dvbe_bias.yaml"
DRAWN  = ROOT / "xschem" / "testbenches"
CASES  = Path(__file__).parent / "cases" / "datasheet"
SMALL  = CASES / "small.yaml"

NGSPICE_DC = {"ngspice": {"template": "tb_dc.sch", "variables": ["leg_min_ua", "leg_max_ua"]}}
NGSPICE_MC = {"ngspice": {"template": "tb_mismatch.sch", "collate": "iterations",
                          "variables": ["leg_delta_pct", "leg_mean_ua"]}}


@pytest.fixture
def small():
    return datasheet.load(SMALL)


# ------------------------------------------------------------------------------
# Datasheet file
# ------------------------------------------------------------------------------

def test_committed_datasheet_loads():
    sheet = datasheet.load(SHEET)
    assert sheet["name"] == "dvbe_bias"
    assert sheet["_path"] == SHEET.resolve()
    assert len(sheet["parameters"]) == 22
    assert datasheet.root_of(sheet) == ROOT


def test_small_datasheet_loads(small):
    assert list(small["parameters"]) == [
        "leg_current_min", "leg_current_tt", "leg_current_spread", "area"]
    assert datasheet.tool_of(small["parameters"]["area"]) == ("magic_area", {})


@pytest.mark.parametrize("name, message", [
    ("absent.yaml",                "cannot be read"),
    ("garbled.yaml",               "not YAML"),
    ("no_default_conditions.yaml", "no field default_conditions"),
    ("no_tool.yaml",               "parameter area has no tool"),
    ("unprinted_result.yaml",      "judges leg_spread_ua, which its testbench does not print"),
    ("unknown_tool.yaml",          "uses unknown tool magic_antenna_check"),
])
def test_bad_datasheet_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.load(CASES / name)


def test_empty_tool_fails():
    with pytest.raises(DatasheetError, match="parameter area has no tool"):
        datasheet.load(CASES / "empty_tool.yaml")


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("spec, values", [
    ({"enumerate": ["tt", "slow_cold"]},                              ["tt", "slow_cold"]),
    ({"minimum": 1, "maximum": 5, "step": "linear", "stepsize": 1},   [1, 2, 3, 4, 5]),
    ({"minimum": 1, "maximum": 2, "step": "linear", "stepsize": 0.5}, [1, 1.5, 2]),
    ({"minimum": -40, "typical": 27, "maximum": 85},                  [-40, 27, 85]),
    ({"typical": 3.3},                                                [3.3]),
], ids=["enumerate", "linear", "half_step", "min_typ_max", "typical"])
def test_condition_values(spec, values):
    found = datasheet.condition_values(spec)
    assert found == values
    assert [type(value) for value in found] == [type(value) for value in values]


def test_condition_without_values_fails():
    with pytest.raises(DatasheetError, match="has no values"):
        datasheet.condition_values({"display": "Corner"})


def test_condition_sets_vary_the_first_condition_fastest(small):
    param = {"conditions": {"case": {"enumerate": ["ramp_1u", "zero"]}}}
    sets = datasheet.condition_sets(small, param, ["corner", "temperature", "case"])
    assert len(sets) == 3 * 3 * 2
    assert sets[0] == {"corner": "tt", "temperature": -40, "case": "ramp_1u"}
    assert sets[1] == {"corner": "slow_cold", "temperature": -40, "case": "ramp_1u"}
    assert sets[3] == {"corner": "tt", "temperature": 27, "case": "ramp_1u"}
    assert sets[9] == {"corner": "tt", "temperature": -40, "case": "zero"}
    assert len({json.dumps(item, sort_keys=True) for item in sets}) == len(sets)


def test_condition_sets_take_the_parameter_conditions_first(small):
    param = small["parameters"]["leg_current_tt"]
    assert datasheet.condition_sets(small, param, ["corner", "temperature"]) == [
        {"corner": "tt", "temperature": -40}, {"corner": "tt", "temperature": 27},
        {"corner": "tt", "temperature": 85}]


def test_condition_defined_nowhere_fails(small):
    with pytest.raises(DatasheetError, match="condition case is used by the testbench"):
        datasheet.condition_sets(small, {}, ["corner", "case"])


def test_template_conditions_leave_out_reserved_names():
    text = ("CACE\\{root\\} CACE\\{corner\\} CACE\\{N\\} CACE\\{DUT_path\\} CACE\\{corner\\} "
            "CACE\\{PDK_ROOT\\} CACE\\{temperature\\} CACE\\{simpath\\} CACE\\{filename\\}")
    assert datasheet.template_conditions(text) == ["corner", "temperature"]


@pytest.mark.parametrize("name, conditions", [
    ("tb_dc",       ["corner", "temperature"]),
    ("tb_mismatch", ["corner", "temperature", "iterations"]),
    ("tb_startup",  ["corner", "temperature", "case"]),
])
def test_template_conditions_of_the_committed_testbenches(name, conditions):
    assert datasheet.template_conditions((DRAWN / f"{name}.sch").read_text()) == conditions


def test_substitute_replaces_every_placeholder():
    text = (".include CACE\\{root\\}/cace/corners/CACE\\{corner\\}.spice\n"
            ".temp CACE\\{temperature\\}")
    assert datasheet.substitute(text, {"root": "/r", "corner": "tt", "temperature": -40}) == (
        ".include /r/cace/corners/tt.spice\n.temp -40")


def test_substitute_of_an_unknown_placeholder_fails():
    with pytest.raises(DatasheetError, match=r"no value for CACE\{temperature\}"):
        datasheet.substitute("CACE\\{corner\\} CACE\\{temperature\\}", {"corner": "tt"})


# ------------------------------------------------------------------------------
# Narrowed datasheet
# ------------------------------------------------------------------------------

def test_narrowed_by_parameter(small):
    copy = datasheet.narrowed(small, parameters=["leg_current_spread"])
    assert list(copy["parameters"]) == ["leg_current_spread"]
    assert copy["_left_out"] == {}
    assert len(small["parameters"]) == 4


def test_narrowed_by_an_unknown_parameter_fails(small):
    with pytest.raises(DatasheetError, match="no parameter nothing in the datasheet"):
        datasheet.narrowed(small, parameters=["nothing"])


def test_narrowed_by_corner_leaves_out_parameters_without_it(small):
    copy = datasheet.narrowed(small, corners=["slow_cold"])
    assert list(copy["_left_out"]) == ["leg_current_tt"]
    assert list(copy["parameters"]) == ["leg_current_min", "leg_current_spread", "area"]
    for param in copy["parameters"].values():
        assert param["conditions"]["corner"]["enumerate"] == ["slow_cold"]
    assert small["parameters"]["leg_current_min"]["conditions"]["corner"]["enumerate"] == [
        "tt", "slow_cold", "fast_hot"]


def test_narrowed_by_temperature(small):
    copy = datasheet.narrowed(small, temperatures=["85"])
    assert copy["parameters"]["leg_current_min"]["conditions"]["temperature"] == {
        "enumerate": [85]}


def test_narrowed_to_nothing_fails(small):
    with pytest.raises(DatasheetError, match="no parameter is left"):
        datasheet.narrowed(small, parameters=["leg_current_tt"], corners=["fast_hot"])


@pytest.mark.parametrize("samples, maximum", [(5, 5), (100, 100), (500, 100)])
def test_narrowed_by_samples_caps_the_iterations(small, samples, maximum):
    copy = datasheet.narrowed(small, samples=samples)
    iterations = copy["parameters"]["leg_current_spread"]["conditions"]["iterations"]
    assert iterations == {"minimum": 1, "maximum": maximum, "step": "linear", "stepsize": 1}
    assert "iterations" not in copy["parameters"]["leg_current_min"]["conditions"]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

BOTH = {"parameters": {"leg": {"display": "leg current", "tool": NGSPICE_DC, "spec": {
    "leg_min_ua": {"minimum": {"value": 1.7}, "maximum": {"value": 2.3}}}}}}
RUNS = [({"corner": "tt",        "temperature": 27},  {"leg_min_ua": 1.9}),
        ({"corner": "slow_cold", "temperature": -40}, {"leg_min_ua": 1.8}),
        ({"corner": "fast_hot",  "temperature": 85},  {"leg_min_ua": 2.2})]


@pytest.mark.parametrize("runs", [RUNS, RUNS[::-1]], ids=["forward", "reversed"])
def test_judge_picks_the_worst_value_of_each_bound(runs):
    low, high = datasheet.judge(BOTH, {"leg": runs})
    assert (low["bound"], low["value"], low["where"], low["status"]) == (
        "minimum", 1.8, "corner=slow_cold temperature=-40", "pass")
    assert (high["bound"], high["value"], high["where"], high["status"]) == (
        "maximum", 2.2, "corner=fast_hot temperature=85", "pass")
    assert low["runs"] == high["runs"] == 3


@pytest.mark.parametrize("value, low, high", [
    (1.699, "fail", "pass"),
    (1.7,   "pass", "pass"),
    (1.701, "pass", "pass"),
    (2.299, "pass", "pass"),
    (2.3,   "pass", "pass"),
    (2.301, "pass", "fail"),
])
def test_judge_at_the_limits(value, low, high):
    rows = datasheet.judge(BOTH, {"leg": [({"corner": "tt"}, {"leg_min_ua": value})]})
    assert [row["status"] for row in rows] == [low, high]


def test_judge_of_a_run_without_the_result_fails():
    runs = RUNS[:2] + [({"corner": "fast_hot"}, {"leg_max_ua": 2.0})]
    with pytest.raises(DatasheetError, match="a run gives no leg_min_ua"):
        datasheet.judge(BOTH, {"leg": runs})


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_judge_of_a_value_that_is_not_finite_fails(value):
    with pytest.raises(DatasheetError, match="leg_min_ua is not a finite number"):
        datasheet.judge(BOTH, {"leg": RUNS + [({"corner": "tt"}, {"leg_min_ua": value})]})


def test_judge_of_a_parameter_without_results():
    rows = datasheet.judge(BOTH, {})
    assert [(row["bound"], row["value"], row["status"]) for row in rows] == [
        ("minimum", None, "not run"), ("maximum", None, "not run")]


def test_judge_of_the_layout_figure(small):
    rows = datasheet.judge(small, {})
    assert [row["status"] for row in rows if row["parameter"] == "area"] == ["layout figure"]


# ------------------------------------------------------------------------------
# Results of a runs folder
# ------------------------------------------------------------------------------

def _run(folder, conditions, data, name="tb_dc_0.data"):
    folder.mkdir(parents=True)
    (folder / "conditions.json").write_text(json.dumps(conditions) + "\n")
    if data is not None:
        (folder / name).write_text(data)


def _sheet(**parameters):
    return {"parameters": {name: {"tool": tool, "spec": {}} for name, tool in parameters.items()}}


def test_collect_reads_each_run_in_number_order(tmp_path):
    for index, corner, values in ((0, "tt", "1.9 2.1\n"), (2, "slow_cold", "1.8 2.0\n"),
                                  (10, "fast_hot", "2e0 2.2\n")):
        _run(tmp_path / "dc" / f"run_{index}", {"corner": corner, "N": index}, values)
    found, errors = datasheet.collect(_sheet(dc=NGSPICE_DC), tmp_path)
    assert errors == {}
    assert found["dc"] == [
        ({"corner": "tt", "N": 0},         {"leg_min_ua": 1.9, "leg_max_ua": 2.1}),
        ({"corner": "slow_cold", "N": 2},  {"leg_min_ua": 1.8, "leg_max_ua": 2.0}),
        ({"corner": "fast_hot", "N": 10},  {"leg_min_ua": 2.0, "leg_max_ua": 2.2}),
    ]


def test_collect_reduces_monte_carlo_samples(tmp_path):
    for index, delta in enumerate((0.1, -0.2, 0.4)):
        _run(tmp_path / "mc" / "run_0" / f"run_{index}",
             {"corner": "slow_cold", "iterations": index + 1, "N": 0}, f"{delta} 2.0\n",
             "tb_mismatch_0.data")
    found, errors = datasheet.collect(_sheet(mc=NGSPICE_MC), tmp_path)
    assert errors == {}
    [(conditions, reduced)] = found["mc"]
    assert conditions == {"corner": "slow_cold", "N": 0}
    assert reduced["samples"] == 3
    assert reduced["leg_delta_pct_sigma"] == pytest.approx(0.3, abs=1e-12)
    assert reduced["leg_delta_pct_sigma_over_mean"] == pytest.approx(3.0, abs=1e-9)
    assert reduced["leg_delta_pct_minus_3sigma"] == pytest.approx(-0.8, abs=1e-12)
    assert reduced["leg_delta_pct_plus_3sigma"] == pytest.approx(1.0, abs=1e-12)
    assert reduced["leg_mean_ua_sigma"] == 0.0


@pytest.mark.parametrize("make, message", [
    (lambda folder: _run(folder / "run_0", {}, "1.9\n"),            "1 values for 2 variables"),
    (lambda folder: _run(folder / "run_0", {}, "1.9 2.1 2.0\n"),    "3 values for 2 variables"),
    (lambda folder: _run(folder / "run_0", {}, "1.9 x\n"),          "a value is not a number"),
    (lambda folder: folder.mkdir(),                                 "no runs"),
    (lambda folder: _run(folder / "run_0", {}, None),               "0 result files"),
], ids=["fewer", "more", "word", "no_runs", "no_data"])
def test_collect_of_a_bad_run_gives_its_reason(tmp_path, make, message):
    make(tmp_path / "dc")
    found, errors = datasheet.collect(_sheet(dc=NGSPICE_DC), tmp_path)
    assert "dc" not in found
    assert message in errors["dc"]


def test_collect_of_a_run_with_two_result_files_gives_its_reason(tmp_path):
    _run(tmp_path / "dc" / "run_0", {}, "1.9 2.1\n")
    (tmp_path / "dc" / "run_0" / "tb_dc_1.data").write_text("1.9 2.1\n")
    found, errors = datasheet.collect(_sheet(dc=NGSPICE_DC), tmp_path)
    assert "dc" not in found
    assert "2 result files, expected one" in errors["dc"]


def test_collect_gives_the_figures_message_of_a_run_without_results(tmp_path):
    _run(tmp_path / "dc" / "run_0", {}, None)
    (tmp_path / "dc" / "run_0" / "ngspice.out").write_text(
        "note: no figure\nfigures.py: bench dc gives no figure settle_pct\n")
    _, errors = datasheet.collect(_sheet(dc=NGSPICE_DC), tmp_path)
    assert "figures.py: bench dc gives no figure settle_pct" in errors["dc"]


def test_collect_leaves_the_layout_figure_out(tmp_path):
    found, errors = datasheet.collect(_sheet(area="magic_area"), tmp_path)
    assert found == {}
    assert "magic_area is not run" in errors["area"]


# ------------------------------------------------------------------------------
# Engines missing from the machine
# ------------------------------------------------------------------------------

def test_cace_missing_names_the_ngspice_engine(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(sys, "executable", str(tmp_path / "bin" / "python"))
    with pytest.raises(DatasheetError, match="--engine ngspice"):
        datasheet.cace_command()


def test_ngspice_missing_is_named(tmp_path, monkeypatch, small):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(DatasheetError, match="ngspice is not on PATH"):
        datasheet.run_ngspice(small, tmp_path / "out", 1)


def test_xschem_missing_is_named(tmp_path, monkeypatch, small):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(DatasheetError, match="xschem is not on PATH"):
        datasheet.run_ngspice(small, tmp_path / "out", 1)
    assert not (tmp_path / "out").exists()
