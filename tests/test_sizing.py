# ==============================================================================
# test_sizing.py    Sizing rules against hand values and the tables
# ==============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from jolt_bias import devices, kit, sizing
from jolt_bias.sizing import SizingError

SIZED = Path(__file__).resolve().parents[1] / "designs" / "dvbe_bias" / "sized.toml"


@pytest.fixture(scope="module")
def tables():
    return devices.Tables(devices.TABLE_DIR)


# ------------------------------------------------------------------------------
# dVbe spread and HBT count
# ------------------------------------------------------------------------------

def test_dvbe_sigma_of_eight_and_sixty_four_units():
    hand = math.sqrt(0.1 ** 2 / 8 + 0.1 ** 2 / 64) / math.log(8)
    assert sizing.dvbe_sigma(8, 8) == pytest.approx(hand, rel=1e-12)
    assert round(sizing.dvbe_sigma(8, 8) * 100, 2) == 1.80


def test_choose_hbt_units_for_two_percent():
    assert sizing.choose_hbt_units(0.02, 8, 64) == 8


def test_limit_just_below_eight_units_gives_twelve():
    limit = sizing.dvbe_sigma(8, 8) * (1 - 1e-9)
    assert sizing.choose_hbt_units(limit, 8, 64) == 12


def test_limit_exactly_at_eight_units_gives_eight():
    assert sizing.choose_hbt_units(sizing.dvbe_sigma(8, 8), 8, 64) == 8


def test_impossible_limit_fails():
    with pytest.raises(SizingError, match="no Q1 count up to 64"):
        sizing.choose_hbt_units(0.001, 8, 64)


# ------------------------------------------------------------------------------
# Forcing pair
# ------------------------------------------------------------------------------

def test_forcing_pair_of_the_design_area_keeps_l_in_the_model_range():
    assert sizing.forcing_pair(108) == (10.8, 10.0)


def test_forcing_pair_below_the_length_cap_keeps_its_aspect():
    assert sizing.forcing_pair(27) == (3.0, 9.0)


def test_forcing_pair_just_past_the_length_cap():
    # sqrt(3 * 34) = 10.1 um is cut to 10 um
    assert sizing.forcing_pair(34) == (3.4, 10.0)


def test_forcing_pair_rounds_to_a_tenth():
    width, length = sizing.forcing_pair(20)
    assert length == 7.7
    assert width == 2.6


def test_forcing_sigma_by_hand():
    # sqrt(2) * 7 mV / sqrt(108 um2) / 55.045 mV
    hand = 1.41421356 * 7e-3 / 10.3923048 / 55.045e-3
    assert sizing.forcing_sigma(6.0, 18.0, 55.045e-3) == pytest.approx(hand, rel=1e-6)
    assert sizing.forcing_sigma(6.0, 18.0, 55.045e-3) == pytest.approx(0.01731, abs=5e-6)


# ------------------------------------------------------------------------------
# Start-up trip margin
# ------------------------------------------------------------------------------

def test_trip_just_inside_the_margin_passes():
    assert sizing.check_trip(3.001e-7, 1e-7, 3.0) == pytest.approx(3.001)


def test_trip_exactly_at_the_margin_passes():
    assert sizing.check_trip(3e-7, 1e-7, 3.0) == pytest.approx(3.0)


def test_trip_just_past_the_margin_fails():
    with pytest.raises(SizingError, match="below the margin 3"):
        sizing.check_trip(2.999e-7, 1e-7, 3.0)


@pytest.mark.parametrize("ip_min, weak_max", [
    (0.0, 1e-7), (3e-7, 0.0), (-3e-7, 1e-7), (3e-7, -1e-7),
    (math.nan, 1e-7), (3e-7, math.nan), (math.inf, 1e-7), (None, 1e-7), (True, 1e-7),
], ids=["ip_zero", "weak_zero", "ip_negative", "weak_negative", "ip_nan", "weak_nan",
        "ip_inf", "ip_none", "ip_bool"])
def test_trip_of_bad_currents_fails(ip_min, weak_max):
    with pytest.raises(SizingError, match="not a positive current"):
        sizing.check_trip(ip_min, weak_max, 3.0)


