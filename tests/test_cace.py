# ==============================================================================
# test_cace.py    CACE datasheet and corner files from the limits
# ==============================================================================

import re
from pathlib import Path

import pytest
import yaml

from jolt_bias import bench, cace, measure
from jolt_bias.cace import CaceError

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "dvbe_bias.limits.toml"
NETLIST = ROOT / "netlist" / "dvbe_bias.spice"
SHEET   = ROOT / "cace" / "dvbe_bias.yaml"
CASES   = Path(__file__).parent / "cases" / "cace"
HEADERS = Path(__file__).parent / "fixtures" / "signoff_headers"
SOURCE  = "build/dvbe_bias/circuit.json"
SCRIPT  = "sample_statistics.py"
UNBUILT = ("output_crosstalk",)
LEFT    = "Rows without a testbench yet, left out of this datasheet: "


@pytest.fixture(scope="module")
def limits():
    return cace.read_limits(LIMITS)


@pytest.fixture(scope="module")
def ports():
    return measure.read_subckt(NETLIST.read_text(), "dvbe_bias")["ports"]


@pytest.fixture(scope="module")
def sheet(limits, ports):
    return cace.datasheet(limits, "dvbe_bias", ports, SOURCE)


def _row(limits, name):
    return next(row for row in limits["rows"] if row["name"] == name)


def _parameter(limits, row):
    return cace.parameter(row, limits["corners"], "dvbe_bias", True)


def _built(limits):
    return [row for row in limits["rows"] if row["name"] not in UNBUILT]


def _results(param):
    config = param["tool"]["ngspice"]
    return list(config["variables"]) + list(config.get("script_variables") or [])


# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------

def test_limits_file_gives_every_corner_and_row(limits):
    assert [corner["name"] for corner in limits["corners"]] == [
        "tt", "slow_cold", "fast_hot", "slow_lowres", "fast_highres"]
    rows = re.findall(r"^\[\[spec\]\]\s*\nname\s*=\s*\"(\w+)\"", LIMITS.read_text(), re.MULTILINE)
    assert len(rows) == 23
    assert rows[20:21] == list(UNBUILT)
    assert [row["name"] for row in limits["rows"]] == rows


