# ==============================================================================
# test_report.py    Budgets of the sizing report
# ==============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from jolt_bias import report
from jolt_bias.report import ReportError


def _device(kind, d, s, ids, gds=1e-9, gm=1e-6, vds=1.0):
    return {"ids": ids, "gm": gm, "gds": gds, "vds": vds,
            "item": {"device": kind, "pins": {"d": d, "g": "G", "s": s, "b": s},
                     "params": {"w_um": 2.0, "l_um": 10.0}}}


def _point(**devices):
    return {"leg": 2e-6, "idd": 10e-6, "v3": 0.6, "mos": devices}


# ------------------------------------------------------------------------------
# Line budget
# ------------------------------------------------------------------------------

def test_line_term_is_gds_over_id_times_drain_share():
    low = _point(XA=_device("sg13_hv_nmos", "N1", "VSS", 1e-6, vds=1.0))
    high = _point(XA=_device("sg13_hv_nmos", "N1", "VSS", 1e-6, gds=2e-8, vds=1.6))
    (term,) = report.line_terms(low, high, 0.6)
    # gds/ID = 0.02 /V, the drain takes the whole step: 2 %/V
    assert term["share"] == pytest.approx(1.0)
    assert term["term"] == pytest.approx(2.0)


def test_line_terms_leave_out_cascodes_small_currents_and_still_drains():
    low = _point(
        XC=_device("sg13_hv_nmos", "N1", "N2", 1e-6, vds=1.0),
        XS=_device("sg13_hv_nmos", "N3", "VSS", 50e-9, vds=1.0),
        XF=_device("sg13_hv_nmos", "N4", "VSS", 1e-6, vds=1.0))
    high = _point(
        XC=_device("sg13_hv_nmos", "N1", "N2", 1e-6, vds=1.6),
        XS=_device("sg13_hv_nmos", "N3", "VSS", 50e-9, vds=1.6),
        XF=_device("sg13_hv_nmos", "N4", "VSS", 1e-6, vds=1.0 + 0.6 * 0.049))
    assert report.line_terms(low, high, 0.6) == []


def test_line_terms_leave_out_the_second_detector_sink():
    low = _point(XMSK=_device("sg13_hv_nmos", "S2", "VSS", 1e-6, vds=1.0),
                 XMB=_device("sg13_hv_nmos", "PC", "VSS", 1e-6, vds=1.0))
    high = _point(XMSK=_device("sg13_hv_nmos", "S2", "VSS", 1e-6, vds=1.6),
                  XMB=_device("sg13_hv_nmos", "PC", "VSS", 1e-6, vds=1.6))
    low["mos"]["XMSK"]["item"]["group"] = high["mos"]["XMSK"]["item"]["group"] = "nsense"
    assert [term["name"] for term in report.line_terms(low, high, 0.6)] == ["XMB"]


@pytest.mark.parametrize("order", [("XA", "XB"), ("XB", "XA")])
def test_line_terms_sort_largest_first_in_both_orders(order):
    gds = {"XA": 1e-8, "XB": 3e-8}
    low = _point(**{name: _device("sg13_hv_pmos", "N", "VDD", 1e-6, vds=-1.0) for name in order})
    high = _point(**{name: _device("sg13_hv_pmos", "N", "VDD", 1e-6, gds=gds[name], vds=-1.6)
                     for name in order})
    assert [term["name"] for term in report.line_terms(low, high, 0.6)] == ["XB", "XA"]


def test_line_terms_missing_device_fails():
    low = _point()
    high = _point(XA=_device("sg13_hv_nmos", "N1", "VSS", 1e-6))
    with pytest.raises(ReportError, match="missing"):
        report.line_terms(low, high, 0.6)


def test_line_terms_of_no_supply_step_fail():
    with pytest.raises(ReportError, match="not positive"):
        report.line_terms(_point(), _point(), 0.0)


# ------------------------------------------------------------------------------
# Supply branches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("XP1", "XP2"), ("XP2", "XP1")])
def test_supply_branches_largest_first_in_both_orders(order):
    current = {"XP1": 1e-6, "XP2": 2e-6}
    point = _point(**{name: _device("sg13_hv_pmos", "N", "VDD", current[name]) for name in order})
    assert [branch["name"] for branch in report.supply_branches(point)] == ["XP2", "XP1"]


def test_supply_branches_count_drains_on_vdd_and_skip_cascodes_and_dummies():
    point = _point(
        XW=_device("sg13_hv_nmos", "VDD", "W1", 5e-8),
        XC=_device("sg13_hv_pmos", "N", "P1_S", 1e-6),
        XD=_device("sg13_hv_pmos", "VDD", "VDD", 0.0))
    assert [branch["name"] for branch in report.supply_branches(point)] == ["XW"]


