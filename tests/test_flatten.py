# ==============================================================================
# test_flatten.py    Flat netlists and Monte Carlo statistics
# ==============================================================================

import math
from pathlib import Path

import pytest

from jolt_bias import measure
from jolt_bias.measure import MeasureError

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "dvbe_bias.spice"

MIRROR = """\
* mirror.spice    Two-part mirror
.subckt top VDD VSS OUT
xa VDD VSS OUT half
XM0 OUT REF 0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt half VDD VSS O
XM1 O MID VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XR1 MID 0 VSS rppd w=0.5u l=2u m=1 b=0
xk MID vdd kitcell
.ends
"""

FLAT = """\
* flat.spice    One flat part
.subckt flat VDD VSS OUT
XM1 OUT G VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
"""

NESTED = """\
.subckt top VDD VSS OUT
xa VDD VSS OUT mid
.ends
.subckt mid VDD VSS O
xb VDD VSS N1 leaf
XM1 O N1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt leaf VDD VSS P
XM2 P INNER VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def _lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------------------
# flatten()
# ------------------------------------------------------------------------------

def test_two_parts_are_made_flat():
    assert _lines(measure.flatten(MIRROR, "top")) == [
        ".subckt top VDD VSS OUT",
        "Xa_M1 OUT xa_MID VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1",
        "Xa_R1 xa_MID 0 VSS rppd w=0.5u l=2u m=1 b=0",
        "xa_k xa_MID VDD kitcell",
        "XM0 OUT REF 0 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1",
        ".ends",
    ]


def test_flat_netlist_comes_back_unchanged():
    assert measure.flatten(FLAT, "flat") == FLAT


def test_two_levels_of_nesting_are_made_flat():
    assert _lines(measure.flatten(NESTED, "top")) == [
        ".subckt top VDD VSS OUT",
        "Xa_b_M2 xa_N1 xa_xb_INNER VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1",
        "Xa_M1 OUT xa_N1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1",
        ".ends",
    ]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xa VDD VSS OUT half", "xa VDD OUT half"),
     "xa: 2 nets for the 3 ports of half"),
    (lambda text: text.replace("xa VDD VSS OUT half", "xa VDD VSS OUT half m=2"),
     "xa: parameters on a call of subcircuit half"),
    (lambda text: text.replace("xk MID vdd kitcell", "K1 L1 L2 0.9"),
     "element K1 of half cannot be made flat"),
    (lambda text: text.rstrip("\n").rsplit("\n", 1)[0] + "\n",
     "subcircuit half has no .ends"),
    (lambda text: text.replace(".ends\n.subckt half", ".subckt half", 1),
     "subcircuit top has no .ends"),
    (lambda text: text, "no subcircuit nocell in the netlist"),
], ids=["nets", "parameters", "k_line", "last_ends", "first_ends", "no_cell"])
def test_bad_hierarchy_fails(change, message):
    cell = "nocell" if message.startswith("no subcircuit") else "top"
    with pytest.raises(MeasureError, match=message):
        measure.flatten(change(MIRROR), cell)


def test_controlling_nets_of_a_dependent_source_are_mapped():
    text = MIRROR.replace("xk MID vdd kitcell", "E1 MID 0 O VSS 1")
    assert "Ea_1 xa_MID 0 OUT VSS 1" in _lines(measure.flatten(text, "top"))


# ------------------------------------------------------------------------------
# read_subckt()
# ------------------------------------------------------------------------------

def test_read_subckt_reads_the_flat_devices():
    block = measure.read_subckt(MIRROR, "top")
    assert block["ports"] == ["VDD", "VSS", "OUT"]
    assert [(device["name"], device["model"], device["nets"]) for device in block["devices"]] == [
        ("Xa_M1", "sg13_hv_nmos", ["OUT", "xa_MID", "VSS", "VSS"]),
        ("Xa_R1", "rppd", ["xa_MID", "0", "VSS"]),
        ("xa_k", "kitcell", ["xa_MID", "VDD"]),
        ("XM0", "sg13_hv_nmos", ["OUT", "REF", "0", "VSS"]),
    ]


def test_read_subckt_of_the_committed_netlist():
    block = measure.read_subckt(NETLIST.read_text(), "dvbe_bias")
    # 439 devices before issue 21 added the NMOS pass device XMNP, PC's capacitor XCP and
    # the five weak-mirror units into NC
    assert len(block["devices"]) == 446
    assert not any(device["model"].startswith("dvbe_bias") for device in block["devices"])
    assert {device["model"] for device in block["devices"]} <= {
        "sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "cap_cmim"}


# ------------------------------------------------------------------------------
# sample_statistics()
# ------------------------------------------------------------------------------

def test_statistics_of_three_samples():
    # mean 0.1, deviations 0, -0.3 and 0.3, so sigma = sqrt(0.18 / 2) = 0.3
    found = measure.sample_statistics([0.1, -0.2, 0.4])
    assert found == pytest.approx({"sigma": 0.3, "sigma_over_mean": 3.0,
                                   "minus_3sigma": -0.8, "plus_3sigma": 1.0}, abs=1e-12)


def test_statistics_do_not_depend_on_sample_order():
    first = measure.sample_statistics([0.1, -0.2, 0.4])
    assert measure.sample_statistics([0.4, 0.1, -0.2]) == pytest.approx(first, abs=1e-15)


@pytest.mark.parametrize("values, message", [
    ([2.0],            "1 samples, at least 2 are needed"),
    ([],               "0 samples, at least 2 are needed"),
    ([2.0, math.nan],  "a sample is not a finite number"),
    ([2.0, math.inf],  "a sample is not a finite number"),
    ([-1.0, 1.0],      "mean of zero"),
])
def test_bad_samples_fail(values, message):
    with pytest.raises(MeasureError, match=message):
        measure.sample_statistics(values)
