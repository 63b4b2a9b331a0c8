# ==============================================================================
# test_startup_figures.py    Start-up bench figures over every start case
# ==============================================================================

import importlib.util
import math
import re
import tomllib
from pathlib import Path

import pytest

from jolt_bias import JoltError, bench, measure
from jolt_bias.measure import MeasureError
from ascii_raw import write_raw

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases"
NETLIST = ROOT / "netlist" / "dvbe_bias.spice"
CONFIG  = ROOT / "signoff" / "dvbe_bias.toml"

_spec = importlib.util.spec_from_file_location("bench_run", ROOT / "benches" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

LEG_UA = 2.0
TAC_UA = 2.0 / 3 * 4
STEP   = 0.1e-6


def _tac_block():
    return measure.read_subckt((CASES / "bench_tac_block.spice").read_text(), "tac")


def _leg_block():
    return measure.read_subckt((CASES / "bench_block.spice").read_text(), "blk")


def _project_row(figure):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row for row in rows if row["figure"] == figure)


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def _times(end):
    return [index * STEP for index in range(round(end / STEP) + 1)]


def _output(times, valid, final_ua, settle_us):
    """An output 10 % low up to valid + settle_us and at final_ua from the next sample."""
    edge = valid + settle_us * 1e-6 + STEP / 2
    return [(0.9 if time < edge else 1.0) * final_ua * 1e-6 for time in times]


def _run(block, valid, legs=None, settle_us=2.0, tac_ua=TAC_UA, tac_settle_us=2.0,
         crossing_us=1.0, end=None):
    """Vectors of one start case: every leg at LEG_UA unless legs names it, TAC_OUT
    where the block has it, each HBT net at 0.7 V and the trip replica of XMI1
    conducting 50 nA from valid + crossing_us."""
    times = _times(valid + 12.2e-6 if end is None else end)
    legs = legs or {}
    data = {"time": times}
    for port in measure.leg_ports(block):
        data[f"i(v{port.lower()})"] = _output(times, valid, legs.get(port, LEG_UA), settle_us)
    if measure.tac_ports(block):
        data["i(vtac_out)"] = _output(times, valid, tac_ua, tac_settle_us)
    for collector, emitter in measure.hbt_terminals(block):
        for net in (collector, emitter):
            probe = measure.voltage(net, block["ports"])
            if probe != "0":
                data[probe] = [0.7] * len(times)
    trip = valid + crossing_us * 1e-6
    data["i(vtrip_xmi1)"] = [-50e-9 if time > trip else 0.0 for time in times]
    return data


def _figures(results, block=None, tac_ua=TAC_UA):
    block = block or _tac_block()
    return bench.figures("startup", results, block, Path("."), LEG_UA, tac_ua)


# ------------------------------------------------------------------------------
# Settling time of the D-low case against its row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settle_us, fails", [(10.1, True), (9.9, False)])
def test_dlow_case_settling_just_past_and_inside_the_row(settle_us, fails):
    block = _tac_block()
    found = _figures({"ramp_1u":   _run(block, bench.VALID["ramp_1u"]),
                      "zero_dlow": _run(block, 0.0, settle_us=settle_us, crossing_us=3.0)})
    assert found["settle_time_us"] == pytest.approx(settle_us)
    assert found["zero_dlow_settle_us"] == pytest.approx(settle_us)
    assert (found["settle_time_us"] > _project_row("startup.settle_time_us")["max"]) is fails


def test_dlow_case_prints_its_settling_after_the_crossing():
    block = _tac_block()
    found = _figures({"zero_dlow": _run(block, 0.0, settle_us=7.5, crossing_us=3.0)})
    assert found["zero_dlow_d_cross_us"] == pytest.approx(3.05, abs=0.06)
    assert found["zero_dlow_after_cross_us"] == pytest.approx(7.5 - found["zero_dlow_d_cross_us"])


@pytest.mark.parametrize("case, vector", [("zero_dlow", "i(vtrip_xmi1)"), ("zero", "i(vtac_out)")],
                         ids=["dlow_replica", "tac_out"])
