# ==============================================================================
# test_measure.py    Netlist reading, raw files and bench figures
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from jolt_bias import measure
from jolt_bias.measure import MeasureError

CASES = Path(__file__).parent / "cases"

RAW_DECK = """\
tiny divider for the raw-file reader
V1  in   0  pwl(0 0 1u 1)
R1  in   out  1k
R2  out  0    1k
.control
set num_threads=1
set filetype=ascii
tran 0.25u 1u
write tiny.raw
quit
.endc
.end
"""


def _block():
    return measure.read_subckt((CASES / "bench_block.spice").read_text(), "blk")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def test_read_subckt_joins_continuation_lines():
    block = _block()
    assert block["ports"] == ["VDD", "VSS", "OUT1", "OUT2"]
    names = [device["name"] for device in block["devices"]]
    assert names == ["XQ1_1", "XQ1_2", "XQ2_1", "XMI1", "XMP9", "XMI2", "XL1", "XL2"]

    hbt = block["devices"][2]
    assert hbt["model"] == "npn13G2"
    assert hbt["nets"] == ["C", "C", "VSS", "VSS"]
    assert hbt["params"] == {"Nx": "1"}
    injector = block["devices"][5]
    assert injector["params"] == {"w": "1u", "l": "4u", "ng": "1", "m": "1"}


def test_read_subckt_takes_only_the_named_cell():
    block = measure.read_subckt((CASES / "bench_block.spice").read_text(), "other")
    assert block["ports"] == ["VDD", "VSS", "OUT1"]
    assert [device["name"] for device in block["devices"]] == ["XMX"]


def test_read_subckt_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit nocell"):
        measure.read_subckt((CASES / "bench_block.spice").read_text(), "nocell")


def test_read_subckt_without_ends_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        measure.read_subckt((CASES / "bench_no_ends.spice").read_text(), "blk")


def test_read_subckt_line_without_model_fails():
    with pytest.raises(MeasureError, match="without a model"):
        measure.read_subckt((CASES / "bench_no_model.spice").read_text(), "blk")


def test_read_subckt_leading_continuation_fails():
    with pytest.raises(MeasureError, match="continuation line"):
        measure.read_subckt((CASES / "bench_lead_continuation.spice").read_text(), "blk")


def test_hbt_terminals_drop_repeats():
    assert measure.hbt_terminals(_block()) == [("A", "VSS"), ("C", "VSS")]


def test_hbt_terminals_fail_without_hbt():
    block = {"ports": ["VDD"], "devices": [
        {"name": "XM1", "model": "sg13_hv_nmos", "nets": ["A", "B", "C", "D"], "params": {}}]}
    with pytest.raises(MeasureError, match="no npn13G2"):
        measure.hbt_terminals(block)


def test_hbt_terminals_fail_on_short_instance():
    block = {"ports": ["VDD"], "devices": [
        {"name": "XQ1", "model": "npn13G2", "nets": ["A", "A"], "params": {}}]}
    with pytest.raises(MeasureError, match="fewer than three nets"):
        measure.hbt_terminals(block)


def test_injectors_are_nmos_gated_by_detector():
    assert [device["name"] for device in measure.injectors(_block())] == ["XMI1", "XMI2"]


def test_injectors_fail_when_none_found():
    with pytest.raises(MeasureError, match="gate on NODET"):
        measure.injectors(_block(), detector="NODET")


def test_probe_and_voltage_names():
    ports = ["VDD", "VSS", "OUT1"]
    assert measure.probe("VSS", ports) == "0"
    assert measure.probe("OUT1", ports) == "out1"
    assert measure.probe("PGP", ports) == "xdut.pgp"
    assert measure.probe("PGP", ports, instance="XB") == "xb.pgp"
    assert measure.voltage("VSS", ports) == "0"
    assert measure.voltage("VDD", ports) == "v(vdd)"
    assert measure.voltage("D", ports) == "v(xdut.d)"


