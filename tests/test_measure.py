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
    case = measure.startup_case(_start_data(), _block(), valid=0.0)
    assert case["legs"]["OUT1"] == pytest.approx((2.0, 2.0))
    assert case["legs"]["OUT2"] == pytest.approx((2.0, 2.2))
    assert case["vce_max_v"] == pytest.approx(0.8)


def test_startup_case_past_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.startup_case(_start_data(), _block(), valid=3.1e-6)


def test_startup_case_missing_time_fails():
    data = _start_data()
    del data["time"]
    with pytest.raises(MeasureError, match="no vector time"):
        measure.startup_case(data, _block(), valid=0.0)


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