def test_start_case_without_a_vector_it_needs_fails(case, vector):
    """The D-low case needs the replica injector's current, and a block with
    TAC_OUT needs TAC_OUT's current."""
    block = _tac_block()
    data = _run(block, 0.0)
    del data[vector]
    with pytest.raises(MeasureError, match=f"no vector {re.escape(vector)}"):
        _figures({case: data})


# ------------------------------------------------------------------------------
# Worst of two cases
# ------------------------------------------------------------------------------

# Each worst figure comes from the other case than the one before it, so a
# figure read from the wrong case cannot pass.
_LOW  = {"legs": {"OUT1": 1.9, "OUT2": 2.0}, "settle_us": 3.0, "tac_ua": 2.5,
         "tac_settle_us": 6.0}
_HIGH = {"legs": {"OUT1": 2.0, "OUT2": 2.1}, "settle_us": 7.0, "tac_ua": 2.8,
         "tac_settle_us": 2.0}


@pytest.mark.parametrize("first, second", [(_LOW, _HIGH), (_HIGH, _LOW)], ids=["low", "high"])
@pytest.mark.parametrize("cases", [("ramp_1u", "zero_dlow"), ("zero_dlow", "ramp_1u")])
def test_startup_figures_pick_the_worst_of_two_cases_in_both_orders(first, second, cases):
    block = _tac_block()
    results = {case: _run(block, bench.VALID[case], **shape)
               for case, shape in zip(cases, (first, second))}
    found = _figures(results)
    assert found["ileg_min_ua"] == pytest.approx(1.9)
    assert found["ileg_max_ua"] == pytest.approx(2.1)
    assert found["settle_time_us"] == pytest.approx(7.0)
    assert found["tac_min_ua"] == pytest.approx(2.5)
    assert found["tac_max_ua"] == pytest.approx(2.8)
    assert found["tac_settle_us"] == pytest.approx(6.0)


@pytest.mark.parametrize("cases", [
    {"ramp_1u": {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": 1.0, "vce_max_v": 0.7,
                 "tac": (2.5, 2.5), "tac_settle_us": 6.0},
     "zero":    {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": 1.0, "vce_max_v": 0.7,
                 "tac": (2.8, 2.8), "tac_settle_us": 2.0}},
    {"zero":    {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": 1.0, "vce_max_v": 0.7,
                 "tac": (2.8, 2.8), "tac_settle_us": 2.0},
     "ramp_1u": {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": 1.0, "vce_max_v": 0.7,
                 "tac": (2.5, 2.5), "tac_settle_us": 6.0}},
], ids=["ramp_first", "zero_first"])
def test_tac_figures_pick_the_worst_case_in_both_orders(cases):
    found = measure.startup_figures(cases)
    assert (found["tac_min_ua"], found["tac_max_ua"], found["tac_settle_us"]) == (2.5, 2.8, 6.0)


# ------------------------------------------------------------------------------
# Brown-out cases
# ------------------------------------------------------------------------------

def _rising(times):
    # 0.1 uA per us, so every reading names the time it was taken at
    return [time * 0.1 for time in times]


def test_brown_out_case_reads_its_currents_at_18_and_20_us():
    block = _tac_block()
    data = _run(block, bench.VALID["brown_2v0"])
    for name in ("i(vout1)", "i(vout2)", "i(vtac_out)"):
        data[name] = _rising(data["time"])
    assert bench.VALID["brown_2v0"] == bench.VALID["brown_0v3"] == 8e-6
    case = measure.startup_case(data, block, bench.VALID["brown_2v0"], LEG_UA, TAC_UA)
    assert case["legs"]["OUT1"] == pytest.approx((1.8, 2.0))
    assert case["tac"] == pytest.approx((1.8, 2.0))

    found = _figures({"brown_2v0": data})
    assert found["brown_2v0_out1_ua"] == pytest.approx(1.8)
    assert found["brown_2v0_tac_out_ua"] == pytest.approx(1.8)
    assert found["settle_pct"] == pytest.approx(0.2 / 1.8 * 100)