# ------------------------------------------------------------------------------
# R1 strips
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", [5e3, 50e3, 110091.0, 300e3])
def test_r1_strips_meet_the_target(tables, target):
    count, length = sizing.r1_strips(tables, target, 27)
    assert 5.0 <= length <= sizing.STRIP_L_MAX_UM
    resistance = count * tables.rppd_r(sizing.STRIP_W_UM, length, 27, "typ")
    assert resistance == pytest.approx(target, rel=0.005)


def test_r1_strips_of_the_design(tables):
    sized = tomllib.loads(SIZED.read_text())["sized"]
    count, length = sizing.r1_strips(tables, sized["r1_ohm"], 27)
    assert (count, length) == (sized["r1_strips"], sized["r1_strip_l_um"])


def test_r1_of_the_shortest_strip_passes(tables):
    shortest = tables.rppd_r(sizing.STRIP_W_UM, 5.0, 27, "typ")
    assert sizing.r1_strips(tables, shortest, 27) == (1, 5.0)


def test_r1_just_below_the_shortest_strip_fails(tables):
    shortest = tables.rppd_r(sizing.STRIP_W_UM, 5.0, 27, "typ")
    with pytest.raises(SizingError, match="shorter than the 5 um"):
        sizing.r1_strips(tables, shortest * 0.999, 27)


# ------------------------------------------------------------------------------
# Weak stack
# ------------------------------------------------------------------------------

def test_weak_stack_lines_chain_the_devices():
    assert sizing.weak_stack_lines(3).splitlines() == [
        "XW0 wg vdd s1 0 sg13_hv_nmos w=0.3u l=10u ng=1 m=1",
        "XW1 s1 vdd s2 0 sg13_hv_nmos w=0.3u l=10u ng=1 m=1",
        "XW2 s2 vdd 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 m=1",
    ]


def test_weak_stack_of_one_device():
    assert sizing.weak_stack_lines(1, w_um=0.5, l_um=2, top="x") == (
        "XW0 x vdd 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1")


def test_weak_mirror_has_its_ratio_of_diode_units():
    lines = sizing.weak_mirror_lines("dm").splitlines()
    assert len(lines) == sizing.WEAK_MIRROR_RATIO + 1
    assert all(line.split()[1:4] == ["wg", "wg", "vdd"] for line in lines[:-1])
    assert lines[-1].split()[:4] == ["XWM1", "dm", "wg", "vdd"]


def test_weak_mirror_onto_d_has_one_output_unit_for_each_sink_unit():
    lines = sizing.weak_mirror_lines("dm", outputs=sizing.DETECTOR_UNITS).splitlines()
    outputs = [line.split()[:4] for line in lines[sizing.WEAK_MIRROR_RATIO:]]
    assert outputs == [[f"XWM{unit}", "dm", "wg", "vdd"]
                       for unit in range(1, sizing.DETECTOR_UNITS + 1)]
    sinks = [line for line in sizing.detector_lines().splitlines() if line.startswith("XMS")]
    assert len(sinks) == sizing.DETECTOR_UNITS


def test_pct_capacitor_side_by_hand():
    # 110 fC over 50 mV is 2.2 pF, 1466.7 um2 at 1.5 fF/um2, a side of 38.30 um
    assert sizing.pct_capacitor_side(110e-15) == pytest.approx(38.3)
    assert sizing.mim_capacitance(38.3) * 1e12 == pytest.approx(2.2003, abs=1e-4)


def test_pct_capacitor_side_rounds_up():
    side = sizing.pct_capacitor_side(110.1e-15)
    assert side == pytest.approx(38.4)
    assert 110.1e-15 / sizing.mim_capacitance(side) < sizing.PCT_LIFT_V


@pytest.mark.parametrize("charge", [0.0, -1e-15, float("nan")])
def test_pct_capacitor_of_no_charge_fails(charge):
    with pytest.raises(SizingError, match="not positive"):
        sizing.pct_capacitor_side(charge)


def test_detector_crossing_inside_the_budget():
    assert sizing.crossing_margin(1.99e-6) == pytest.approx(0.01)