# ------------------------------------------------------------------------------
# Random error
# ------------------------------------------------------------------------------

def test_pair_sigma_by_hand():
    # gm/ID 10 /V, 4.5 mV um over 20 um2 on each side, 0.4 % um on beta
    hand = math.sqrt((10 * 4.5e-3) ** 2 * (2 / 20) + (4e-3) ** 2 * (2 / 20))
    assert report.pair_sigma(10, "sg13_hv_pmos", 20, 20) == pytest.approx(hand)
    assert report.pair_sigma(10, "sg13_hv_pmos", 20, 20) == pytest.approx(0.01428, abs=1e-5)


def test_pair_sigma_of_zero_area_fails():
    with pytest.raises(ReportError, match="positive"):
        report.pair_sigma(10, "sg13_hv_nmos", 0, 20)


def test_root_sum():
    assert report.root_sum([0.003, 0.004]) == pytest.approx(0.005)


# ------------------------------------------------------------------------------
# Release with D at VSS
# ------------------------------------------------------------------------------

_PRINTED = "zero_dlow_d_cross_us = 0.6\nzero_dlow_after_cross_us = 5.7\nzero_dlow_settle_us = 6.3\n"


def test_start_figures_read_the_dlow_case():
    found = report.start_figures("ileg_min_ua = 1.9\n" + _PRINTED)
    assert found == {"d_cross_us": 0.6, "after_cross_us": 5.7, "settle_us": 6.3}


@pytest.mark.parametrize("printed, message", [
    ("", "printed no zero_dlow_d_cross_us"),
    (_PRINTED.replace("zero_dlow_after_cross_us", "zero_after_cross_us"),
     "printed no zero_dlow_after_cross_us"),
    (_PRINTED.replace("= 6.3", "= 6.3us"), "not a number"),
    (_PRINTED.replace("= 6.3", "= nan"), "zero_dlow_settle_us = nan"),
    (_PRINTED.replace("= 0.6", "= -0.6"), "zero_dlow_d_cross_us = -0.6"),
], ids=["empty", "missing", "garbled", "nan", "negative"])
def test_start_figures_of_a_bad_output_fail(printed, message):
    with pytest.raises(ReportError, match=message):
        report.start_figures(printed)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_start_in_both_orders(order):
    rows = [{"settle_us": 6.4, "where": "slow_cold, -40 C"},
            {"settle_us": 3.9, "where": "tt, 27 C"}][::order]
    assert report.slowest_start(rows)["where"] == "slow_cold, -40 C"


def test_slowest_start_of_no_run_fails():
    with pytest.raises(ReportError, match="no release"):
        report.slowest_start([])


def test_start_terms_without_the_corner_fail_before_running():
    with pytest.raises(ReportError, match="no corner slow_cold"):
        report.start_terms(None, None, [{"name": "tt"}], "unused")


def test_start_limit_is_the_startup_time_row():
    config = Path(__file__).resolve().parents[1] / "signoff" / "dvbe_bias.toml"
    rows = tomllib.loads(config.read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "startup.settle_time_us")
    assert report.START_LIMIT_US == row["max"]


def test_wired_netlist_puts_the_wiring_inside_the_block():
    data = {"name": "blk", "ports": ["VDD", "VSS", "OUT1"],
            "instances": [{"name": "XL1", "device": "sg13_hv_pmos",
                           "pins": {"d": "OUT1", "g": "PG", "s": "VDD", "b": "VDD"},
                           "params": {"w_um": 6.0, "l_um": 6.0, "ng": 1}}]}
    lines = report.wired_netlist(data, "test").splitlines()
    ends = lines.index(".ends")
    assert lines[ends - 2:ends] == ["CWIRE_D D VSS 2.33e-13", "CWIRE_NC NC VSS 1.76e-13"]
    assert lines.index(".subckt blk VDD VSS OUT1") < ends - 2


class _StandInKit:
    model_dir = Path("/nowhere")

    def corner_libs(self, process, res, hbt):
        return [f"* {process} {res} {hbt}"]

    def ngspice_env(self):
        import os
        return {key: value for key, value in os.environ.items()
                if key not in ("PDK_ROOT", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}


class _StandInCircuit:
    def as_dict(self):
        return {"name": "dvbe_bias", "ports": ["VDD", "VSS", "OUT1"], "instances": []}


def test_start_point_whose_runner_fails_names_the_point_and_the_cause(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    with pytest.raises(ReportError, match="release with D at VSS at tt, 27 C: run.py: "):
        report.start_point(_StandInKit(), _StandInCircuit(), corner, 27.0, tmp_path)