@pytest.mark.parametrize("name, message", [
    ("absent.toml",        "cannot be read"),
    ("garbled.toml",       "not TOML"),
    ("no_rows.toml",       r"no \[\[corner\]\] or no \[\[spec\]\]"),
    ("no_figure.toml",     r"a \[\[spec\]\] row has no figure"),
    ("no_bounds.toml",     "row leg_current_min has no min and no max"),
    ("corner_no_vdd.toml", "corner tt has no vdd"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(CaceError, match=message):
        cace.read_limits(CASES / name)


# ------------------------------------------------------------------------------
# Corner files against signoff's headers
# ------------------------------------------------------------------------------

def _sections(text):
    """(library file name, section) of each .lib line, and the supply."""
    pairs = {(Path(words[1]).name, words[2]) for words in
             (line.split() for line in text.splitlines()) if words[:1] == [".lib"]}
    supply = [float(line.split("=")[1]) for line in text.splitlines()
              if line.startswith(".param vdd=")]
    return pairs, supply


@pytest.mark.parametrize("header, corner, mismatch", [
    ("dc_slow_cold_temp_-40.spice",              "slow_cold", False),
    ("mismatch_tt_sample_1.spice",               "tt",        True),
    ("mismatch_fast_hot_temp_85_sample_1.spice", "fast_hot",  True),
])
def test_corner_file_holds_the_sections_of_signoff(limits, header, corner, mismatch):
    found = next(item for item in limits["corners"] if item["name"] == corner)
    written, supply = _sections(cace.corner_text(found, mismatch))
    expected, expected_supply = _sections((HEADERS / header).read_text())
    assert len(expected) == 6
    assert written == expected
    assert supply == expected_supply == [found["vdd"]]


def test_corner_file_includes_the_bondpad_library(limits):
    for corner in limits["corners"]:
        for mismatch in (False, True):
            assert ".include sg13g2_bondpad.lib\n" in cace.corner_text(corner, mismatch)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_every_row_with_a_testbench_is_a_parameter(limits, sheet):
    assert list(sheet["parameters"]) == [row["name"] for row in _built(limits)]


def test_spec_keys_are_results_of_their_tool(sheet):
    for name, param in sheet["parameters"].items():
        if param["tool"] == "magic_area":
            assert list(param["spec"]) == ["area"], name
        else:
            assert set(param["spec"]) <= set(_results(param)), name


def test_bounds_equal_the_row_limits(limits, sheet):
    for row in _built(limits):
        spec = sheet["parameters"][row["name"]]["spec"]
        for key, entry in (("min", "minimum"), ("max", "maximum")):
            found = [bounds[entry]["value"] for bounds in spec.values() if entry in bounds]
            assert found == ([row[key]] if key in row else []), (row["name"], entry)


def test_row_with_both_limits(sheet):
    assert sheet["parameters"]["tac_current_min"]["spec"] == {
        "tac_min_ua": {"minimum": {"value": 0.561}, "maximum": {"value": 0.759}}}


def test_row_with_only_a_maximum(sheet):
    assert sheet["parameters"]["leg_current_max"]["spec"] == {
        "leg_max_ua": {"maximum": {"value": 2.3}}}


def test_monte_carlo_rows_collate_their_samples(limits, sheet):
    sampled = [row for row in limits["rows"] if "samples" in row]
    assert [row["name"] for row in sampled] == [
        "leg_mismatch", "leg_current_random", "leg_current_spread"]
    for row in sampled:
        param = sheet["parameters"][row["name"]]
        assert param["conditions"]["iterations"] == {
            "minimum": 1, "maximum": row["samples"], "step": "linear", "stepsize": 1}
        config = param["tool"]["ngspice"]
        assert config["collate"] == "iterations"
        assert config["script"] == SCRIPT
        assert config["template"] == "tb_mismatch.sch"


def test_spread_row_bounds_mean_minus_and_plus_three_sigma(sheet):
    param = sheet["parameters"]["leg_current_spread"]
    assert param["spec"] == {
        "leg_mean_ua_minus_3sigma": {"minimum": {"value": 1.7}},
        "leg_mean_ua_plus_3sigma":  {"maximum": {"value": 2.3}},
    }
    assert param["conditions"]["corner"] == {"enumerate": ["slow_cold", "fast_hot"]}


def test_other_monte_carlo_rows_judge_sigma_and_sigma_over_mean(sheet):
    assert sheet["parameters"]["leg_mismatch"]["spec"] == {
        "leg_delta_pct_sigma": {"maximum": {"value": 1.0}}}
    assert sheet["parameters"]["leg_current_random"]["spec"] == {
        "leg_mean_ua_sigma_over_mean": {"maximum": {"value": 0.02}}}
    assert sheet["parameters"]["leg_mismatch"]["conditions"]["corner"] == {"enumerate": ["tt"]}


def test_row_with_corners_enumerates_only_those(limits):
    row = dict(_row(limits, "leg_current_min"), corners=["slow_cold", "fast_hot"])
    assert _parameter(limits, row)["conditions"]["corner"] == {
        "enumerate": ["slow_cold", "fast_hot"]}


def test_area_row_uses_magic_area(sheet):
    param = sheet["parameters"]["area"]
    assert param["tool"] == "magic_area"
    assert param["spec"] == {"area": {"maximum": {"value": 40000}}}
    assert "conditions" not in param


def test_rows_at_temperatures_enumerate_them(limits, sheet):
    for row in _built(limits):
        if "temp" in row.get("at", {}):
            conditions = sheet["parameters"][row["name"]]["conditions"]
            assert conditions["temperature"] == {"enumerate": row["at"]["temp"]}, row["name"]
    row = dict(_row(limits, "supply_current"), at={"temp": [85]})
    assert _parameter(limits, row)["conditions"]["temperature"] == {"enumerate": [85]}


def test_startup_rows_enumerate_every_start_case(sheet):
    conditions = sheet["parameters"]["startup_settling"]["conditions"]
    assert conditions["case"] == {
        "enumerate": ["ramp_1u", "ramp_5u", "ramp_10u", "ramp_100u", "zero", "zero_dlow",
                      "brown_2v0", "brown_0v3"]}


@pytest.mark.parametrize("name", ["startup_current_min", "startup_current_max",
                                  "startup_settling", "hbt_vce_startup"])
def test_every_startup_row_runs_the_brown_out_cases(limits, name):
    param = _parameter(limits, _row(limits, name))
    assert param["conditions"]["case"] == {"enumerate": list(bench.BENCHES["startup"])}
    assert {"brown_2v0", "brown_0v3"} <= set(param["conditions"]["case"]["enumerate"])
    assert param["tool"]["ngspice"]["template"] == "tb_startup.sch"


@pytest.mark.parametrize("name, change, message", [
    ("leg_current_min", {"corners": ["nocorner"]},       "unknown corner nocorner"),
    ("leg_mismatch",    {"statistic": "median"},         "statistic median is not drawn"),
    ("leg_current_min", {"figure": "loop.ctat_pm_deg"},  "no testbench runs bench loop"),
    ("leg_current_min", {"figure": "dc.leg_spread_ua"},  "tb_dc does not print leg_spread_ua"),
    ("leg_current_min", {"at": {"vdd": [3.0]}},          "condition vdd is not drawn"),
])
def test_bad_row_fails(limits, name, change, message):
    with pytest.raises(CaceError, match=message):
        _parameter(limits, dict(_row(limits, name), **change))


def test_no_parameter_carries_a_unit(limits, sheet):
    for row in _built(limits):
        param = sheet["parameters"][row["name"]]
        assert "unit" not in param, row["name"]
        if row.get("unit"):
            assert param["display"].endswith(f"({row['unit']})"), row["name"]


# ------------------------------------------------------------------------------
# Rows without a testbench
# ------------------------------------------------------------------------------

def _table(limits, *rows):
    return {"corners": limits["corners"], "rows": list(rows)}


def _sheet(table, ports):
    return cace.datasheet(table, "dvbe_bias", ports, SOURCE)


def _unbuilt(limits, name):
    return dict(_row(limits, name), figure="crosstalk.leg_disturb_pct")


@pytest.mark.parametrize("figure, left_out", [
    ("supply_step.leg_disturb_pct", False),
    ("crosstalk.leg_disturb_pct",   True),
    ("loop.ctat_pm_deg",            True),
    ("dc.leg_min_ua",               False),
    ("dc.leg_spread_ua",            False),
    ("dvbe_bias.area_um2",          False),
    ("dvbe_bias.perimeter_um",      False),
    ("other_cell.area_um2",         False),
    ("crosstalk",                   False),
    ("crosstalk.",                  False),
    (".leg_disturb_pct",            False),
])
def test_only_a_bench_without_a_testbench_leaves_a_row_out(figure, left_out):
    row = {"name": "row", "figure": figure, "max": 1.0}
    assert cace.has_no_testbench(row, "dvbe_bias") is left_out


def test_locked_sheet_names_its_unbuilt_rows_in_table_order(sheet):
    assert not set(UNBUILT) & set(sheet["parameters"])
    assert sheet["description"] == (
        f"dvbe_bias bias block, generated by jolt_bias.cace (jolt-bias views) from {SOURCE}. "
        f"{LEFT}output_crosstalk.")


def test_sheet_without_unbuilt_rows_keeps_its_one_sentence(limits, ports):
    sheet = _sheet(_table(limits, *_built(limits)), ports)
    assert sheet["description"] == (
        f"dvbe_bias bias block, generated by jolt_bias.cace (jolt-bias views) from {SOURCE}")
    assert list(sheet["parameters"]) == [row["name"] for row in _built(limits)]


def test_row_on_an_unbuilt_bench_is_left_out_and_named(limits, ports):
    table = _table(limits, _row(limits, "leg_current_min"), _unbuilt(limits, "leg_current_max"))
    sheet = _sheet(table, ports)
    assert list(sheet["parameters"]) == ["leg_current_min"]
    assert sheet["description"].startswith(f"dvbe_bias bias block, generated by jolt_bias.cace "
                                           f"(jolt-bias views) from {SOURCE}. ")
    assert sheet["description"].endswith(f"{LEFT}leg_current_max.")


def test_two_unbuilt_rows_are_named_in_table_order(limits, ports):
    table = _table(limits, _row(limits, "output_crosstalk"), _row(limits, "leg_current_min"),
                   _unbuilt(limits, "supply_step_disturbance"))
    sheet = _sheet(table, ports)
    assert list(sheet["parameters"]) == ["leg_current_min"]
    assert sheet["description"].endswith(f"{LEFT}output_crosstalk, supply_step_disturbance.")


def test_sheet_of_only_unbuilt_rows_writes_its_other_fields(limits, ports, sheet):
    only = _sheet(_table(limits, _unbuilt(limits, "supply_step_disturbance"),
                         *(_row(limits, name) for name in UNBUILT)), ports)
    assert only["parameters"] == {}
    assert only["description"].endswith(f"{LEFT}supply_step_disturbance, output_crosstalk.")
    for key in ("name", "PDK", "cace_format", "paths", "pins", "default_conditions"):
        assert only[key] == sheet[key], key
    assert yaml.safe_load(cace.yaml_text(only)) == only


def test_writer_of_only_unbuilt_rows_writes_a_datasheet(limits, ports, tmp_path):
    corners = LIMITS.read_text().split("# Output legs")[0]
    source = tmp_path / "limits.toml"
    source.write_text(corners + '[[spec]]\nname = "output_crosstalk"\n'
                                'figure = "crosstalk.leg_disturb_pct"\nmax = 1.0\n')
    written = cace.write(source, "dvbe_bias", ports, tmp_path / "cace", SOURCE)
    sheet = yaml.safe_load(written[-1].read_text())
    assert sheet["parameters"] == {}
    assert sheet["description"].endswith(f"{LEFT}output_crosstalk.")
    assert len(written) == 2 * len(limits["corners"]) + 1


@pytest.mark.parametrize("name, change, message", [
    ("supply_step_disturbance", {"figure": "tac_step.leg_disturb_ua"},
     "tb_tac_step does not print leg_disturb_ua"),
    ("supply_step_disturbance", {"figure": "dvbe_bias.perimeter_um"},
     "no testbench runs bench dvbe_bias"),
    ("area",                    {"figure": "other_cell.area_um2"},
     "no testbench runs bench other_cell"),
    ("supply_step_disturbance", {"figure": "crosstalk"},
     "no testbench runs bench crosstalk"),
    ("supply_step_disturbance", {"figure": "supply_step.leg_disturb_ua"},
     "tb_supply_step does not print leg_disturb_ua"),
    ("supply_step_disturbance", {"corners": ["nocorner"]},
     "row supply_step_disturbance: unknown corner nocorner"),
    ("output_crosstalk",        {"at": {"vdd": [3.0]}},
     "row output_crosstalk: condition vdd is not drawn"),
    ("output_crosstalk",        {"samples": 100, "statistic": "median"},
     "row output_crosstalk: statistic median is not drawn"),
])
def test_bad_row_still_fails_the_datasheet(limits, ports, name, change, message):
    table = _table(limits, _row(limits, "leg_current_min"), dict(_row(limits, name), **change))
    with pytest.raises(CaceError, match=message):
        _sheet(table, ports)


# ------------------------------------------------------------------------------
# YAML text
# ------------------------------------------------------------------------------

NESTED = {
    "name":    "dvbe_bias",
    "text":    "a: b",
    "words":   ["null", "-40", "true", "x y", "plain"],
    "numbers": [-40, 27, 85, 0.561, 2.244],
    "float":   3.036,
    "int":     40000,
    "empty":   {},
    "none":    None,
    "flag":    True,
    "pins": [
        {"name": "VDD", "Vmin": 3.0, "Vmax": 3.6, "tags": ["power", "inout"]},
        {"name": "OUT1", "limits": {"minimum": {"value": 1.7}}},
    ],
    "deep": {"a": {"b": [{"c": [1, 2], "d": {"e": "-"}}]}},
}


def test_yaml_text_loads_back_as_the_same_value():
    assert yaml.safe_load(cace.yaml_text(NESTED)) == NESTED


def _round_trip(value):
    return yaml.safe_load(cace.yaml_text({"key": value, value or "blank": 1}))


@pytest.mark.parametrize("value", ["yes", "Null", "TRUE", "~", "1e3", "", "#x", "x #y"])
def test_yaml_text_quotes_words_that_yaml_reads_otherwise(value):
    assert _round_trip(value) == {"key": value, value or "blank": 1}


@pytest.mark.parametrize("value", ["on", "off", "On", "OFF"])
def test_yaml_text_quotes_on_and_off(value):
    assert _round_trip(value) == {"key": value, value: 1}


@pytest.mark.parametrize("value", [1e-6, 1.23456789])
def test_yaml_text_keeps_every_float(value):
    assert yaml.safe_load(cace.yaml_text({"value": value})) == {"value": value}


def test_yaml_text_of_a_scalar_fails():
    with pytest.raises(CaceError, match="cannot write 3"):
        cace.yaml_text(3)


def test_committed_datasheet_is_the_datasheet_of_the_limits(sheet):
    text = SHEET.read_text()
    assert text.startswith("# dvbe_bias.yaml ")
    assert yaml.safe_load(text) == sheet


def test_committed_datasheet_matches_the_limits_apart_from_its_source(limits, ports):
    text = SHEET.read_text()
    source = text.splitlines()[0].split(" from ", 1)[1]
    assert yaml.safe_load(text) == cace.datasheet(limits, "dvbe_bias", ports, source)