def test_detector_crossing_just_past_the_budget_is_negative():
    assert sizing.crossing_margin(2.01e-6) == pytest.approx(-0.01)


@pytest.mark.parametrize("value", [0.0, float("nan"), -1e-7])
def test_detector_crossing_of_no_time_fails(value):
    with pytest.raises(SizingError, match="not a positive time"):
        sizing.crossing_margin(value)


def test_weak_stack_current_matches_the_sized_record(tmp_path):
    sized = tomllib.loads(SIZED.read_text())["sized"]
    process_kit = kit.find()
    run = devices.Run(
        "weak_tt", "weak_stack.sp",
        {"libraries": process_kit.mos_hv.line("tt"), "temperatures": "27", "supplies": "3.3",
         "v_detector": f"{sizing.DETECTOR_HOLD_V:g}",
         "stack": sizing.weak_stack_lines(sized["weak_count"]),
         "mirror": sizing.weak_mirror_lines()},
        ("t_c", "vdd_v", "weak_a"))
    rows, _ = devices.run_deck(process_kit, run, tmp_path)
    assert len(rows) == 1
    assert abs(rows[0]["weak_a"]) * 1e9 == pytest.approx(sized["weak_typ_na"], rel=0.01)


# ------------------------------------------------------------------------------
# Leg units
# ------------------------------------------------------------------------------

def test_leg_pair_sigma_by_hand():
    # gm/ID 9 /V, 4.5 mV um and 0.4 % um over three units of 7.7 x 6.3 um
    area = 3 * 7.7 * 6.3
    hand = math.sqrt(2 / area) * math.sqrt((9 * 4.5e-3) ** 2 + 4e-3 ** 2)
    assert sizing.leg_pair_sigma(9, area) == pytest.approx(hand)
    assert sizing.leg_pair_sigma(9, area) == pytest.approx(0.00475, abs=5e-5)


def test_leg_pair_sigma_of_no_area_fails():
    with pytest.raises(SizingError, match="not positive"):
        sizing.leg_pair_sigma(9, 0)


def test_size_leg_unit_of_the_design():
    width, sigma, spare = sizing.size_leg_unit(devices.Tables(), 2e-6 / 3, 3, 0.005, 0.5, 85)
    assert width == 7.7
    assert sigma <= 0.005
    assert spare >= sizing.HEADROOM_SPARE_V - 1e-9


def test_size_leg_unit_just_past_the_sigma_limit_grows():
    tables = devices.Tables()
    width, sigma, _ = sizing.size_leg_unit(tables, 2e-6 / 3, 3, 0.005, 0.5, 85)
    wider, _, _ = sizing.size_leg_unit(tables, 2e-6 / 3, 3, sigma * 0.999, 0.5, 85)
    assert wider > width


def test_size_leg_unit_without_headroom_fails():
    with pytest.raises(SizingError, match="headroom"):
        sizing.size_leg_unit(devices.Tables(), 2e-6 / 3, 3, 0.005, 0.2, 85)


# ------------------------------------------------------------------------------
# Rows of the detector and NC decks
# ------------------------------------------------------------------------------

def test_positive_rows_keeps_the_one_row_of_each_run():
    rows = sizing._positive_rows({"typ": 0, "least": 0},
                                 [([{"t": 1.0}], None), ([{"t": 2.0}], None)], "NC", ("t",), "x")
    assert rows == {"typ": {"t": 1.0}, "least": {"t": 2.0}}


@pytest.mark.parametrize("rows, message", [
    ([], "NC run typ returned 0 rows"),
    ([{"t": 1.0}, {"t": 2.0}], "NC run typ returned 2 rows"),
    ([{"t": 0.0}], "t = 0, NC did not settle"),
    ([{"t": -1e-6}], "t = -1e-06, NC did not settle"),
    ([{"t": float("nan")}], "t = nan, NC did not settle"),
])
def test_positive_rows_refuses_a_missing_or_bad_row(rows, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing._positive_rows({"typ": 0}, [(rows, None)], "NC", ("t",), "NC did not settle")