HIERARCHY = """\
.subckt top VDD VSS OUT1
xlegs VDD VSS OUT1 PG legs
XMP PG PG VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt legs VDD VSS OUT PG
xunit VDD OUT PG unit
XC N1 PG VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt unit VDD OUT PG
XM OUT PG S VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XS S PG VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_inner_nets_keep_their_hierarchical_names():
    block = measure.read_subckt(HIERARCHY, "top")
    assert block["paths"] == {"XLEGS_N1": "xlegs.N1", "XLEGS_XUNIT_S": "xlegs.xunit.S"}
    nets = [net for device in block["devices"] for net in device["nets"]]
    assert "xlegs_xunit_S" in nets and "xlegs_N1" in nets


def test_inner_net_probes_flat_and_through_its_parts():
    block = measure.read_subckt(HIERARCHY, "top")
    ports, paths = block["ports"], block["paths"]
    assert measure.voltage("xlegs_xunit_S", ports) == "v(xdut.xlegs_xunit_s)"
    assert measure.voltage("xlegs_xunit_S", ports, paths) == "v(xdut.xlegs.xunit.s)"
    assert measure.voltage("OUT1", ports, paths) == "v(out1)"
    assert measure.voltage("PG", ports, paths) == "v(xdut.pg)"


def test_a_flat_netlist_has_no_paths():
    flat = measure.flatten(HIERARCHY, "top")
    assert measure.read_subckt(flat, "top")["paths"] == {}


def test_vectors_of_a_hierarchical_run_take_the_flat_names():
    data = {"time": [0.0], "v(xdut.xlegs.xunit.s)": [1.0], "v(xdut.pg)": [2.0],
            "i(vout1)": [3.0]}
    assert measure.flat_names(data) == {"time": [0.0], "v(xdut.xlegs_xunit_s)": [1.0],
                                        "v(xdut.pg)": [2.0], "i(vout1)": [3.0]}


def test_vectors_that_clash_once_made_flat_fail():
    with pytest.raises(MeasureError, match="two vectors are named v\\(xdut.a_b\\)"):
        measure.flat_names({"v(xdut.a.b)": [1.0], "v(xdut.a_b)": [2.0]})


def _steered_block():
    return measure.read_subckt((CASES / "bench_steered_block.spice").read_text(), "steer")


def test_steered_nodes_have_a_cascode_to_tac_out_and_one_to_ground():
    assert measure.steered_nodes(_steered_block()) == ["T_1_S", "T_2_S"]


def test_steered_nodes_of_dvbe_bias():
    text = (Path(__file__).resolve().parents[1] / "netlist" / "dvbe_bias.spice").read_text()
    block = measure.read_subckt(text, "dvbe_bias")
    assert measure.steered_nodes(block) == ["XLEGS_T_1_S", "XLEGS_T_2_S", "XLEGS_T_3_S"]


def test_steered_nodes_fail_without_a_steered_unit():
    block = measure.read_subckt((CASES / "bench_tac_block.spice").read_text(), "tac")
    with pytest.raises(MeasureError, match="no steered mirror"):
        measure.steered_nodes(block)


@pytest.mark.parametrize("text, value", [
    ("1u", 1e-6), ("4U", 4e-6), ("0.5u", 0.5e-6), ("2.2meg", 2.2e6), ("3m", 3e-3),
    ("10", 10.0), ("1e-6", 1e-6), ("5n", 5e-9), ("7um", 7e-6), (".5p", 0.5e-12),
])
def test_spice_numbers_take_their_scale(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1..2u", "w"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        measure.spice_number(text)


def test_trip_current_is_100_na_per_square():
    device = measure.trip_injector(_block())
    assert device["name"] == "XMI1"
    assert measure.trip_current(device) == pytest.approx(25e-9)
    doubled = dict(device, params=dict(device["params"], m="2"))
    assert measure.trip_current(doubled) == pytest.approx(50e-9)


def test_trip_current_without_a_length_fails():
    device = dict(measure.trip_injector(_block()), params={"w": "1u"})
    with pytest.raises(MeasureError, match="no l to size its threshold"):
        measure.trip_current(device)


# devices gated by D beside the injector into PGP: an inverter input, its PMOS,
# a clamp with drain and source swapped, and the injector into PC
_GATED_BY_D = {
    "pgp":   "XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1",
    "pc":    "XMI2 PC D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1",
    "inv_n": "XMINVN DB D VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1",
    "inv_p": "XMINVP DB D VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1",
    "clamp": "XMCL VSS D NCL VSS sg13_hv_nmos w=2u l=1u ng=1 m=1",
}


def _gated_block(*names, extra=()):
    return measure.read_subckt("\n".join(
        [".subckt blk VDD VSS OUT1", "XQ1 A A VSS VSS npn13G2 Nx=1"]
        + [_GATED_BY_D[name] for name in names] + list(extra)
        + ["XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1", ".ends"]), "blk")


@pytest.mark.parametrize("names", [
    ("pgp", "inv_n", "inv_p", "clamp", "pc"),
    ("inv_n", "clamp", "pc", "inv_p", "pgp"),
], ids=["pgp_first", "pgp_last"])
def test_trip_injector_is_the_injector_into_pgp(names):
    block = _gated_block(*names)
    assert len(measure.injectors(block)) == 4
    assert measure.trip_injector(block)["name"] == "XMI1"


def test_trip_injector_takes_a_load_in_lower_case():
    block = _gated_block("inv_n", extra=["XMI7 pgp D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1"])
    assert measure.trip_injector(block)["name"] == "XMI7"


@pytest.mark.parametrize("names, first", [
    (("pc", "inv_n", "clamp"), "XMI2"),
    (("inv_n", "clamp", "pc"), "XMINVN"),
], ids=["injector_first", "inverter_first"])
def test_trip_injector_without_an_injector_into_pgp_takes_the_first(names, first):
    assert measure.trip_injector(_gated_block(*names))["name"] == first


def test_trip_injector_with_two_injectors_into_pgp_fails():
    block = _gated_block("pgp", "inv_n", extra=["XMI9 VSS D PGP VSS sg13_hv_nmos w=1u l=2u"])
    with pytest.raises(MeasureError, match="injectors XMI1, XMI9 of D all load PGP"):
        measure.trip_injector(block)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    (folder / "tiny.sp").write_text(RAW_DECK)
    result = subprocess.run(["ngspice", "-b", "tiny.sp"], cwd=folder,
                            capture_output=True, text=True)
    path = folder / "tiny.raw"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def _copy(raw_file, tmp_path, edit):
    lines = raw_file.read_text().splitlines()
    path = tmp_path / "edited.raw"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def _points(raw_file):
    line = next(line for line in raw_file.read_text().splitlines()
                if line.startswith("No. Points:"))
    return int(line.split(":")[1])


def test_read_raw_of_real_run(raw_file):
    data = measure.read_raw(raw_file)
    assert set(data) == {"time", "v(in)", "v(out)", "i(v1)"}
    points = _points(raw_file)
    assert points > 4
    assert all(len(values) == points for values in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1e-6, rel=1e-12)
    for v_in, v_out, current in zip(data["v(in)"], data["v(out)"], data["i(v1)"]):
        assert v_out == pytest.approx(v_in / 2, abs=1e-12)
        assert current == pytest.approx(-v_in / 2e3, abs=1e-15)


def test_value_at_on_real_run(raw_file):
    data = measure.read_raw(raw_file)
    assert measure.value_at(data["time"], data["v(out)"], 0.5e-6) == pytest.approx(0.25, rel=1e-6)


def _drop_value_line(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith(" 2\t"))
    return lines[:index + 2] + lines[index + 3:]


def _garble_value(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith(" 3\t"))
    return lines[:index + 1] + ["\tx1.0e-03"] + lines[index + 2:]


def _fewer_points(lines):
    return [line.replace(line.split(":")[1], f" {int(line.split(':')[1]) - 1}")
            if line.startswith("No. Points:") else line for line in lines]


def _no_values(lines):
    return [line for line in lines if not line.startswith("Values:")]


def _no_points(lines):
    return [line for line in lines if not line.startswith("No. Points:")]


def _points_word(lines):
    return ["No. Points: many" if line.startswith("No. Points:") else line for line in lines]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-2], "values, expected"),
    (lambda lines: lines[:9],  "cut short"),
    (lambda lines: lines[:5],  "no raw-file header"),
    (lambda lines: [],         "no raw-file header"),
    (_no_values,               "Values section"),
    (_no_points,               "no raw-file header"),
    (_points_word,             "garbled header"),
    (_drop_value_line,         "garbled value line"),
    (_garble_value,            "garbled value 'x1"),
    (_fewer_points,            "values, expected"),
], ids=["tail_cut", "variables_cut", "header_cut", "empty", "no_values", "no_points",
        "points_word", "value_line_lost", "value_word", "points_too_few"])
def test_read_raw_damaged_copy_fails(raw_file, tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_raw(_copy(raw_file, tmp_path, edit))


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_raw(tmp_path / "absent.raw")


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_value_at_interpolates_and_hits_ends():
    times, values = [0.0, 1.0, 2.0], [0.0, 10.0, 30.0]
    assert measure.value_at(times, values, 1.5) == 20.0
    assert measure.value_at(times, values, 0.25) == 2.5
    assert measure.value_at(times, values, 0.0) == 0.0
    assert measure.value_at(times, values, 2.0) == 30.0


@pytest.mark.parametrize("when", [-1e-12, 2.0 + 1e-9])
def test_value_at_outside_span_fails(when):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], when)


@pytest.mark.parametrize("times, values", [([], []), ([0.0, 1.0], [0.0])])
def test_value_at_empty_or_mismatched_fails(times, values):
    with pytest.raises(MeasureError, match="empty or mismatched"):
        measure.value_at(times, values, 0.0)


# ------------------------------------------------------------------------------
# Worst-value picking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"a": 2.0, "b": 1.0}])
def test_least_and_greatest_in_both_orders(values):
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    assert measure.least(values) == (low, 1.0)
    assert measure.greatest(values) == (high, 2.0)


@pytest.mark.parametrize("values", [{"a": 1.5, "b": 1.5}, {"b": 1.5, "a": 1.5}])
def test_ties_give_the_value_and_a_fixed_name(values):
    assert measure.least(values) == ("a", 1.5)
    assert measure.greatest(values) == ("b", 1.5)


def test_integers_are_accepted():
    assert measure.least({"a": 3, "b": -2}) == ("b", -2)


@pytest.mark.parametrize("function", [measure.least, measure.greatest])
@pytest.mark.parametrize("values", [
    {}, {"a": 1.0, "b": None}, {"a": 1.0, "b": math.nan}, {"a": 1.0, "b": math.inf},
    {"a": 1.0, "b": True}, {"a": 1.0, "b": "2.0"},
], ids=["empty", "none", "nan", "inf", "bool", "string"])
def test_pick_of_bad_values_fails(function, values):
    with pytest.raises(MeasureError):
        function(values)


@pytest.mark.parametrize("pairs", [
    {"x": (2.0, 2.1), "y": (2.0, 1.8)},
    {"y": (2.0, 1.8), "x": (2.0, 2.1)},
])
def test_largest_change_in_both_orders(pairs):
    name, change = measure.largest_change(pairs)
    assert name == "y"
    assert change == pytest.approx(10.0)


@pytest.mark.parametrize("pairs", [
    {}, {"x": (2.0, None)}, {"x": (math.nan, 1.0)}, {"x": (True, 1.0)},
    {"x": (0.0, 1.0)}, {"x": (1.0, 2.0, 3.0)}, {"x": 1.0},
], ids=["empty", "none", "nan", "bool", "zero_start", "triple", "scalar"])
def test_largest_change_of_bad_pairs_fails(pairs):
    with pytest.raises(MeasureError):
        measure.largest_change(pairs)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def _dc_data(leg_1=1.9e-6, leg_2=2.1e-6, v_a=0.70, v_c=0.65, rep_1=-1e-9, rep_2=-3e-9):
    return {
        "i(vout1)":     [leg_1],
        "i(vout2)":     [leg_2],
        "i(vdd)":       [-5e-6],
        "v(xdut.a)":    [v_a],
        "v(xdut.c)":    [v_c],
        "i(vrep_xmi1)": [rep_1],
        "i(vrep_xmi2)": [rep_2],
        "v(xdut.d)":    [0.01],
    }


@pytest.mark.parametrize("swap", [False, True])
def test_dc_figures_pick_worst_in_both_orders(swap):
    if swap:
        data = _dc_data(leg_1=2.1e-6, leg_2=1.9e-6, v_a=0.65, v_c=0.70, rep_1=-3e-9, rep_2=-1e-9)
    else:
        data = _dc_data()
    figures = measure.dc_figures(data, _block())
    assert figures["leg_min_ua"] == pytest.approx(1.9)
    assert figures["leg_max_ua"] == pytest.approx(2.1)
    assert figures["idd_ua"] == pytest.approx(5.0)
    assert figures["vce_max_v"] == pytest.approx(0.70)
    assert figures["injector_max_na"] == pytest.approx(3.0)
    assert figures["detector_v"] == pytest.approx(0.01)


def _two_detectors():
    return measure.read_subckt((CASES / "bench_two_detectors.spice").read_text(), "two")


def _two_detector_data(rep_3=-2e-9, rep_4=-5e-9):
    return {
        "i(vout1)":     [2e-6],
        "i(vdd)":       [-5e-6],
        "v(xdut.a)":    [0.7],
        "i(vrep_xmi1)": [-1e-9],
        "v(xdut.d)":    [0.01],
        "i(vrep_xmi3)": [rep_3],
        "i(vrep_xmi4)": [rep_4],
        "v(xdut.d2)":   [0.03],
    }


def test_detectors_take_the_second_only_where_a_gate_is_on_it():
    assert measure.detectors(_block()) == [("", "D")]
    assert measure.detectors(_two_detectors()) == [("", "D"), ("2", "D2")]
    assert [device["name"] for device in measure.injectors(_two_detectors(), "D2")] == ["XMI3", "XMI4"]
    assert [device["name"] for device in measure.injectors(_two_detectors(), "D")] == ["XMI1"]


@pytest.mark.parametrize("rep_3, rep_4", [(-2e-9, -5e-9), (-5e-9, -2e-9)])
def test_dc_figures_of_the_second_detector_pick_the_greatest_in_both_orders(rep_3, rep_4):
    figures = measure.dc_figures(_two_detector_data(rep_3, rep_4), _two_detectors())
    assert figures["injector_max_na"] == pytest.approx(1.0)
    assert figures["detector_v"] == pytest.approx(0.01)
    assert figures["injector2_max_na"] == pytest.approx(5.0)
    assert figures["detector2_v"] == pytest.approx(0.03)


def test_dc_figures_of_a_block_with_one_detector_have_no_second():
    assert "detector2_v" not in measure.dc_figures(_dc_data(), _block())


@pytest.mark.parametrize("missing", ["i(vrep_xmi3)", "i(vrep_xmi4)", "v(xdut.d2)"])
def test_dc_figures_missing_second_detector_vector_fails(missing):
    data = _two_detector_data()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.dc_figures(data, _two_detectors())


@pytest.mark.parametrize("missing", sorted(_dc_data()))
def test_dc_figures_missing_vector_fails(missing):
    data = _dc_data()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.dc_figures(data, _block())


def test_dc_figures_nan_vector_fails():
    data = _dc_data(leg_2=math.nan)
    with pytest.raises(MeasureError, match="not finite"):
        measure.dc_figures(data, _block())


def test_dc_figures_block_without_leg_fails():
    block = _block()
    block["ports"] = ["VDD", "VSS"]
    with pytest.raises(MeasureError, match="no OUTn port"):
        measure.dc_figures(_dc_data(), block)


def _start_data(scale=1.0):
    times = [0.0, 5e-6, 10e-6, 15e-6]
    return {
        "time":      times,
        "i(vout1)":  [0.0, 1e-6 * scale, 2e-6 * scale, 2e-6 * scale],
        "i(vout2)":  [0.0, 1e-6, 2e-6, 2.5e-6],
        "v(xdut.a)": [0.0, 0.5, 0.7, 0.6],
        "v(xdut.c)": [0.0, 0.8, 0.6, 0.6],
    }


def test_startup_case_reads_legs_after_valid():
    case = measure.startup_case(_start_data(), _block(), valid=0.0, nominal_ua=2.0)
    assert case["legs"]["OUT1"] == pytest.approx((2.0, 2.0))
    assert case["legs"]["OUT2"] == pytest.approx((2.0, 2.2))
    assert case["vce_max_v"] == pytest.approx(0.8)


def test_startup_case_past_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.startup_case(_start_data(), _block(), valid=3.1e-6, nominal_ua=2.0)


def test_startup_case_missing_time_fails():
    data = _start_data()
    del data["time"]
    with pytest.raises(MeasureError, match="no vector time"):
        measure.startup_case(data, _block(), valid=0.0, nominal_ua=2.0)


def _late_leg(final_ua):
    """OUT1 half-way to its final current at 5 us and there from 10 us, OUT2 settled at 5 us."""
    data = _start_data()
    data["i(vout1)"] = [0.0, final_ua * 0.5e-6, final_ua * 1e-6, final_ua * 1e-6]
    data["i(vout2)"] = [0.0, 2e-6, 2e-6, 2e-6]
    return data


@pytest.mark.parametrize("share, settle_us", [(0.24, 12.0), (0.26, 5.0)])
def test_startup_leg_below_a_quarter_of_nominal_has_not_started(share, settle_us):
    case = measure.startup_case(_late_leg(share * 2.0), _block(), valid=0.0, nominal_ua=2.0)
    assert case["settle_us"] == pytest.approx(settle_us)


def test_startup_never_started_leg_gives_the_whole_window():
    data = _start_data()
    data["i(vout1)"] = [1e-12] * 4
    data["i(vout2)"] = [1e-12] * 4
    case = measure.startup_case(data, _block(), valid=0.0, nominal_ua=2.0)
    assert case["settle_us"] == pytest.approx(12.0)


def test_startup_rule_follows_the_nominal_current():
    # a leg that ends at 0.9 uA has started for a 2 uA design, not for a 4 uA one
    two = measure.startup_case(_late_leg(0.9), _block(), valid=0.0, nominal_ua=2.0)
    four = measure.startup_case(_late_leg(0.9), _block(), valid=0.0, nominal_ua=4.0)
    assert two["settle_us"] == pytest.approx(5.0)
    assert four["settle_us"] == pytest.approx(12.0)


@pytest.mark.parametrize("nominal", [None, 0.0, -2.0, math.nan, True])
def test_startup_case_without_a_nominal_current_fails(nominal):
    with pytest.raises(MeasureError, match="nominal leg current"):
        measure.startup_case(_start_data(), _block(), valid=0.0, nominal_ua=nominal)


_SLOW = {"legs": {"OUT1": (1.9, 1.91)}, "settle_us": 7.5, "vce_max_v": 0.7}
_FAST = {"legs": {"OUT1": (2.1, 2.0)},  "settle_us": 2.5, "vce_max_v": 0.9}


@pytest.mark.parametrize("cases", [
    {"ramp_1u": _SLOW, "zero": _FAST},
    {"ramp_1u": _FAST, "zero": _SLOW},
])
def test_startup_figures_pick_worst_in_both_orders(cases):
    figures = measure.startup_figures(cases)
    assert figures["ileg_min_ua"] == 1.9
    assert figures["ileg_max_ua"] == 2.1
    assert figures["settle_pct"] == pytest.approx(0.1 / 2.1 * 100)
    assert figures["vce_max_v"] == 0.9
    assert figures["settle_time_us"] == 7.5


@pytest.mark.parametrize("cases", [
    {},
    {"zero": {"legs": {"OUT1": (None, 2.0)}, "settle_us": 1.0, "vce_max_v": 0.9}},
    {"zero": {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": 1.0, "vce_max_v": math.nan}},
    {"zero": {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": None, "vce_max_v": 0.9}},
], ids=["empty", "none_leg", "nan_vce", "none_settle"])
def test_startup_figures_of_bad_cases_fail(cases):
    with pytest.raises(MeasureError):
        measure.startup_figures(cases)


def test_value_at_nan_time_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], float("nan"))


def test_injectors_skip_devices_whose_source_is_not_ground():
    text = "\n".join([
        ".subckt blk VDD VSS OUT1",
        "XMND1 D D N1 VSS sg13_hv_nmos w=1u l=1u",
        "XMW D VDD W1 VSS sg13_hv_nmos w=0.3u l=100u",
        "XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u",
        ".ends"])
    found = measure.injectors(measure.read_subckt(text, "blk"))
    assert [device["name"] for device in found] == ["XMI1"]


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

_TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]


def test_settling_time_is_the_last_time_outside_the_band():
    # final 2.0 at 5 us; 1.97 at 2 us lies outside 1 %, 1.99 at 3 us inside
    values = [0.0, 1.5, 1.97, 1.99, 2.01, 2.0]
    assert measure.settling_time(_TIMES, values, 0.0, 5e-6) == pytest.approx(2e-6)


def test_settling_time_of_a_late_excursion_counts():
    values = [2.0, 2.0, 2.0, 2.05, 2.0, 2.0]
    assert measure.settling_time(_TIMES, values, 0.0, 5e-6) == pytest.approx(3e-6)


def test_settling_time_ignores_times_before_the_start():
    values = [0.0, 0.0, 2.0, 2.0, 2.0, 2.0]
    assert measure.settling_time(_TIMES, values, 2e-6, 5e-6) == 0.0


def test_settling_time_of_a_negative_current_uses_its_magnitude():
    values = [0.0, -1.5, -1.97, -1.99, -2.01, -2.0]
    assert measure.settling_time(_TIMES, values, 0.0, 5e-6) == pytest.approx(2e-6)


def test_settling_time_around_zero_fails():
    with pytest.raises(MeasureError, match="final value of zero"):
        measure.settling_time(_TIMES, [0.0] * 6, 0.0, 5e-6)


def test_settling_time_of_an_empty_window_fails():
    with pytest.raises(MeasureError, match="empty"):
        measure.settling_time(_TIMES, [2.0] * 6, 5e-6, 5e-6)


# ------------------------------------------------------------------------------
# Line figures
# ------------------------------------------------------------------------------

_RISING  = (2.00e-6, 2.01e-6, 2.02e-6)
_FALLING = (2.00e-6, 1.97e-6, 1.94e-6)
_FLAT    = (2.00e-6, 2.00e-6, 2.00e-6)


def _line_data(leg_1=_RISING, leg_2=_FALLING, nominal=3.3, supply=(3.0, 3.3, 3.6)):
    return {
        "v(vdd)":   list(supply),
        "v(vnom)":  [nominal] * len(supply),
        "i(vout1)": list(leg_1),
        "i(vout2)": list(leg_2),
    }


def _legs(count):
    return {"ports": ["VDD", "VSS"] + [f"OUT{k}" for k in range(1, count + 1)], "devices": []}


def test_line_figures_of_each_leg():
    figures = measure.line_figures(_line_data(), _block())
    assert figures["out1_pct_per_v"] == pytest.approx(0.02 / 2.01 / 0.6 * 100)
    assert figures["out2_pct_per_v"] == pytest.approx(-0.06 / 1.97 / 0.6 * 100)


@pytest.mark.parametrize("leg_1, leg_2, worst", [
    (_RISING,  _FALLING, -0.06 / 1.97 / 0.6 * 100),
    (_FALLING, _RISING,  -0.06 / 1.97 / 0.6 * 100),
    ((2.00e-6, 2.03e-6, 2.06e-6), (2.00e-6, 1.99e-6, 1.98e-6), 0.06 / 2.03 / 0.6 * 100),
    ((2.00e-6, 1.99e-6, 1.98e-6), (2.00e-6, 2.03e-6, 2.06e-6), 0.06 / 2.03 / 0.6 * 100),
], ids=["falling_second", "falling_first", "rising_first", "rising_second"])
def test_line_figures_keep_the_sign_of_the_largest_change(leg_1, leg_2, worst):
    figures = measure.line_figures(_line_data(leg_1, leg_2), _block())
    assert figures["line_pct_per_v"] == pytest.approx(worst)


def test_line_figures_normalise_at_the_corner_supply():
    at_low = measure.line_figures(_line_data(nominal=3.0), _block())
    assert at_low["out1_pct_per_v"] == pytest.approx(0.02 / 2.00 / 0.6 * 100)
    between = measure.line_figures(_line_data(nominal=3.15), _block())
    assert between["out1_pct_per_v"] == pytest.approx(0.02 / 2.005 / 0.6 * 100)


@pytest.mark.parametrize("worst", ["OUT7", "OUT12"])
def test_line_figures_of_twelve_legs(worst):
    data = {"v(vdd)": [3.0, 3.3, 3.6], "v(vnom)": [3.3] * 3}
    for k in range(1, 13):
        data[f"i(vout{k})"] = list(_FLAT)
    other = "OUT12" if worst == "OUT7" else "OUT7"
    data[f"i(v{worst.lower()})"] = list(_FALLING)
    data[f"i(v{other.lower()})"] = list(_RISING)
    figures = measure.line_figures(data, _legs(12))
    assert figures["line_pct_per_v"] == pytest.approx(-0.06 / 1.97 / 0.6 * 100)
    assert figures[f"{worst.lower()}_pct_per_v"] == figures["line_pct_per_v"]
    assert figures["out1_pct_per_v"] == 0.0
    assert len([name for name in figures if name.startswith("out")]) == 12


def test_line_figures_accept_a_last_point_short_by_rounding():
    figures = measure.line_figures(_line_data(supply=(3.0, 3.3, 3.6 - 2e-15)), _block())
    assert figures["out1_pct_per_v"] == pytest.approx(0.02 / 2.01 / 0.6 * 100)


@pytest.mark.parametrize("supply", [
    (3.0, 3.3, 3.6 - 2e-6),
    (3.0, 3.3, 3.6 + 2e-6),
    (3.0 + 2e-6, 3.3, 3.6),
    (3.0 - 2e-6, 3.3, 3.6),
], ids=["short_top", "long_top", "short_bottom", "long_bottom"])
def test_line_figures_of_a_sweep_past_the_span_fail(supply):
    with pytest.raises(MeasureError, match="expected 3 to 3.6"):
        measure.line_figures(_line_data(supply=supply), _block())


def test_line_figures_of_a_sweep_that_does_not_rise_fail():
    data = _line_data(supply=(3.0, 3.0, 3.6))
    with pytest.raises(MeasureError, match="does not rise"):
        measure.line_figures(data, _block())


def test_line_figures_of_a_single_point_fail():
    data = _line_data(leg_1=(2e-6,), leg_2=(2e-6,), supply=(3.0,))
    with pytest.raises(MeasureError, match="fewer than two points"):
        measure.line_figures(data, _block())


@pytest.mark.parametrize("nominal", [3.7, 2.9, math.nan])
def test_line_figures_with_the_corner_supply_outside_the_sweep_fail(nominal):
    with pytest.raises(MeasureError):
        measure.line_figures(_line_data(nominal=nominal), _block())


@pytest.mark.parametrize("missing", sorted(_line_data()))
def test_line_figures_missing_vector_fails(missing):
    data = _line_data()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.line_figures(data, _block())


def test_line_figures_of_a_leg_without_current_fail():
    with pytest.raises(MeasureError, match="OUT2 carries no current"):
        measure.line_figures(_line_data(leg_2=(0.0, 0.0, 0.0)), _block())


def test_line_figures_of_a_short_leg_vector_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        measure.line_figures(_line_data(leg_2=(2e-6, 2e-6)), _block())


def test_line_figures_nan_current_fails():
    with pytest.raises(MeasureError, match="not finite"):
        measure.line_figures(_line_data(leg_1=(2e-6, math.nan, 2e-6)), _block())


@pytest.mark.parametrize("values, expected", [
    ({"a": 0.5, "b": -0.8}, ("b", -0.8)),
    ({"b": -0.8, "a": 0.5}, ("b", -0.8)),
    ({"a": -0.5, "b": 0.8}, ("b", 0.8)),
    ({"b": 0.8, "a": -0.5}, ("b", 0.8)),
])
def test_largest_magnitude_keeps_the_sign(values, expected):
    assert measure.largest_magnitude(values) == expected


def test_largest_magnitude_of_an_equal_pair_does_not_depend_on_order():
    assert (measure.largest_magnitude({"a": -1.0, "b": 1.0})
            == measure.largest_magnitude({"b": 1.0, "a": -1.0}))


@pytest.mark.parametrize("values", [{}, {"a": None}, {"a": math.inf}])
def test_largest_magnitude_of_bad_values_fails(values):
    with pytest.raises(MeasureError):
        measure.largest_magnitude(values)


# ------------------------------------------------------------------------------
# Temperature figures
# ------------------------------------------------------------------------------

_TEMPS = (-40.0, -10.0, 27.0, 60.0, 85.0)
_PTAT  = (1.5e-6, 1.8e-6, 2.0e-6, 2.3e-6, 2.4e-6)


def _temp_data(leg_1=_PTAT, temps=_TEMPS):
    return {
        "temp-sweep": list(temps),
        "i(vout1)":   list(leg_1),
        "i(vout2)":   [9e-6] * len(temps),
    }


def test_temp_figures_by_the_box_method():
    figures = measure.temp_figures(_temp_data(), _block())
    assert figures["tc_ppm_per_k"] == pytest.approx(0.9 / 2.0 / 125 * 1e6)
    assert figures["out1_min_ua"] == pytest.approx(1.5)
    assert figures["out1_max_ua"] == pytest.approx(2.4)
    assert figures["out1_27c_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("leg_1, tc, lowest, highest", [
    (_PTAT,                                  0.9 / 2.0, 1.5, 2.4),
    (tuple(reversed(_PTAT)),                 0.9 / 2.0, 1.5, 2.4),
    ((1.9e-6, 2.1e-6, 2.0e-6, 2.2e-6, 1.8e-6), 0.4 / 2.0, 1.8, 2.2),
    ((2.1e-6, 1.9e-6, 2.0e-6, 1.8e-6, 2.2e-6), 0.4 / 2.0, 1.8, 2.2),
], ids=["rising", "falling", "peak_inside", "dip_inside"])
def test_temp_figures_pick_the_box_in_any_order(leg_1, tc, lowest, highest):
    figures = measure.temp_figures(_temp_data(leg_1), _block())
    assert figures["tc_ppm_per_k"] == pytest.approx(tc / 125 * 1e6)
    assert figures["out1_min_ua"] == pytest.approx(lowest)
    assert figures["out1_max_ua"] == pytest.approx(highest)


def test_temp_figures_interpolate_the_current_at_27_c():
    data = _temp_data(leg_1=(1.5e-6, 1.95e-6, 2.0e-6, 2.4e-6), temps=(-40.0, 25.0, 30.0, 85.0))
    figures = measure.temp_figures(data, _block())
    assert figures["out1_27c_ua"] == pytest.approx(1.97)
    assert figures["tc_ppm_per_k"] == pytest.approx(0.9 / 1.97 / 125 * 1e6)


def test_temp_figures_read_leg_1_of_twelve():
    data = {"temp-sweep": list(_TEMPS)}
    for k in range(1, 13):
        data[f"i(vout{k})"] = [2e-6 * k] * len(_TEMPS)
    data["i(vout1)"] = list(_PTAT)
    figures = measure.temp_figures(data, _legs(12))
    assert figures["tc_ppm_per_k"] == pytest.approx(0.9 / 2.0 / 125 * 1e6)


def test_temp_figures_accept_a_last_point_short_by_rounding():
    temps = _TEMPS[:-1] + (85.0 - 1e-12,)
    assert measure.temp_figures(_temp_data(temps=temps), _block())["out1_max_ua"] == 2.4


@pytest.mark.parametrize("temps", [
    _TEMPS[:-1] + (85.0 - 2e-6,),
    _TEMPS[:-1] + (85.0 + 2e-6,),
    (-40.0 + 2e-6,) + _TEMPS[1:],
    (-40.0 - 2e-6,) + _TEMPS[1:],
    (-40.0, -10.0, 27.0, 60.0, 80.0),
], ids=["short_top", "long_top", "short_bottom", "long_bottom", "stops_at_80"])
def test_temp_figures_of_a_sweep_past_the_span_fail(temps):
    with pytest.raises(MeasureError, match="expected -40 to 85"):
        measure.temp_figures(_temp_data(temps=temps), _block())


def test_temp_figures_of_a_falling_sweep_fail():
    data = _temp_data(temps=(-40.0, 60.0, 27.0, -10.0, 85.0))
    with pytest.raises(MeasureError, match="does not rise"):
        measure.temp_figures(data, _block())


@pytest.mark.parametrize("missing", ["temp-sweep", "i(vout1)"])
def test_temp_figures_missing_vector_fails(missing):
    data = _temp_data()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.temp_figures(data, _block())


def test_temp_figures_without_leg_1_fail():
    block = {"ports": ["VDD", "VSS", "OUT2"], "devices": []}
    with pytest.raises(MeasureError, match="no leg OUT1"):
        measure.temp_figures(_temp_data(), block)


def test_temp_figures_of_a_leg_without_current_fail():
    with pytest.raises(MeasureError, match="carries no current"):
        measure.temp_figures(_temp_data(leg_1=(0.0,) * 5), _block())


def test_temp_figures_of_a_short_leg_vector_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        measure.temp_figures(_temp_data(leg_1=_PTAT[:-1]), _block())


def test_temp_figures_nan_current_fails():
    with pytest.raises(MeasureError, match="not finite"):
        measure.temp_figures(_temp_data(leg_1=(1.5e-6, math.nan, 2e-6, 2.3e-6, 2.4e-6)),
                             _block())


# ------------------------------------------------------------------------------
# Loop crossing
# ------------------------------------------------------------------------------

def _two_pole(a0, p1, p2, freqs):
    mags, phases = [], []
    for f in freqs:
        value = a0 / (complex(1, f / p1) * complex(1, f / p2))
        mags.append(20 * math.log10(abs(value)))
        phases.append(math.degrees(math.atan2(value.imag, value.real)))
    return mags, phases


def test_loop_crossing_of_a_two_pole_loop_matches_the_analytic_margin():
    # 80 dB, poles at 10 Hz and 1 MHz: unity gain near 0.786 MHz, margin near 51.8 deg
    freqs = [10 ** (1 + k / 40) for k in range(0, 281)]
    mags, phases = _two_pole(1e4, 10.0, 1e6, freqs)
    crossing, margin = measure.loop_crossing(freqs, mags, phases)
    unity = math.sqrt((-1 + math.sqrt(1 + 4 * (1e4 * 10 / 1e6) ** 2)) / 2) * 1e6
    assert crossing == pytest.approx(unity, rel=0.01)
    analytic = 180 - math.degrees(math.atan(unity / 10) + math.atan(unity / 1e6))
    assert margin == pytest.approx(analytic, abs=0.5)


def test_loop_crossing_without_a_crossing_is_none():
    freqs = [10.0, 100.0, 1000.0]
    assert measure.loop_crossing(freqs, [-3.0, -4.0, -10.0], [0.0, -10.0, -40.0]) is None


def test_loop_crossing_of_unequal_vectors_fails():
    with pytest.raises(MeasureError, match="unequal"):
        measure.loop_crossing([10.0, 100.0], [1.0], [0.0, 0.0])


def test_loop_figures_missing_phase_fails():
    with pytest.raises(MeasureError, match="no vector ph"):
        measure.loop_figures({"frequency": [1.0, 2.0], "mag": [1.0, -1.0]}, "ctat")


def test_break_loop_moves_one_gate_and_adds_ports():
    text = "\n".join([".subckt blk VDD VSS OUT1", "XA O1 R2T TA VDD sg13_hv_pmos w=2u l=10u",
                      "XB O1M V3 TA VDD sg13_hv_pmos w=2u l=10u", ".ends"])
    broken = measure.break_loop(text, "blk", "R2T", "O1")
    assert broken.splitlines()[0] == ".subckt blk VDD VSS OUT1 R2T brk_f"
    assert "XA O1 brk_f TA VDD" in broken
    assert "XB O1M V3 TA VDD" in broken


@pytest.mark.parametrize("second", [
    "XB O1 R2T TB VDD sg13_hv_pmos w=2u l=10u",
    "XB O1 R2T TA VDD sg13_hv_pmos w=2u l=5u",
], ids=["other_source", "other_length"])
def test_break_loop_needs_exactly_one_device(second):
    text = "\n".join([".subckt blk VDD VSS OUT1", "XA O1 R2T TA VDD sg13_hv_pmos w=2u l=10u",
                      second, ".ends"])
    with pytest.raises(MeasureError, match="2 devices"):
        measure.break_loop(text, "blk", "R2T", "O1")
    with pytest.raises(MeasureError, match="0 devices"):
        measure.break_loop(text, "blk", "X1", "Y2")


def test_break_loop_moves_every_finger_of_one_device():
    text = "\n".join([".subckt blk VDD VSS OUT1", "X1 y2 x1 b VSS sg13_hv_nmos w=5.4u l=10u",
                      "X2 b x1 y2 VSS sg13_hv_nmos w=5.4u l=10u",
                      "X3 x1 x1 a VSS sg13_hv_nmos w=5.4u l=10u", ".ends"])
    broken = measure.break_loop(text, "blk", "X1", "Y2")
    assert "X1 y2 brk_f b VSS" in broken and "X2 b brk_f y2 VSS" in broken
    assert "X3 x1 x1 a VSS" in broken


def test_injectors_accept_drain_and_source_swapped_by_extraction():
    text = "\n".join([
        ".subckt blk VDD VSS OUT1",
        "X3 VSS d pgp VSS sg13_hv_nmos w=1u l=4u",
        "X57 VSS md d VSS sg13_hv_nmos w=2u l=8u",
        "X76 pc d VSS VSS sg13_hv_nmos w=1u l=4u",
        ".ends"])
    found = measure.injectors(measure.read_subckt(text, "blk"))
    assert [(device["name"], device["load"]) for device in found] == [("X3", "pgp"), ("X76", "pc")]


def test_break_loop_finds_a_device_with_drain_and_source_swapped():
    text = "\n".join([".subckt blk VDD VSS OUT1", "X7 b x1 y2 VSS sg13_hv_nmos w=10.8u l=10u",
                      ".ends"])
    broken = measure.break_loop(text, "blk", "X1", "Y2")
    assert "X7 b brk_f y2 VSS" in broken


# ------------------------------------------------------------------------------
# TAC ports and figures
# ------------------------------------------------------------------------------

def _tac_block():
    return measure.read_subckt((CASES / "bench_tac_block.spice").read_text(), "tac")


def test_tac_ports_of_a_block_with_and_without_a_tac_leg():
    assert measure.tac_ports(_tac_block()) == ["TAC_OUT", "TAC_CODE0", "TAC_CODE1"]
    assert measure.tac_ports(_block()) == []


def test_tac_ports_of_a_partial_tac_leg_fail():
    block = measure.read_subckt((CASES / "bench_tac_block.spice").read_text(), "half")
    with pytest.raises(MeasureError, match="TAC_OUT without TAC_CODE0, TAC_CODE1"):
        measure.tac_ports(block)


def test_output_ports_put_the_tac_leg_last():
    assert measure.output_ports(_tac_block()) == ["OUT2", "OUT1", "TAC_OUT"]
    assert measure.output_ports(_block()) == ["OUT1", "OUT2"]


def _codes(*currents):
    return {code: {"i(vtac_out)": [current]} for code, current in enumerate(currents)}


def test_tac_figures_take_each_code_from_its_own_results():
    figures = measure.tac_figures(_codes(0.66e-6, 1.30e-6, 2.00e-6, 2.70e-6))
    assert figures["tac_min_ua"] == pytest.approx(0.66)
    assert figures["tac_max_ua"] == pytest.approx(2.70)
    assert figures["tac_ratio"] == pytest.approx(2.70 / 0.66)
    assert figures["tac_code1_ratio"] == pytest.approx(1.30 / 0.66)
    assert figures["tac_code2_ratio"] == pytest.approx(2.00 / 0.66)
    assert figures["tac_code1_ua"] == pytest.approx(1.30)
    assert figures["tac_code2_ua"] == pytest.approx(2.00)


@pytest.mark.parametrize("currents, name, low, high", [
    ((1.0e-6, 2.041e-6, 3.0e-6, 4.0e-6), "tac_code1_ratio", 1.96, 2.04),
    ((1.0e-6, 1.959e-6, 3.0e-6, 4.0e-6), "tac_code1_ratio", 1.96, 2.04),
    ((1.0e-6, 2.0e-6, 3.061e-6, 4.0e-6), "tac_code2_ratio", 2.94, 3.06),
    ((1.0e-6, 2.0e-6, 2.939e-6, 4.0e-6), "tac_code2_ratio", 2.94, 3.06),
    ((1.0e-6, 2.0e-6, 3.0e-6, 4.081e-6), "tac_ratio", 3.92, 4.08),
    ((1.0e-6, 2.0e-6, 3.0e-6, 3.919e-6), "tac_ratio", 3.92, 4.08),
], ids=["code1_high", "code1_low", "code2_high", "code2_low", "range_high", "range_low"])
def test_tac_figures_just_past_each_ratio_limit(currents, name, low, high):
    figures = measure.tac_figures(_codes(*currents))
    assert not low <= figures[name] <= high
    others = {"tac_code1_ratio": (1.96, 2.04), "tac_code2_ratio": (2.94, 3.06),
              "tac_ratio": (3.92, 4.08)}
    del others[name]
    for other, (other_low, other_high) in others.items():
        assert other_low <= figures[other] <= other_high


@pytest.mark.parametrize("missing", [0, 1, 2, 3])
def test_tac_figures_missing_code_fails(missing):
    codes = _codes(0.66e-6, 1.32e-6, 1.98e-6, 2.64e-6)
    del codes[missing]
    with pytest.raises(MeasureError, match=f"no results at TAC code {missing}"):
        measure.tac_figures(codes)


@pytest.mark.parametrize("code", [0, 3])
def test_tac_figures_missing_vector_fails(code):
    codes = _codes(0.66e-6, 1.32e-6, 1.98e-6, 2.64e-6)
    codes[code] = {"i(vout1)": [2e-6]}
    with pytest.raises(MeasureError, match="no vector i.vtac_out."):
        measure.tac_figures(codes)


@pytest.mark.parametrize("current", [0.0, -0.66e-6])
def test_tac_figures_without_code_0_current_fail(current):
    with pytest.raises(MeasureError, match="at code 0"):
        measure.tac_figures(_codes(current, 1.32e-6, 1.98e-6, 2.64e-6))


def test_tac_figures_nan_current_fails():
    with pytest.raises(MeasureError, match="not finite"):
        measure.tac_figures(_codes(0.66e-6, math.nan, 1.98e-6, 2.64e-6))


# ------------------------------------------------------------------------------
# Compliance figures
# ------------------------------------------------------------------------------

_OUTPUT = (0.3, 1.0, 1.8, 2.5)


def _compliance_data(leg_1=(2.0e-6,) * 4, leg_2=(2.0e-6,) * 4, tac=(2.64e-6,) * 4,
                     output=_OUTPUT):
    return {
        "v(vleg)":     list(output),
        "i(vout1)":    list(leg_1),
        "i(vout2)":    list(leg_2),
        "i(vtac_out)": list(tac),
    }


def test_compliance_figures_of_each_output():
    data = _compliance_data(leg_1=(1.99e-6, 2.0e-6, 2.0e-6, 2.0e-6),
                            leg_2=(2.0e-6, 2.0e-6, 2.0e-6, 2.004e-6),
                            tac=(2.64e-6, 2.64e-6, 2.64e-6, 2.6268e-6))
    figures = measure.compliance_figures(data, _tac_block())
    assert figures["out1_compliance_pct"] == pytest.approx(0.5)
    assert figures["out2_compliance_pct"] == pytest.approx(0.2)
    assert figures["tac_out_compliance_pct"] == pytest.approx(0.5)
    assert figures["compliance_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("leg_1, leg_2", [
    ((2.0e-6, 2.0e-6, 2.0e-6, 1.97e-6), (2.01e-6, 2.0e-6, 2.0e-6, 2.0e-6)),
    ((2.01e-6, 2.0e-6, 2.0e-6, 2.0e-6), (2.0e-6, 2.0e-6, 2.0e-6, 1.97e-6)),
], ids=["first_worst", "second_worst"])
def test_compliance_figures_pick_the_worst_leg_in_both_orders(leg_1, leg_2):
    figures = measure.compliance_figures(_compliance_data(leg_1, leg_2), _tac_block())
    assert figures["compliance_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("tac, worst", [
    ((2.64e-6, 2.64e-6, 2.64e-6, 2.60e-6), 0.04 / 2.64 * 100),
    ((2.64e-6, 2.64e-6, 2.64e-6, 2.638e-6), 0.5),
], ids=["tac_worst", "leg_worst"])
def test_compliance_figures_include_the_tac_leg(tac, worst):
    data = _compliance_data(leg_1=(1.99e-6, 2.0e-6, 2.0e-6, 2.0e-6), tac=tac)
    assert measure.compliance_figures(data, _tac_block())["compliance_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("end", [0, 3], ids=["low_end", "high_end"])
@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_compliance_just_past_the_limit_is_a_positive_figure(end, sign):
    leg = [2.0e-6] * 4
    leg[end] = 2.0e-6 * (1 + sign * 0.0101)
    figures = measure.compliance_figures(_compliance_data(leg_1=leg), _tac_block())
    assert figures["compliance_pct"] == pytest.approx(1.01)
    assert figures["compliance_pct"] > 1.0


def test_compliance_figures_interpolate_the_reference_point():
    data = _compliance_data(leg_1=(1.98e-6, 1.99e-6, 2.0e-6, 2.0e-6),
                            output=(0.3, 0.8, 1.2, 2.5))
    figures = measure.compliance_figures(data, _tac_block())
    assert figures["out1_compliance_pct"] == pytest.approx(0.015 / 1.995 * 100)


def test_compliance_figures_of_a_block_without_a_tac_leg():
    data = _compliance_data(leg_2=(2.0e-6, 2.0e-6, 2.0e-6, 2.01e-6))
    del data["i(vtac_out)"]
    figures = measure.compliance_figures(data, _block())
    assert figures["compliance_pct"] == pytest.approx(0.5)
    assert "tac_out_compliance_pct" not in figures


@pytest.mark.parametrize("output", [
    (0.3, 1.0, 1.8, 2.45),
    (0.3, 1.0, 1.8, 2.5 - 2e-6),
    (0.3, 1.0, 1.8, 2.5 + 2e-6),
    (0.3 + 2e-6, 1.0, 1.8, 2.5),
    (0.35, 1.0, 1.8, 2.5),
], ids=["stops_at_2v45", "short_top", "long_top", "short_bottom", "starts_at_0v35"])
def test_compliance_figures_of_a_sweep_past_the_span_fail(output):
    with pytest.raises(MeasureError, match="expected 0.3 to 2.5"):
        measure.compliance_figures(_compliance_data(output=output), _tac_block())


def test_compliance_figures_accept_a_last_point_short_by_rounding():
    figures = measure.compliance_figures(_compliance_data(output=(0.3, 1.0, 1.8, 2.5 - 1e-15)),
                                         _tac_block())
    assert figures["compliance_pct"] == 0.0


@pytest.mark.parametrize("missing", sorted(_compliance_data()))
def test_compliance_figures_missing_vector_fails(missing):
    data = _compliance_data()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.compliance_figures(data, _tac_block())


def test_compliance_figures_of_an_output_without_current_fail():
    with pytest.raises(MeasureError, match="OUT2 carries no current at 1 V"):
        measure.compliance_figures(_compliance_data(leg_2=(0.0,) * 4), _tac_block())


def test_compliance_figures_of_a_short_vector_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        measure.compliance_figures(_compliance_data(tac=(2.64e-6,) * 3), _tac_block())


def test_compliance_figures_nan_current_fails():
    with pytest.raises(MeasureError, match="not finite"):
        measure.compliance_figures(_compliance_data(leg_1=(2e-6, math.nan, 2e-6, 2e-6)),
                                   _tac_block())


# ------------------------------------------------------------------------------
# Mismatch figures
# ------------------------------------------------------------------------------

def test_mismatch_figures_take_the_first_and_last_leg_by_number():
    block = _legs(12)
    block["ports"] = ["VDD", "VSS"] + sorted(block["ports"][2:])
    data = {f"i(vout{k})": [2.0e-6] for k in range(1, 13)}
    data["i(vout1)"] = [2.03e-6]
    data["i(vout12)"] = [1.97e-6]
    data["i(vout2)"] = [2.05e-6]
    figures = measure.mismatch_figures(data, block)
    mean = (2.03 + 1.97 + 2.05 + 9 * 2.0) / 12
    assert figures["leg_mean_ua"] == pytest.approx(mean)
    assert figures["leg_delta_pct"] == pytest.approx(0.06 / mean * 100)
    assert figures["leg_spread_pct"] == pytest.approx(0.08 / mean * 100)


@pytest.mark.parametrize("first, last", [(2.02e-6, 1.98e-6), (1.98e-6, 2.02e-6)])
def test_mismatch_figures_keep_the_sign_in_both_orders(first, last):
    figures = measure.mismatch_figures({"i(vout1)": [first], "i(vout2)": [last]}, _block())
    assert figures["leg_delta_pct"] == pytest.approx((first - last) / 2e-6 * 100)
    assert figures["leg_spread_pct"] == pytest.approx(2.0)
    assert figures["leg_mean_ua"] == pytest.approx(2.0)


def test_mismatch_figures_ignore_the_tac_leg():
    data = {"i(vout1)": [2.0e-6], "i(vout2)": [2.0e-6], "i(vtac_out)": [9e-6]}
    figures = measure.mismatch_figures(data, _tac_block())
    assert figures["leg_mean_ua"] == pytest.approx(2.0)
    assert figures["leg_delta_pct"] == 0.0


def test_mismatch_figures_of_one_leg_fail():
    with pytest.raises(MeasureError, match="two OUTn ports"):
        measure.mismatch_figures({"i(vout1)": [2e-6]}, _legs(1))


@pytest.mark.parametrize("missing", ["i(vout1)", "i(vout2)"])
def test_mismatch_figures_missing_vector_fails(missing):
    data = {"i(vout1)": [2e-6], "i(vout2)": [2e-6]}
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.mismatch_figures(data, _block())


@pytest.mark.parametrize("first, last, message", [
    (math.nan, 2e-6, "not finite"),
    (0.0, 0.0, "mean leg current"),
    (-2e-6, -2e-6, "mean leg current"),
])
def test_mismatch_figures_of_bad_currents_fail(first, last, message):
    with pytest.raises(MeasureError, match=message):
        measure.mismatch_figures({"i(vout1)": [first], "i(vout2)": [last]}, _block())


# ------------------------------------------------------------------------------
# TAC step figures
# ------------------------------------------------------------------------------

_STEP_TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]
_STEPS      = {"up": (2e-6, 5e-6), "down": (5e-6, 8e-6)}
_STEADY     = [2.0e-6] * 9
_TAC        = [0.66e-6, 0.66e-6, 0.66e-6, 2.5e-6, 2.64e-6, 2.64e-6, 0.70e-6, 0.66e-6, 0.66e-6]


def _step_data(leg_1=_STEADY, leg_2=_STEADY, tac=_TAC):
    return {"time": list(_STEP_TIMES), "i(vout1)": list(leg_1), "i(vout2)": list(leg_2),
            "i(vtac_out)": list(tac), "v(vdd)": [3.3] * 9, "v(xdut.t_1_s)": [3.0] * 9,
            "v(xdut.t_2_s)": [2.9] * 9}


def test_tac_step_figures_of_each_step():
    leg_1 = [2.0e-6, 2.0e-6, 2.0e-6, 1.95e-6, 2.0e-6, 2.0e-6, 2.02e-6, 2.0e-6, 2.0e-6]
    figures = measure.tac_step_figures(_step_data(leg_1=leg_1), _steered_block(), _STEPS)
    assert figures["tac_step_up_pct"] == pytest.approx(2.5)
    assert figures["tac_step_down_pct"] == pytest.approx(1.0)
    assert figures["tac_step_pct"] == pytest.approx(2.5)
    assert figures["tac_up_ratio"] == pytest.approx(4.0)
    assert figures["tac_down_ratio"] == pytest.approx(0.25)
    # 2.5 uA at 3 us lies outside 1 % of 2.64 uA, and 0.70 uA at 6 us outside 1 % of 0.66 uA
    assert figures["tac_settle_up_us"] == pytest.approx(1.0)
    assert figures["tac_settle_down_us"] == pytest.approx(1.0)
    assert figures["steered_vsd_min_up_v"] == pytest.approx(0.3)
    assert "pct_lift_up_mv" not in figures


@pytest.mark.parametrize("leg_1, leg_2", [
    ([2.0e-6] * 3 + [1.9e-6] + [2.0e-6] * 5, [2.0e-6] * 6 + [2.06e-6] + [2.0e-6] * 2),
    ([2.0e-6] * 6 + [2.06e-6] + [2.0e-6] * 2, [2.0e-6] * 3 + [1.9e-6] + [2.0e-6] * 5),
], ids=["first_leg_worst", "second_leg_worst"])
def test_tac_step_figures_pick_the_worst_leg_in_both_orders(leg_1, leg_2):
    figures = measure.tac_step_figures(_step_data(leg_1, leg_2), _steered_block(), _STEPS)
    assert figures["tac_step_pct"] == pytest.approx(5.0)
    assert figures["tac_step_up_pct"] == pytest.approx(5.0)
    assert figures["tac_step_down_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("steps", [
    {"up": (2e-6, 5e-6), "down": (5e-6, 8e-6)},
    {"down": (5e-6, 8e-6), "up": (2e-6, 5e-6)},
], ids=["up_first", "down_first"])
def test_tac_step_figures_pick_the_worst_step_in_both_orders(steps):
    leg_1 = [2.0e-6] * 7 + [2.1e-6, 2.0e-6]
    leg_2 = [2.0e-6] * 3 + [1.96e-6] + [2.0e-6] * 5
    figures = measure.tac_step_figures(_step_data(leg_1, leg_2), _steered_block(), steps)
    assert figures["tac_step_pct"] == pytest.approx(5.0)
    assert figures["tac_step_down_pct"] == pytest.approx(5.0)
    assert figures["tac_step_up_pct"] == pytest.approx(2.0)
    assert figures["leg_disturb_pct"] == max(figures["leg_disturb_up_pct"],
                                             figures["leg_disturb_down_pct"])
    assert figures["leg_disturb_pct"] == figures["leg_disturb_down_pct"]


def test_tac_step_figures_measure_from_the_value_at_the_edge():
    # a leg that drifted before the step is measured from its value at the edge
    leg_1 = [1.9e-6, 1.9e-6, 2.0e-6] + [2.0e-6] * 6
    figures = measure.tac_step_figures(_step_data(leg_1=leg_1), _steered_block(), _STEPS)
    assert figures["tac_step_pct"] == 0.0


def test_tac_step_figures_of_a_block_without_a_tac_leg_fail():
    with pytest.raises(MeasureError, match="no TAC_OUT"):
        measure.tac_step_figures(_step_data(), _block(), _STEPS)


def test_tac_step_figures_of_a_block_without_steered_units_fail():
    with pytest.raises(MeasureError, match="no steered mirror"):
        measure.tac_step_figures(_step_data(), _tac_block(), _STEPS)


def test_tac_step_figures_without_steps_fail():
    with pytest.raises(MeasureError, match="no code step"):
        measure.tac_step_figures(_step_data(), _steered_block(), {})


@pytest.mark.parametrize("missing", sorted(_step_data()))
def test_tac_step_figures_missing_vector_fails(missing):
    data = _step_data()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.tac_step_figures(data, _steered_block(), _STEPS)


@pytest.mark.parametrize("steps", [
    {"up": (2e-6, 5e-6), "down": (5e-6, 8e-6 + 1e-9)},
    {"up": (0.05e-6, 5e-6)},
], ids=["past_the_end", "before_the_start"])
def test_tac_step_figures_of_a_window_outside_the_run_fail(steps):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.tac_step_figures(_step_data(), _steered_block(), steps)


@pytest.mark.parametrize("window", [(5e-6, 5e-6), (5e-6, 5e-6 + 99e-9)], ids=["empty", "short"])
def test_tac_step_figures_of_an_empty_or_short_window_fail(window):
    with pytest.raises(MeasureError, match="empty or shorter than the 100 ns average"):
        measure.tac_step_figures(_step_data(), _steered_block(), {"up": window})


def test_tac_step_figures_of_a_window_without_samples_fail():
    with pytest.raises(MeasureError, match="no samples"):
        measure.tac_step_figures(_step_data(), _steered_block(), {"up": (2.2e-6, 2.7e-6)})


@pytest.mark.parametrize("leg_1, tac, message", [
    ([0.0] * 9, _TAC, "OUT1 carries no current before step up"),
    (_STEADY, [0.0] * 9, "TAC_OUT carries no current before step up"),
    (_STEADY[:-1], _TAC, "mismatched"),
    (_STEADY[:4] + [math.nan] + _STEADY[5:], _TAC, "not finite"),
])
def test_tac_step_figures_of_bad_currents_fail(leg_1, tac, message):
    with pytest.raises(MeasureError, match=message):
        measure.tac_step_figures(_step_data(leg_1=leg_1, tac=tac), _steered_block(), _STEPS)


# Leg disturbance over 100 ns averages, on a 5 ns grid with sharp edges
_FINE_STEPS = {"up": (2e-6, 4e-6), "down": (4e-6, 6e-6)}
_EDGE       = 0.01e-9


def _pulse(start, width, share):
    """Breakpoints of a rectangular pulse of share of 2 uA on a 2 uA leg."""
    return [(start, 2e-6), (start + _EDGE, 2e-6 * (1 + share)),
            (start + width, 2e-6 * (1 + share)), (start + width + _EDGE, 2e-6)]


def _fine_data(leg_1=(), leg_2=(), steered_1=(), steered_2=(), pct=None):
    """Steady vectors with the breakpoints of each waveform added, from 0 to 6 us."""
    grid = [index * 5e-9 for index in range(1201)]
    waves = {"i(vout1)": (2e-6, leg_1), "i(vout2)": (2e-6, leg_2),
             "v(xdut.t_1_s)": (2.9, steered_1), "v(xdut.t_2_s)": (2.9, steered_2)}
    if pct is not None:
        waves["v(xdut.pct)"] = (1.5, pct)
    times = sorted(set(grid) | {time for _, points in waves.values() for time, _ in points})
    data = {"time": times, "v(vdd)": [3.3] * len(times),
            "i(vtac_out)": [0.66e-6 if time < 2e-6 or time > 4e-6 else 2.64e-6
                            for time in times]}
    for name, (steady, points) in waves.items():
        corners = [(0.0, steady)] + list(points) + [(times[-1], steady)]
        data[name] = [measure.value_at([time for time, _ in corners],
                                       [value for _, value in corners], time) for time in times]
    return data


def test_a_short_spike_on_a_leg_passes():
    figures = measure.tac_step_figures(_fine_data(leg_1=_pulse(2.3e-6, 1e-9, 0.5)),
                                       _steered_block(), _FINE_STEPS)
    assert figures["tac_step_up_pct"] == pytest.approx(50)
    assert figures["leg_disturb_pct"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("delay", [0.0, 50e-9, 55e-9], ids=["at_edge", "50ns", "55ns"])
def test_a_held_step_on_a_leg_fails(delay):
    figures = measure.tac_step_figures(_fine_data(leg_1=_pulse(2e-6 + delay, 200e-9, 0.011)),
                                       _steered_block(), _FINE_STEPS)
    assert figures["leg_disturb_up_pct"] == pytest.approx(1.1, rel=1e-3)
    assert figures["leg_disturb_pct"] > 1.0
    assert figures["leg_disturb_down_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.015, 0.008), (0.008, 0.015)])
def test_leg_disturbance_picks_the_worst_leg_in_both_orders(first, second):
    data = _fine_data(leg_1=_pulse(2.5e-6, 300e-9, first), leg_2=_pulse(4.5e-6, 300e-9, second))
    figures = measure.tac_step_figures(data, _steered_block(), _FINE_STEPS)
    assert figures["leg_disturb_up_pct"] == pytest.approx(first * 100, rel=1e-3)
    assert figures["leg_disturb_down_pct"] == pytest.approx(second * 100, rel=1e-3)
    assert figures["leg_disturb_pct"] == pytest.approx(max(first, second) * 100, rel=1e-3)


def test_leg_disturbance_is_measured_from_the_average_before_the_edge():
    # a leg 1 % low through the 100 ns before the edge and back at 2 uA after it
    before = [(1.9e-6, 2e-6), (1.9e-6 + _EDGE, 1.98e-6), (2e-6, 1.98e-6), (2e-6 + _EDGE, 2e-6)]
    figures = measure.tac_step_figures(_fine_data(leg_1=before), _steered_block(), _FINE_STEPS)
    assert figures["leg_disturb_up_pct"] == pytest.approx(2 / 1.98, rel=1e-3)


def _dip(start, low):
    return [(start, 2.9), (start + 100e-9, low), (start + 200e-9, 2.9)]


@pytest.mark.parametrize("first, second", [(2.9, 3.1), (3.1, 2.9)])
def test_steered_headroom_picks_the_lowest_node_in_both_orders(first, second):
    data = _fine_data(steered_1=_dip(2.5e-6, first) + _dip(4.5e-6, 3.0),
                      steered_2=_dip(2.7e-6, second) + _dip(4.7e-6, 3.05))
    figures = measure.tac_step_figures(data, _steered_block(), _FINE_STEPS)
    assert figures["steered_vsd_min_up_v"] == pytest.approx(0.2)
    assert figures["steered_vsd_min_down_v"] == pytest.approx(0.25)


def test_cascode_line_lift_of_a_block_with_pct():
    block = _steered_block()
    block["devices"].append({"name": "XSA1P", "model": "sg13_hv_pmos",
                             "nets": ["CA1", "ENB1", "PCT", "VDD"], "params": {}})
    data = _fine_data(pct=[(2.1e-6, 1.5), (2.2e-6, 1.52), (2.4e-6, 1.5),
                           (4.1e-6, 1.5), (4.2e-6, 1.493), (4.4e-6, 1.5)])
    figures = measure.tac_step_figures(data, block, _FINE_STEPS)
    assert figures["pct_lift_up_mv"] == pytest.approx(20)
    assert figures["pct_lift_down_mv"] == pytest.approx(7)
    del data["v(xdut.pct)"]
    with pytest.raises(MeasureError, match="no vector v\\(xdut.pct\\)"):
        measure.tac_step_figures(data, block, _FINE_STEPS)


# ------------------------------------------------------------------------------
# Zero-state start
# ------------------------------------------------------------------------------

def _zero_start(pgp=3.3, pc=3.3, pg=3.3, d=None):
    data = {"v(vdd)": [3.3, 3.3], "v(xdut.pgp)": [pgp, 2.4], "v(xdut.pc)": [pc, 2.1],
            "v(xdut.pg)": [pg, 2.4]}
    if d is not None:
        data["v(xdut.d)"] = [d, 0.05]
    return data


def test_zero_start_held_at_vdd_passes():
    assert measure.zero_start_problem(_zero_start(), _block()) is None
    assert measure.zero_start_problem(_zero_start(pg=3.3 - 0.0099), _block()) is None


@pytest.mark.parametrize("net", ["pgp", "pc", "pg"])
def test_zero_start_with_a_line_just_below_vdd_fails(net):
    problem = measure.zero_start_problem(_zero_start(**{net: 3.3 - 0.0101}), _block())
    assert problem.startswith(f"{net.upper()} starts at 3.290 V")


def test_zero_start_names_the_first_line_off_in_both_orders():
    assert measure.zero_start_problem(_zero_start(pgp=2.4, pg=2.0), _block()).startswith("PGP")
    assert measure.zero_start_problem(_zero_start(pc=2.0, pg=2.4), _block()).startswith("PC")


@pytest.mark.parametrize("missing", sorted(_zero_start()))
def test_zero_start_missing_vector_fails(missing):
    data = _zero_start()
    del data[missing]
    with pytest.raises(MeasureError, match="no vector"):
        measure.zero_start_problem(data, _block())


@pytest.mark.parametrize("d", [0.0, 0.0099, -0.0099])
def test_zero_start_with_the_detector_at_vss_passes(d):
    assert measure.zero_start_problem(_zero_start(d=d), _block(), detector_low=True) is None


@pytest.mark.parametrize("d", [0.0101, -0.0101, 3.3])
def test_zero_start_with_the_detector_off_vss_fails(d):
    problem = measure.zero_start_problem(_zero_start(d=d), _block(), detector_low=True)
    assert problem.startswith(f"D starts at {d:.3f} V, not held at VSS")


def test_zero_start_checks_the_gate_lines_before_the_detector():
    problem = measure.zero_start_problem(_zero_start(pc=2.0, d=3.3), _block(), detector_low=True)
    assert problem.startswith("PC")


def test_zero_start_leaves_the_detector_alone_without_detector_low():
    assert measure.zero_start_problem(_zero_start(d=3.3), _block()) is None


def _block_with_g():
    block = _block()
    block["devices"].append({"name": "XMNP", "model": "sg13_hv_nmos",
                             "nets": ["PGC", "G", "R2T", "VSS"], "params": {}})
    return block


@pytest.mark.parametrize("g", [0.0, 0.0099, -0.0099])
def test_zero_start_with_the_ctat_gate_at_vss_passes(g):
    data = dict(_zero_start(), **{"v(xdut.g)": [g, 1.6]})
    assert measure.zero_start_problem(data, _block_with_g()) is None


@pytest.mark.parametrize("g", [0.0101, 1.6])
def test_zero_start_with_the_ctat_gate_off_vss_fails(g):
    data = dict(_zero_start(), **{"v(xdut.g)": [g, 1.6]})
    problem = measure.zero_start_problem(data, _block_with_g())
    assert problem.startswith(f"G starts at {g:.3f} V, not held at VSS")


def test_zero_start_of_a_block_with_g_but_no_g_vector_fails():
    with pytest.raises(MeasureError, match="no vector v\\(xdut.g\\)"):
        measure.zero_start_problem(_zero_start(), _block_with_g())


def test_zero_start_with_detector_low_needs_the_detector_vector():
    with pytest.raises(MeasureError, match="no vector v\\(xdut.d\\)"):
        measure.zero_start_problem(_zero_start(), _block(), detector_low=True)


# ------------------------------------------------------------------------------
# Detector crossing
# ------------------------------------------------------------------------------

def _trip(current, times=(0.0, 1e-6, 2e-6, 3e-6)):
    # the replica's drain current leaves its source at VTRIP, so ngspice gives it negative
    return {"time": list(times), "i(vtrip_xmi1)": [-value for value in current]}


def test_detector_crossing_is_interpolated():
    # XMI1 is 1u / 4u, so the threshold is 25 nA
    data = _trip([0.0, 0.0, 10e-9, 40e-9])
    assert measure.detector_crossing(data, _block(), 0.0) == pytest.approx(2.5e-6)
    assert measure.detector_crossing(data, _block(), 0.5e-6) == pytest.approx(2.0e-6)


def test_detector_crossing_from_a_release_between_samples():
    data = _trip([0.0, 20e-9, 30e-9, 40e-9])
    # 22 nA at the release, 25 nA at 1.5 us
    assert measure.detector_crossing(data, _block(), 1.2e-6) == pytest.approx(0.3e-6)


def test_detector_above_the_threshold_at_release_crosses_at_once():
    assert measure.detector_crossing(_trip([30e-9] * 4), _block(), 0.0) == 0.0


def test_detector_that_never_crosses_gives_the_span_after_release():
    data = _trip([0.0, 10e-9, 24e-9, 24.9e-9])
    assert measure.detector_crossing(data, _block(), 0.0) == pytest.approx(3e-6)
    assert measure.detector_crossing(data, _block(), 1e-6) == pytest.approx(2e-6)


@pytest.mark.parametrize("change, message", [
    ("no_time",    "no vector time"),
    ("no_replica", "no vector i\\(vtrip_xmi1\\)"),
    ("late",       "outside the run"),
    ("short",      "mismatched"),
])
def test_detector_crossing_of_a_bad_run_fails(change, message):
    data, release = _trip([0.0, 0.0, 10e-9, 40e-9]), 0.0
    if change == "no_time":
        del data["time"]
    elif change == "no_replica":
        del data["i(vtrip_xmi1)"]
    elif change == "late":
        release = 3.5e-6
    else:
        data["i(vtrip_xmi1)"].pop()
    with pytest.raises(MeasureError, match=message):
        measure.detector_crossing(data, _block(), release)


def test_detector_crossing_reads_the_replica_of_the_injector_into_pgp():
    # listed last after devices that injectors() also takes, so the first would be wrong
    block = _gated_block("inv_n", "clamp", "pc", "pgp")
    data = _trip([0.0, 0.0, 10e-9, 40e-9])
    assert measure.detector_crossing(data, block, 0.0) == pytest.approx(2.5e-6)


def test_detector_crossing_of_a_block_without_an_injector_into_pgp_reads_the_first():
    block = _gated_block("pc", "clamp")
    data = {"time": [0.0, 1e-6, 2e-6, 3e-6], "i(vtrip_xmi2)": [0.0, 0.0, -10e-9, -40e-9]}
    assert measure.detector_crossing(data, block, 0.0) == pytest.approx(2.5e-6)


def test_detector_crossing_of_a_block_without_an_injector_fails():
    block = measure.read_subckt((CASES / "bench_steered_block.spice").read_text(), "steer")
    with pytest.raises(MeasureError, match="gate on D"):
        measure.detector_crossing(_trip([0.0] * 4), block, 0.0)


# ------------------------------------------------------------------------------
# Supply step figures
# ------------------------------------------------------------------------------

# the supply_step bench's two edges on a fine grid, each window 2 us long
_SUPPLY_STEPS = {"step": (1e-6, 3e-6), "back": (3e-6, 5e-6)}


def _supply_data(out1=(), tac=(), pg=(), nominal=2e-6, tac_nominal=0.6e-6):
    """Steady outputs with the breakpoints of each waveform added, from 0 to 5 us.
    The supply steps by 0.1 V with 100 ns edges at 1 us and back at 3 us."""
    grid = [index * 5e-9 for index in range(1001)]
    supply = [(0.0, 3.0), (1e-6, 3.0), (1.1e-6, 3.1), (3e-6, 3.1), (3.1e-6, 3.0)]
    waves = {"i(vout1)": (nominal, out1), "i(vout2)": (nominal, ()),
             "i(vtac_out)": (tac_nominal, tac), "v(vdd)": (3.0, supply),
             "v(xdut.pg)": (2.2, pg)}
    times = sorted(set(grid) | {time for _, points in waves.values() for time, _ in points})
    data = {"time": times}
    for name, (steady, points) in waves.items():
        corners = [(0.0, steady)] + list(points) + [(times[-1], steady)]
        if name == "v(vdd)":
            corners = list(points) + [(times[-1], 3.0)]
        data[name] = [measure.value_at([time for time, _ in corners],
                                       [value for _, value in corners], time) for time in times]
    if not pg:
        # the line follows the supply 0.8 V below it
        data["v(xdut.pg)"] = [value - 0.8 for value in data["v(vdd)"]]
    # and the cascode line of the steered block 1.2 V below it
    data["v(xdut.pc)"] = [value - 1.2 for value in data["v(vdd)"]]
    return data


def _supply_block():
    block = _steered_block()
    block["devices"].append({"name": "XREF", "model": "sg13_hv_pmos",
                             "nets": ["PG", "PG", "VDD", "VDD"], "params": {}})
    return block


def _share_pulse(start, width, share, steady):
    return [(start, steady), (start + _EDGE, steady * (1 + share)),
            (start + width, steady * (1 + share)), (start + width + _EDGE, steady)]


def test_supply_step_a_held_change_just_past_the_limit_fails():
    data = _supply_data(out1=_share_pulse(1.05e-6, 200e-9, 0.011, 2e-6))
    figures = measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)
    assert figures["leg_disturb_step_pct"] == pytest.approx(1.1, rel=1e-3)
    assert figures["leg_disturb_pct"] > 1.0
    assert figures["leg_disturb_back_pct"] == pytest.approx(0.0, abs=1e-9)


def test_supply_step_a_short_spike_passes():
    data = _supply_data(tac=_share_pulse(3.2e-6, 1e-9, 0.5, 0.6e-6))
    figures = measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)
    assert figures["leg_disturb_back_pct"] == pytest.approx(0.5, rel=0.01)
    assert figures["leg_disturb_pct"] < 1.0


@pytest.mark.parametrize("first, second", [(0.015, 0.008), (0.008, 0.015)])
def test_supply_step_picks_the_worst_output_in_both_orders(first, second):
    data = _supply_data(out1=_share_pulse(1.2e-6, 300e-9, first, 2e-6),
                        tac=_share_pulse(1.3e-6, 300e-9, second, 0.6e-6))
    figures = measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)
    assert figures["leg_disturb_step_pct"] == pytest.approx(max(first, second) * 100, rel=1e-3)


def test_supply_step_counts_tac_out_as_an_output():
    data = _supply_data(tac=_share_pulse(1.2e-6, 300e-9, 0.02, 0.6e-6))
    figures = measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)
    assert figures["leg_disturb_pct"] == pytest.approx(2.0, rel=1e-3)


def test_supply_step_of_a_known_capacitance_to_vdd():
    # 5.9 fF to VDD on TAC_OUT at 0.59 uA: C dV/dt = 5.9 nA for the 100 ns edge,
    # which is 1 % of the current as a 100 ns average (architecture section 2.9)
    capacitance, current = 5.9e-15, 0.59e-6
    extra = capacitance * 0.1 / 100e-9
    tac = [(1e-6, current), (1e-6 + _EDGE, current + extra), (1.1e-6, current + extra),
           (1.1e-6 + _EDGE, current)]
    data = _supply_data(tac=tac, tac_nominal=current)
    figures = measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)
    assert figures["leg_disturb_step_pct"] == pytest.approx(1.0, rel=2e-3)


def test_supply_step_line_move_of_a_lagging_line():
    # PG lags the supply by 3 mV at the end of the edge and catches up 200 ns later
    pg = [(1e-6, 2.2), (1.1e-6, 2.297), (1.3e-6, 2.3), (3e-6, 2.3), (3.1e-6, 2.2)]
    data = _supply_data(pg=pg)
    figures = measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)
    assert figures["vsg_pg_step_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vsg_pg_back_mv"] == pytest.approx(0.0, abs=1e-6)


def test_supply_step_settling_time_of_the_slowest_output():
    out1 = [(1e-6, 2e-6), (1.1e-6, 2.06e-6), (1.6e-6, 2.02e-6), (1.7e-6, 2e-6)]
    figures = measure.supply_step_case(_supply_data(out1=out1), _supply_block(), _SUPPLY_STEPS)
    # 2.02 uA is 1 % above 2 uA at 1.6 us, and within 1 % after it
    assert figures["settle_step_us"] == pytest.approx(0.6, abs=0.01)
    assert figures["settle_us"] == pytest.approx(0.6, abs=0.01)


def test_supply_step_output_not_settled_before_the_next_edge_fails():
    out1 = [(1e-6, 2e-6), (1.1e-6, 2.1e-6), (2.95e-6, 2.1e-6), (3e-6, 2e-6)]
    with pytest.raises(MeasureError, match="OUT1 has not settled"):
        measure.supply_step_case(_supply_data(out1=out1), _supply_block(), _SUPPLY_STEPS)


@pytest.mark.parametrize("missing", ["i(vout1)", "i(vtac_out)", "v(vdd)", "time"])
def test_supply_step_missing_vector_fails(missing):
    data = _supply_data()
    del data[missing]
    with pytest.raises(MeasureError):
        measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)


def test_supply_step_missing_line_vector_fails():
    data = _supply_data()
    del data["v(xdut.pg)"]
    with pytest.raises(MeasureError, match="no vector"):
        measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)


def test_supply_step_garbled_vector_fails():
    data = _supply_data()
    data["i(vout2)"] = data["i(vout2)"][:-3]
    with pytest.raises(MeasureError):
        measure.supply_step_case(data, _supply_block(), _SUPPLY_STEPS)


@pytest.mark.parametrize("first, second", [(1.2, 0.4), (0.4, 1.2)])
def test_supply_step_figures_pick_the_worst_code_in_both_orders(first, second):
    cases = {"code0": _supply_data(out1=_share_pulse(1.2e-6, 300e-9, first / 100, 2e-6)),
             "code3": _supply_data(out1=_share_pulse(1.2e-6, 300e-9, second / 100, 2e-6))}
    figures = measure.supply_step_figures(cases, _supply_block(), _SUPPLY_STEPS)
    assert figures["code0_leg_disturb_pct"] == pytest.approx(first, rel=1e-3)
    assert figures["code3_leg_disturb_pct"] == pytest.approx(second, rel=1e-3)
    assert figures["leg_disturb_pct"] == pytest.approx(max(first, second), rel=1e-3)


def test_supply_step_figures_without_cases_fail():
    with pytest.raises(MeasureError, match="no supply_step case"):
        measure.supply_step_figures({}, _supply_block(), _SUPPLY_STEPS)


def test_disturbance_is_one_measurement_for_the_tac_and_supply_steps():
    # the same leg waveform gives the same disturbance through both benches' figures
    leg = _pulse(2.2e-6, 300e-9, 0.012)
    tac = measure.tac_step_figures(_fine_data(leg_1=leg), _steered_block(), _FINE_STEPS)
    shared = measure.disturbance_pct(_fine_data(leg_1=leg)["time"],
                                     {"OUT1": _fine_data(leg_1=leg)["i(vout1)"]}, _FINE_STEPS)
    assert tac["leg_disturb_up_pct"] == pytest.approx(shared["up:OUT1"])