def test_brown_out_run_that_ends_before_20_us_fails():
    block = _tac_block()
    data = _run(block, bench.VALID["brown_0v3"], end=19.9e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        _figures({"brown_0v3": data})


def test_brown_out_cases_start_from_the_operating_point():
    for case in ("brown_2v0", "brown_0v3"):
        assert case not in bench.ZERO_CASES and case not in bench.DETECTOR_LOW
        assert bench.settings(case) == bench.KLU_FIRST_SETTINGS
        assert bench.start_problem(case, {}, _tac_block()) is None


# ------------------------------------------------------------------------------
# TAC_OUT
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nominal", [None, 0.0, -1.0, math.nan, True, "2.667"])
def test_block_with_tac_out_without_its_nominal_current_fails(nominal):
    with pytest.raises(MeasureError, match="nominal TAC_OUT current"):
        measure.startup_case(_run(_tac_block(), 0.0), _tac_block(), 0.0, LEG_UA, nominal)


@pytest.mark.parametrize("share, settle_us", [(0.24, 12.0), (0.26, 4.0)])
def test_tac_out_below_a_quarter_of_its_nominal_has_not_started(share, settle_us):
    block = _tac_block()
    data = _run(block, 0.0, tac_ua=share * TAC_UA, tac_settle_us=4.0)
    case = measure.startup_case(data, block, 0.0, LEG_UA, TAC_UA)
    assert case["tac_settle_us"] == pytest.approx(settle_us)


def test_tac_out_is_judged_against_its_own_nominal_current():
    # 0.6 uA is above a quarter of the 2 uA leg and below a quarter of 2.667 uA
    block = _tac_block()
    data = _run(block, 0.0, tac_ua=0.6, tac_settle_us=4.0)
    assert measure.startup_case(data, block, 0.0, LEG_UA, TAC_UA)["tac_settle_us"] == 12.0
    assert measure.startup_case(data, block, 0.0, LEG_UA, 2.0)["tac_settle_us"] == 4.0


def test_tac_settling_is_not_the_leg_settling():
    block = _tac_block()
    found = _figures({"zero": _run(block, 0.0, settle_us=1.0, tac_settle_us=8.0)})
    assert found["settle_time_us"] == pytest.approx(1.0)
    assert found["tac_settle_us"] == pytest.approx(8.0)
    assert found["zero_tac_settle_us"] == pytest.approx(8.0)


def test_block_without_tac_out_has_no_tac_figures():
    block = _leg_block()
    found = _figures({"zero": _run(block, 0.0), "zero_dlow": _run(block, 0.0)}, block, None)
    assert not any("tac" in name for name in found)
    assert found["settle_time_us"] == pytest.approx(2.0)


@pytest.mark.parametrize("change", ["one_case", "none", "nan", "not_a_pair", "no_settle"])
def test_startup_figures_of_bad_tac_results_fail(change):
    good = {"legs": {"OUT1": (2.0, 2.0)}, "settle_us": 1.0, "vce_max_v": 0.7,
            "tac": (2.6, 2.6), "tac_settle_us": 2.0}
    bad = dict(good)
    if change == "one_case":
        del bad["tac"], bad["tac_settle_us"]
    elif change == "none":
        bad["tac"] = (None, 2.6)
    elif change == "nan":
        bad["tac_settle_us"] = math.nan
    elif change == "not_a_pair":
        bad["tac"] = 2.6
    else:
        del bad["tac_settle_us"]
    with pytest.raises(MeasureError):
        measure.startup_figures({"ramp_1u": good, "zero": bad})


# ------------------------------------------------------------------------------
# Nominal TAC_OUT current
# ------------------------------------------------------------------------------

def _design(tmp_path, tac_units):
    text = (ROOT / "designs" / "dvbe_bias" / "spec.toml").read_text()
    assert "tac_units      = 4\n" in text
    folder = tmp_path / "designs" / "other"
    folder.mkdir(parents=True)
    (folder / "spec.toml").write_text(text.replace("tac_units      = 4\n",
                                                   f"tac_units      = {tac_units}\n"))
    return tmp_path


def test_nominal_tac_current_of_dvbe_bias_is_four_thirds_of_a_leg():
    nominal = bench.nominal_tac_ua("dvbe_bias")
    assert nominal == pytest.approx(4 / 3 * bench.nominal_leg_ua("dvbe_bias"))
    assert nominal == pytest.approx(2.667, abs=1e-3)


@pytest.mark.parametrize("units, nominal", [(2, 4 / 3), (0, None)])
def test_nominal_tac_current_follows_the_unit_count_of_the_spec(tmp_path, units, nominal):
    root = _design(tmp_path, units)
    assert bench.nominal_tac_ua("other", root) == (pytest.approx(nominal) if nominal else None)


def test_nominal_tac_current_of_a_missing_design_fails(tmp_path):
    with pytest.raises(JoltError, match="file not found"):
        bench.nominal_tac_ua("absent", tmp_path)


def test_tac_rows_are_15_percent_about_the_nominal_current():
    nominal = bench.nominal_tac_ua("dvbe_bias")
    assert _project_row("startup.tac_min_ua")["min"] == pytest.approx(0.85 * nominal, abs=1e-3)
    assert _project_row("startup.tac_max_ua")["max"] == pytest.approx(1.15 * nominal, abs=1e-3)
    assert _project_row("startup.tac_settle_us")["max"] == 10


# ------------------------------------------------------------------------------
# Bench runner with every start case
# ------------------------------------------------------------------------------

_write_raw = write_raw


def _fake_case(folder, stem, case):
    """A settled run of one case with every vector that dut.inc saves."""
    saved = (folder / "dut.inc").read_text().splitlines()[-1].split()[1:]
    valid = bench.VALID[case]
    times = _times(valid + 12.2e-6)
    vectors = {"time": times}
    for name in saved:
        if name.startswith("i(vout"):
            vectors[name] = _output(times, valid, LEG_UA, 3.0)
        elif name == "i(vtac_out)":
            vectors[name] = _output(times, valid, TAC_UA, 4.0)
        elif name.startswith("i(vtrip_"):
            vectors[name] = [-1e-6 if time > valid + 1e-6 else 0.0 for time in times]
        elif name in ("v(xdut.d)", "v(xdut.g)"):
            vectors[name] = [0.0] * len(times)
        else:
            vectors[name] = [3.3] * len(times)
    _write_raw(folder / f"{stem}.raw", vectors)


def test_startup_bench_prints_the_tac_and_brown_out_figures(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    ran = []

    def fake(folder, deck, environment, nodeset="", order=run.SETTINGS, accept=None):
        case = next(case for case, stem in bench.BENCHES["startup"].items() if stem == deck.stem)
        _fake_case(folder, deck.stem, case)
        assert accept is None or accept() is None
        ran.append(case)
        return order[0]

    monkeypatch.setattr(run, "simulate_with_fallback", fake)
    header = tmp_path / "header.spice"
    header.write_text("* written by tests/test_startup_figures.py\n.param vdd=3.3\n")
    argv = ["startup", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(header), "--netlist", str(NETLIST)]
    assert run.main(argv) == 0, capsys.readouterr().err
    assert ran == list(bench.BENCHES["startup"])

    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    assert printed["settle_time_us"] == pytest.approx(3.0)
    assert printed["tac_min_ua"] == pytest.approx(TAC_UA, rel=1e-5)
    assert printed["tac_max_ua"] == pytest.approx(TAC_UA, rel=1e-5)
    assert printed["tac_settle_us"] == pytest.approx(4.0)
    assert printed["zero_dlow_after_cross_us"] == pytest.approx(
        printed["zero_dlow_settle_us"] - printed["zero_dlow_d_cross_us"], abs=1e-4)
    for case in ("brown_2v0", "brown_0v3"):
        assert printed[f"{case}_settle_us"] == pytest.approx(3.0)
        assert printed[f"{case}_tac_settle_us"] == pytest.approx(4.0)
        assert printed[f"{case}_setting"] == bench.SETTINGS.index(bench.KLU_FIRST_SETTINGS[0])
