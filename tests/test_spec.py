# ==============================================================================
# test_spec.py    Tests of the specification reader
# ==============================================================================

import dataclasses
from pathlib import Path

import pytest

from jolt_bias import JoltError, spec

CASES  = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parent.parent / "designs" / "dvbe_bias" / "spec.toml"


# ------------------------------------------------------------------------------
# Good specifications
# ------------------------------------------------------------------------------

def test_design_spec_loads():
    design = spec.load(DESIGN)
    assert design.block.name == "dvbe_bias"
    assert design.block.kit == "ihp-sg13g2"
    assert design.supply.vdd_nom == 3.3
    assert design.ptat.hbt_ratio == 8
    assert design.legs.count == 12
    assert design.legs.tac_units == 4
    assert design.startup.weak_current_na == 50.0


def test_good_case_loads_with_types():
    design = spec.load(CASES / "spec_good.toml")
    assert design.path == CASES / "spec_good.toml"
    assert isinstance(design.temperature.min, float)
    assert design.temperature.min == -40.0
    assert isinstance(design.ptat.forcing_area_um2, float)
    assert isinstance(design.ptat.q1_units, int)


def test_values_at_their_limits_load():
    design = spec.load(CASES / "spec_edges.toml")
    assert design.ptat.hbt_ratio == 2
    assert design.ptat.q1_units == 1
    assert design.legs.count == 1
    assert design.legs.tac_units == 4
    assert design.supply.vdd_min == design.supply.vdd_max == 3.3
    assert design.legs.compliance_min == 0.0


def test_spec_is_frozen():
    design = spec.load(CASES / "spec_good.toml")
    with pytest.raises(dataclasses.FrozenInstanceError):
        design.legs.count = 2


# ------------------------------------------------------------------------------
# Bad specifications
# ------------------------------------------------------------------------------

BAD_CASES = {
    # case                          expected words in the message
    "missing_field":                "missing field ptat.hbt_ratio",
    "missing_section":              "missing section [startup]",
    "empty":                        "missing section [block]",
    "garbled":                      "not valid TOML",
    "unknown_field":                "unknown field legs.curent_ua",
    "unknown_section":              "unknown section [ldo]",
    "section_value":                "[supply] must be a table",
    "current_string":               "legs.current_ua must be a number",
    "count_float":                  "legs.count must be an integer",
    "vdd_bool":                     "supply.vdd_nom must be a number",
    "sigma_nan":                    "ptat.delta_vbe_sigma must be finite",
    "empty_name":                   "block.name must not be empty",
    "kit_number":                   "block.kit must be a string",
    "negative_current":             "legs.current_ua must be greater than 0",
    "zero_branch_current":          "ptat.branch_current_ua must be greater than 0",
    "count_zero":                   "legs.count must be at least 1",
    "q1_units_zero":                "ptat.q1_units must be at least 1",
    "ratio_one":                    "ptat.hbt_ratio must be at least 2",
    "forcing_area_zero":            "ptat.forcing_area_um2 must be greater than 0",
    "vbe_sigma_zero":               "ptat.delta_vbe_sigma must be greater than 0",
    "mismatch_sigma_one":           "legs.mismatch_sigma must be below 1",
    "weak_current_zero":            "startup.weak_current_na must be greater than 0",
    "trip_margin_one":              "startup.trip_margin must be greater than 1",
    "vdd_min_zero":                 "supply.vdd_min must be greater than 0",
    "compliance_negative":          "legs.compliance_min must be at least 0",
    "absolute_zero":                "temperature.min must be greater than -273.15",
    "vdd_min_above_max":            "supply.vdd_min (3.61) must be at most supply.vdd_nom",
    "vdd_min_above_nom":            "supply.vdd_min (3.31) must be at most supply.vdd_nom",
    "vdd_nom_above_max":            "supply.vdd_nom (3.61) must be at most supply.vdd_max",
    "temperature_min_above_nom":    "temperature.min (28.0) must be at most temperature.nom",
    "temperature_nom_above_max":    "temperature.nom (86.0) must be at most temperature.max",
    "temperature_reversed":         "temperature.min (85.0) must be at most temperature.nom",
    "compliance_equal":             "legs.compliance_min (2.5) must be below legs.compliance_max",
    "compliance_above_supply":      "legs.compliance_max (3.0) must be below supply.vdd_min",
    "trip_high":                    "startup.weak_current_na times startup.trip_margin",
    "nokit":                        "block.kit 'nokit' cannot be used",
    "q3_units_zero":                "ctat.q3_units must be at least 1",
    "ctat_current_zero":            "ctat.current_ua must be greater than 0",
    "mix_passes_zero":              "mix.passes must be at least 1",
    "units_zero":                   "legs.units must be at least 1",
    "missing_ctat":                 "missing section [ctat]",
}


@pytest.mark.parametrize("case, words", sorted(BAD_CASES.items()))
def test_bad_case_fails_naming_cause(case, words):
    path = CASES / f"spec_{case}.toml"
    assert path.is_file()
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert words in message


def test_every_case_file_is_listed():
    listed = {"good", "edges"} | set(BAD_CASES)
    present = {path.stem.removeprefix("spec_") for path in CASES.glob("spec_*.toml")}
    assert present == listed


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(spec.SpecError, match="absent.toml: file not found"):
        spec.load(path)


def test_folder_instead_of_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot be read"):
        spec.load(tmp_path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00[block]\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(path)


def test_nokit_message_names_the_kit_folder():
    with pytest.raises(spec.SpecError) as caught:
        spec.load(CASES / "spec_nokit.toml")
    assert "kit nokit is not installed under" in str(caught.value)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spec.SpecError, match="PDK_ROOT is not set"):
        spec.load(CASES / "spec_good.toml")


def test_spec_error_is_a_jolt_error():
    assert issubclass(spec.SpecError, JoltError)
