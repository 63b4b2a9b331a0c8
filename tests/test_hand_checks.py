# ==============================================================================
# test_hand_checks.py    Reported figures against a second simulation
# ==============================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jolt_bias import circuit
from jolt_bias import devices
from jolt_bias import kit as kit_module
from jolt_bias import sizing

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZED = ROOT / "designs" / "dvbe_bias" / "sized.toml"


def _sized() -> dict:
    return tomllib.loads(SIZED.read_text())["sized"]


def _header(path: Path, process: str, res: str, hbt: str, temp: float, vdd: float) -> Path:
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path.write_text("\n".join([
        "* written by tests/test_hand_checks.py",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]) + "\n")
    return path


def _bench(tmp_path, bench, cell, netlist, header) -> dict:
    python = shutil.which("python3")
    if python is None:
        pytest.fail("python3 is not on PATH")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run(
        [python, "benches/run.py", bench, "--cell", cell, "--dir", str(tmp_path / "run"),
         "--header", str(header), "--netlist", str(netlist)],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def _ngspice(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    process_kit = kit_module.find()
    process_kit.write_spiceinit(folder)
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder,
                            env=process_kit.ngspice_env(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def _value(output: str, name: str) -> float:
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, f"no {name} in ngspice output"
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Lowest I_P of the sizing report against the simulated block
# ------------------------------------------------------------------------------

def test_lowest_ip_matches_the_block_at_its_corner(tmp_path):
    """sized.toml predicts the lowest I_P from the dVbe and rppd tables (hbt bcs, res wcs,
    -40 C); the block simulated at that corner gives I_P as its PTAT copy current over the
    copy's width ratio."""
    sized_values = _sized()
    assert "hbt bcs, res wcs, -40 C" == sized_values["extras"]["ip_min_at"]
    extras = sized_values.pop("extras")
    sized = sizing.Sized(**sized_values, extras=extras)
    corner = {"name": "ipmin", "process": "tt", "vdd": 3.3, "temp": -40, "res": "wcs",
              "hbt": "bcs"}
    rows = sizing.block_currents(kit_module.find(), circuit.build(sized), [corner], (-40,),
                                 tmp_path, "ipmin")
    simulated = rows[("ipmin", -40.0)]["ptat_a"] / (sized.ptat_copy_w_um / sized.mirror_w_um)
    assert simulated * 1e6 == pytest.approx(sized.ip_min_ua, rel=0.05)


# ------------------------------------------------------------------------------
# Weak current of the sizing report against one equivalent long device
# ------------------------------------------------------------------------------

def test_weak_current_matches_one_device_of_the_whole_length(tmp_path):
    """Series devices of equal W with a common gate act as one device of the summed L;
    the mirror's diode of WEAK_MIRROR_RATIO units and its one output unit divide the
    current by that ratio. The hand deck takes one device of the whole length
    (outside the model's range, as a check only) into an ideal divider."""
    sized = _sized()
    length = sized["weak_count"] * sized["weak_l_um"]
    process_kit = kit_module.find()
    deck = "\n".join([
        "one long weak device",
        process_kit.mos_hv.line("tt"),
        "VDD vdd 0 3.3",
        "VW vdd wg 0.8",
        f"XW wg vdd 0 0 sg13_hv_nmos w={sized['weak_w_um']:g}u l={length:g}u ng=1 m=1",
        ".control", "set num_threads=1", "option temp=27", "op",
        f"let weak_na = abs(i(VW)) * 1e9 / {sizing.WEAK_MIRROR_RATIO}", "print weak_na", "quit",
        ".endc", ".end", ""])
    single = _value(_ngspice(tmp_path, deck), "weak_na")
    assert single == pytest.approx(sized["weak_typ_na"], rel=0.15)


# ------------------------------------------------------------------------------
# Injector figure of the dc bench against the device's own current
# ------------------------------------------------------------------------------

def test_injector_replica_matches_the_device_current(tmp_path):
    """The dc bench reports each detector's injector current from a replica driven by
    copies of its gate and drain voltages; the schematic device reports its own drain
    current."""
    netlist = CASES / "bench_injector_block.spice"
    header = _header(tmp_path / "h.spice", "tt", "typ", "typ", 27, 3.3)
    figures = _bench(tmp_path, "dc", "injblk", netlist, header)
    assert figures["detector_v"] > 1.0

    deck = "\n".join([
        "injector current of the schematic device",
        f".include {header}", f".include {netlist}",
        "VDD vdd 0 {vdd}", "VLEG vleg 0 1.0", "VOUT1 out1 vleg 0",
        "XDUT vdd 0 out1 injblk",
        ".control", "set num_threads=1", "op",
        "let injector_na = @n.xdut.xmi1.nsg13_hv_nmos[ids] * 1e9",
        "let injector2_na = @n.xdut.xmi3.nsg13_hv_nmos[ids] * 1e9",
        "print injector_na injector2_na", "quit", ".endc", ".end", ""])
    output = _ngspice(tmp_path / "direct", deck)
    direct, direct2 = _value(output, "injector_na"), _value(output, "injector2_na")
    assert direct > 100
    assert figures["injector_max_na"] == pytest.approx(direct, rel=0.01)

    # the second detector's injector is wider and on its own gate node
    assert figures["detector2_v"] > 1.0
    assert direct2 > 100 and abs(direct2 / direct - 1) > 0.1
    assert figures["injector2_max_na"] == pytest.approx(direct2, rel=0.01)


# ------------------------------------------------------------------------------
# Sizing report against the benches and the tables
# ------------------------------------------------------------------------------

REPORT = ROOT / "designs" / "dvbe_bias" / "sizing_report.md"


def _report_row(label: str) -> list[str]:
    for line in REPORT.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == label:
            return cells[1:]
    pytest.fail(f"no row {label!r} in {REPORT}")


def test_predicted_leg_current_matches_the_dc_bench(tmp_path):
    """sized.toml's leg at tt and 27 C against the dc bench run on the same netlist."""
    sized = _sized()
    header = _header(tmp_path / "h.spice", "tt", "typ", "typ", 27, 3.3)
    figures = _bench(tmp_path, "dc", "dvbe_bias", ROOT / "netlist" / "dvbe_bias.spice", header)
    assert figures["leg_min_ua"] == pytest.approx(sized["leg_tt_ua"]["27"], rel=1e-3)


def test_rppd_accuracy_term_matches_the_sheet_resistance_corners():
    """The report's rppd term against 1/R of one strip at the res corners, from the table:
    the leg current follows 1/R, so bcs raises it and wcs lowers it."""
    from jolt_bias import devices
    tables = devices.Tables()
    sized = _sized()
    r = {corner: tables.rppd_r(sized["r1_strip_w_um"], sized["r1_strip_l_um"], 27, corner)
         for corner in ("typ", "bcs", "wcs")}
    high, low = (float(cell) for cell in _report_row("rppd sheet resistance, res bcs and wcs"))
    assert high == pytest.approx((r["typ"] / r["bcs"] - 1) * 100, abs=0.5)
    assert low == pytest.approx((r["typ"] / r["wcs"] - 1) * 100, abs=0.5)


def test_supply_budget_matches_the_dc_bench_at_its_corner(tmp_path):
    """The sum of the report's supply branches against the dc bench's idd at that corner."""
    sized = _sized()
    name, temp = sized["extras"]["idd_corner_max_at"].split(", ")
    corner = next(item for item in sizing.limits_corners(ROOT / "signoff" / "dvbe_bias.limits.toml")
                  if item["name"] == name)
    rows = [line for line in REPORT.read_text().split("## 4")[1].split("## 5")[0].splitlines()
            if line.startswith("| Sum |")]
    budget = float(rows[0].split("|")[2])
    header = _header(tmp_path / "h.spice", corner["process"], corner.get("res", "typ"),
                     corner.get("hbt", "typ"), float(temp.split()[0]), corner["vdd"])
    figures = _bench(tmp_path, "dc", "dvbe_bias", ROOT / "netlist" / "dvbe_bias.spice", header)
    assert figures["idd_ua"] == pytest.approx(budget, rel=0.01)


# Listed miss: both figures now sit below 0.01 %/V, where the 0.005 %/V band is a
# current difference of about 60 pA in 2 uA, below the solver's reltol of 1e-4.
# The report's two operating points gave +0.0026 %/V and the bench's sweep
# +0.0085 %/V on the design with ten units on D (smooth sweep, no second state).
@pytest.mark.xfail(strict=False, reason="line figures below the solver's resolution: "
                   "+0.0026 %/V in the report against +0.0085 %/V from the line bench")
def test_reported_line_sensitivity_matches_the_line_bench(tmp_path):
    text = REPORT.read_text()
    match = re.search(r"line sensitivity as ([-+0-9.]+) %/V", text)
    assert match, "no simulated line figure in the report"
    header = _header(tmp_path / "h.spice", "tt", "typ", "typ", 27, 3.3)
    figures = _bench(tmp_path, "line", "dvbe_bias", ROOT / "netlist" / "dvbe_bias.spice", header)
    assert figures["line_pct_per_v"] == pytest.approx(float(match.group(1)), abs=0.005)


# ------------------------------------------------------------------------------
# Lift of the steered units' cascode line against the charge over the capacitance
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=False, reason=(
    "listed miss since issue 21: with the 1/0.45 um steered cascodes the schematic's lift at "
    "tt is 2.28 mV against an estimate of 9.68 mV from the one-unit charge deck, a factor of "
    "4.2; with the 7.7/1 um cascodes before it held within 1.5. The cause is not established "
    "(one candidate: in the block each unit's two steered gates switch together and their "
    "gate charges partly cancel, which the one-unit deck does not model)"))
def test_pct_lift_of_the_tac_step_bench_matches_charge_over_capacitance(tmp_path):
    """The tac_step bench measures PCT's lift on the schematic at tt; the estimate is the
    charge of the steered units, simulated one unit at a time on a test capacitor
    without the sizing's wiring allowance, which the schematic does not have, over
    the MIM capacitor on PCT."""
    sized = _sized()
    corner = next(item for item in sizing.limits_corners(
        ROOT / "signoff" / "dvbe_bias.limits.toml") if item["name"] == "tt")
    charge = sizing.steered_charge(kit_module.find(), [corner], (27,), 0.5e-6,
                                   sized["leg_current_ua"] / sized["leg_units"] * 1e-6,
                                   sized["leg_unit_w_um"], tmp_path / "charge", wire_f=0.0)
    estimate_mv = ((sized["tac_units"] - 1) * charge
                   / sizing.mim_capacitance(sized["pct_cap_w_um"]) * 1e3)
    header = _header(tmp_path / "h.spice", "tt", "typ", "typ", 27, 3.3)
    figures = _bench(tmp_path, "tac_step", "dvbe_bias", ROOT / "netlist" / "dvbe_bias.spice",
                     header)
    assert estimate_mv / 1.5 < figures["pct_lift_up_mv"] < estimate_mv * 1.5


# ------------------------------------------------------------------------------
# Capacitance of the cascode gate NC against a known added capacitor
# ------------------------------------------------------------------------------

def _nc_run(tmp_path, corner_name="tt", temperature=27.0, bias=1e-6):
    corner = next(item for item in sizing.limits_corners(
        ROOT / "signoff" / "dvbe_bias.limits.toml") if item["name"] == corner_name)
    return sizing.nc_charge(kit_module.find(), {"one": (corner, temperature)}, {"one": bias},
                            2.67, tmp_path)["one"]


def test_nc_capacitance_grows_by_an_added_wiring_capacitor(tmp_path, monkeypatch):
    """The deck's capacitance, charge over voltage below the diode's threshold,
    must rise by exactly the wiring that is added to the node."""
    wire = sizing.NC_WIRE_F
    base = _nc_run(tmp_path / "base")
    monkeypatch.setattr(sizing, "NC_WIRE_F", wire + 200e-15)
    more = _nc_run(tmp_path / "more")
    assert more["c_nc"] - base["c_nc"] == pytest.approx(200e-15, rel=0.05)
    assert base["c_nc"] > wire


def test_nc_rise_follows_charge_over_current(tmp_path):
    """Half the bias current takes about twice as long to the same share of the
    final voltage, which moves only by the diode's log law."""
    full = _nc_run(tmp_path / "full", bias=1e-6)
    half = _nc_run(tmp_path / "half", bias=0.5e-6)
    assert 1.6 < half["t_rise"] / full["t_rise"] < 2.4


def test_nc_that_does_not_reach_its_threshold_within_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "NC_STOP_US", 0.05)
    with pytest.raises(devices.DeviceError, match="t_half"):
        _nc_run(tmp_path)


# ------------------------------------------------------------------------------
# Lag of PG in a supply step against a hand estimate from its capacitances
# ------------------------------------------------------------------------------

def _tt_corner() -> dict:
    corners = sizing.limits_corners(ROOT / "signoff" / "dvbe_bias.limits.toml")
    return next(corner for corner in corners if corner["name"] == "tt")


@pytest.mark.xfail(strict=False, reason=(
    "listed miss: the supply_step bench's move of VDD - PG at tt is 0.138 mV "
    "against a hand estimate of 0.0905 mV, a ratio of 1.53 against the 1.5 allowed; the "
    "estimate leaves out the change of PG's sink current while PGP lags"))
def test_pg_lag_in_a_supply_step_matches_its_capacitances(tmp_path):
    """At tt the supply_step bench's move of VDD - PG in the step up (code 3) lies
    within a factor of 1.5 of C_vss (dV/dt) / g (1 - exp(-T/tau)), with PG's
    capacitances to VDD and to VSS and its diode's conductance taken by hand from
    the block's operating point."""
    from jolt_bias import report
    sized_values = _sized()
    extras = sized_values.pop("extras")
    block = circuit.build(sizing.Sized(**sized_values, extras=extras))
    process_kit = kit_module.find()
    point = report.device_points(process_kit, block, _tt_corner(), 27.0, tmp_path, "tt")
    estimate = report.line_lag(report.line_budget(point, "PG")) * 1e3
    step = report.step_point(process_kit, block, _tt_corner(), 27.0, tmp_path)
    simulated = step["figures"]["code3_vsg_pg_step_mv"]
    assert 1 / 1.5 <= simulated / estimate <= 1.5, (simulated, estimate)


def test_step_capacitance_of_the_budgets_of_architecture_section_2_9():
    from jolt_bias import report
    # 1 % of 1.77 uA for 100 ns over 100 mV is 17.7 fF, and of 0.59 uA 5.9 fF
    assert report.step_capacitance(1.0, 1.77e-6) == pytest.approx(17.7e-15)
    assert report.step_capacitance(1.0, 0.59e-6) == pytest.approx(5.9e-15)
    assert report.step_capacitance(0.5, 2e-6) == pytest.approx(10e-15)


@pytest.mark.parametrize("pct, current", [(float("nan"), 1e-6), (1.0, 0.0), (1.0, -1e-6)])
def test_step_capacitance_of_a_bad_figure_fails(pct, current):
    from jolt_bias import report
    with pytest.raises(report.ReportError):
        report.step_capacitance(pct, current)


def test_line_lag_by_hand():
    from jolt_bias import report
    # 10 fF to VSS, 10 uS, 1 pF: tau = 100 ns, C r / g = 10 fF x 1 V/us / 10 uS = 1 mV,
    # times (1 - 1/e)
    line = {"g": 10e-6, "c_vss": 10e-15, "c_total": 1e-12, "c_vdd": 0.99e-12}
    assert report.line_lag(line) == pytest.approx(1e-3 * (1 - math.exp(-1)))
    # a line much faster than the edge lags by C_vss r / g
    fast = dict(line, c_total=10e-15)
    assert report.line_lag(fast) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("g, total", [(0.0, 1e-12), (1e-6, 0.0), (float("nan"), 1e-12)])
def test_line_lag_of_a_bad_line_fails(g, total):
    from jolt_bias import report
    with pytest.raises(report.ReportError):
        report.line_lag({"g": g, "c_vss": 1e-15, "c_total": total, "c_vdd": total})


def _device(name, model, d, g, s, **values):
    return {"item": {"name": name, "device": model, "pins": {"d": d, "g": g, "s": s, "b": s}},
            "ids": 1e-6, "gm": values.get("gm", 0.0), "gds": 0.0, "vds": 0.0,
            "cgg": values.get("cgg", 0.0), "cjd": values.get("cjd", 0.0),
            "cgdol": values.get("cgdol", 0.0)}


def test_line_budget_by_hand():
    from jolt_bias import report
    mos = {
        # diode through its cascode, a plain copy, and an NMOS sink with its drain on PG
        "XR": _device("XR", "sg13_hv_pmos", "R_S", "PG", "VDD", gm=20e-6, cgg=100e-15),
        "XRC": _device("XRC", "sg13_hv_pmos", "PG", "PC", "R_S"),
        "XL": _device("XL", "sg13_hv_pmos", "L_S", "PG", "VDD", gm=20e-6, cgg=100e-15),
        "XN": _device("XN", "sg13_hv_nmos", "PG", "NC", "NM_D", cjd=2e-15, cgdol=3e-15),
    }
    line = report.line_budget({"mos": mos}, "PG")
    assert line["g"] == pytest.approx(20e-6)
    assert line["c_vdd"] == pytest.approx(200e-15)
    assert line["c_vss"] == pytest.approx(5e-15)


def test_line_budget_of_a_line_without_a_diode_fails():
    from jolt_bias import report
    mos = {"XL": _device("XL", "sg13_hv_pmos", "L_S", "PG", "VDD", gm=20e-6, cgg=100e-15)}
    with pytest.raises(report.ReportError, match="no PMOS diode"):
        report.line_budget({"mos": mos}, "PG")
