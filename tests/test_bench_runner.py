# ==============================================================================
# test_bench_runner.py    Bench runner lines, failure paths and end-to-end runs
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jolt_bias import JoltError, bench, measure
from ascii_raw import write_raw

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "dvbe_bias.spice"
CASES   = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("bench_run", ROOT / "benches" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)


@pytest.fixture
def block():
    return measure.read_subckt(NETLIST.read_text(), "dvbe_bias")


@pytest.fixture
def no_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)


def _header(path: Path, suffix: str = "", seed: int | None = None) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path.write_text("\n".join([
        f"* tt{suffix} 27 C, written by tests/test_bench_runner.py",
        f".lib {models / 'cornerMOShv.lib'} mos_tt{suffix}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{suffix}",
        f".lib {models / 'cornerRES.lib'} res_typ{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_typ{suffix}",
        *([f".option seed={seed}"] if seed is not None else []),
        ".temp 27",
        ".param vdd=3.3",
    ]) + "\n")
    return path


OUTPUTS = " ".join([f"i(vout{k})" for k in range(1, 13)] + ["i(vtac_out)"])
HBT     = "v(xdut.a) v(xdut.c) v(xdut.v3) v(xdut.q4)"


# ------------------------------------------------------------------------------
# Block instance lines
# ------------------------------------------------------------------------------

def test_dc_lines_of_dvbe_bias(block):
    lines = run.dut_lines(block, "dvbe_bias", "dc")
    assert lines[0].startswith("* written by benches/run.py")
    legs = " ".join(f"out{k}" for k in range(1, 13))
    assert lines[1] == f"XDUT vdd 0 {legs} tac_out tac_code0 tac_code1 dvbe_bias"
    for k in range(1, 13):
        assert f"VOUT{k} out{k} vleg 0" in lines
    assert "VTAC_OUT tac_out vleg 0" in lines
    assert "ETAC_CODE0 tac_code0 0 vdd 0 1" in lines
    assert "ETAC_CODE1 tac_code1 0 vdd 0 1" in lines

    injectors = (("xstartup_mi1", "xdut.d", "xdut.pgp"), ("xstartup_mi2", "xdut.d", "xdut.pc"),
                 ("xstartup_mi5", "xdut.d", "xdut.pct"), ("xstartup_mi7", "xdut.d", "xdut.g"),
                 ("xstartup_mi3", "xdut.d2", "xdut.pg"), ("xstartup_mi4", "xdut.d2", "xdut.pc"),
                 ("xstartup_mi6", "xdut.d2", "xdut.pct"))
    for tag, gate, drain in injectors:
        assert (f"XREP_{tag} rep_d_{tag} rep_g_{tag} 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1"
                in lines)
        assert f"EREPG_{tag} rep_g_{tag} 0 {gate} 0 1" in lines
        assert f"VREP_{tag} rep_d_{tag} rep_x_{tag} 0" in lines
        assert f"EREPD_{tag} rep_x_{tag} 0 {drain} 0 1" in lines

    assert lines[-1] == (f".save i(vdd) {OUTPUTS} {HBT} v(xdut.d) i(vrep_xstartup_mi1) "
                         "i(vrep_xstartup_mi2) i(vrep_xstartup_mi5) i(vrep_xstartup_mi7) v(xdut.d2) "
                         "i(vrep_xstartup_mi3) i(vrep_xstartup_mi4) i(vrep_xstartup_mi6)")
    assert sum(line.startswith(".save") for line in lines) == 1


def test_startup_lines_save_the_supply_the_held_gate_lines_and_the_detector(block):
    save = run.dut_lines(block, "dvbe_bias", "startup")[-1].split()
    assert {"v(vdd)", "v(xdut.pgp)", "v(xdut.pc)", "v(xdut.pct)", "v(xdut.pg)",
            "v(xdut.d)"} <= set(save)


def test_startup_lines_replicate_the_injector_of_the_first_detector_into_pgp(block):
    lines = run.dut_lines(block, "dvbe_bias", "startup")
    assert not any(line.upper().startswith(("XREP", "EREP", "VREP")) for line in lines)
    tag = "xstartup_mi1"
    assert [line for line in lines if line.upper().startswith(("XTRIP", "ETRIP", "VTRIP"))] == [
        f"XTRIP_{tag} trip_d_{tag} trip_g_{tag} 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1",
        f"ETRIPG_{tag} trip_g_{tag} 0 xdut.d 0 1",
        f"VTRIP_{tag} trip_d_{tag} 0 1",
    ]
    assert "ETAC_CODE0 tac_code0 0 vdd 0 1" in lines
    assert lines[-1] == (f".save i(vdd) {OUTPUTS} {HBT} v(vdd) v(xdut.pgp) v(xdut.pc) "
                         f"v(xdut.pct) v(xdut.pg) v(xdut.g) v(xdut.d) i(vtrip_{tag})")


def test_startup_lines_replicate_the_injector_into_pgp_listed_last():
    text = "\n".join([".subckt blk VDD VSS OUT1", "XQ1 A A VSS VSS npn13G2 Nx=1",
                      "XMINV DB D VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1",
                      "XMCL VSS D NCL VSS sg13_hv_nmos w=2u l=1u ng=1 m=1",
                      "XMI2 PC D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1",
                      "XMI1 PGP D VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1",
                      "XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1", ".ends"])
    lines = run.dut_lines(measure.read_subckt(text, "blk"), "blk", "startup")
    assert [line for line in lines if line.upper().startswith(("XTRIP", "ETRIP", "VTRIP"))] == [
        "XTRIP_xmi1 trip_d_xmi1 trip_g_xmi1 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1",
        "ETRIPG_xmi1 trip_g_xmi1 0 xdut.d 0 1",
        "VTRIP_xmi1 trip_d_xmi1 0 1",
    ]
    assert lines[-1].endswith(" v(xdut.d) i(vtrip_xmi1)")


def test_startup_lines_of_a_block_without_an_injector_into_pgp_replicate_the_first():
    text = "\n".join([".subckt blk VDD VSS OUT1", "XQ1 A A VSS VSS npn13G2 Nx=1",
                      "XMI2 PC D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1",
                      "XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1", ".ends"])
    lines = run.dut_lines(measure.read_subckt(text, "blk"), "blk", "startup")
    assert "XTRIP_xmi2 trip_d_xmi2 trip_g_xmi2 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1" in lines


def test_startup_lines_of_a_block_without_a_detector_have_no_replica():
    text = "\n".join([".subckt blk VDD VSS OUT1", "XQ1 A A VSS VSS npn13G2 Nx=1",
                      "XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1", ".ends"])
    lines = run.dut_lines(measure.read_subckt(text, "blk"), "blk", "startup")
    assert not any("trip" in line.lower() for line in lines)
    assert lines[-1] == ".save i(vdd) i(vout1) v(xdut.a) v(vdd) v(xdut.pgp)"


def test_lines_map_every_leg_port():
    block = measure.read_subckt((CASES / "bench_block.spice").read_text(), "blk")
    lines = run.dut_lines(block, "blk", "startup")
    assert lines[1] == "XDUT vdd 0 out1 out2 blk"
    assert "VOUT1 out1 vleg 0" in lines and "VOUT2 out2 vleg 0" in lines
    assert not any(line.startswith("ETAC") for line in lines)
    assert lines[-1] == (".save i(vdd) i(vout1) i(vout2) v(xdut.a) v(xdut.c) v(vdd) v(xdut.pgp) "
                         "v(xdut.pc) v(xdut.d) i(vtrip_xmi1)")


def test_line_lines_save_the_supply_and_have_no_replicas(block):
    lines = run.dut_lines(block, "dvbe_bias", "line")
    assert not any(line.upper().startswith(("XREP", "EREP", "VREP")) for line in lines)
    assert lines[-1] == f".save i(vdd) {OUTPUTS} {HBT} v(vdd) v(vnom)"


def test_temp_lines_have_no_replicas(block):
    lines = run.dut_lines(block, "dvbe_bias", "temp")
    assert not any(line.upper().startswith(("XREP", "EREP", "VREP")) for line in lines)
    assert lines[-1] == f".save i(vdd) {OUTPUTS} {HBT}"


def test_compliance_lines_save_the_output_voltage(block):
    lines = run.dut_lines(block, "dvbe_bias", "compliance")
    assert "VTAC_OUT tac_out vleg 0" in lines
    assert "ETAC_CODE1 tac_code1 0 vdd 0 1" in lines
    assert lines[-1] == f".save i(vdd) {OUTPUTS} {HBT} v(vleg)"


def test_mismatch_lines_have_no_replicas(block):
    lines = run.dut_lines(block, "dvbe_bias", "mismatch")
    assert not any(line.upper().startswith(("XREP", "EREP", "VREP")) for line in lines)
    assert lines[-1] == f".save i(vdd) {OUTPUTS} {HBT}"


def test_tac_step_lines_leave_the_code_inputs_to_the_deck(block):
    lines = run.dut_lines(block, "dvbe_bias", "tac_step")
    assert "VTAC_OUT tac_out vleg 0" in lines
    assert not any("tac_code" in line for line in lines[2:])
    sources = {line.split()[0]: line.split()[1:4]
               for line in (ROOT / "benches" / "tac_step.sp").read_text().splitlines()
               if line.startswith("VTAC_CODE")}
    assert sources == {"VTAC_CODE0": ["tac_code0", "0", "pwl(0"],
                       "VTAC_CODE1": ["tac_code1", "0", "pwl(0"]}
    steered = "v(xdut.xlegs_t_1_s) v(xdut.xlegs_t_2_s) v(xdut.xlegs_t_3_s)"
    assert lines[-1] == f".save i(vdd) {OUTPUTS} {HBT} v(vdd) {steered} v(xdut.pct)"


def test_tac_step_lines_save_the_cascode_line_of_a_block_with_pct(block):
    block["devices"].append({"name": "XSA1P", "model": "sg13_hv_pmos",
                             "nets": ["CA1", "ENB1", "PCT", "VDD"], "params": {}})
    assert run.dut_lines(block, "dvbe_bias", "tac_step")[-1].endswith(" v(xdut.pct)")


def test_tac_step_lines_of_a_block_without_steered_units_fail():
    block = measure.read_subckt((CASES / "bench_tac_block.spice").read_text(), "tac")
    with pytest.raises(JoltError, match="no steered mirror"):
        run.dut_lines(block, "tac", "tac_step")


def test_tac_step_lines_of_a_block_without_a_tac_leg_fail():
    block = measure.read_subckt((CASES / "bench_block.spice").read_text(), "blk")
    with pytest.raises(JoltError, match="the tac_step bench needs a block with TAC_OUT"):
        run.dut_lines(block, "blk", "tac_step")


def test_dc_lines_step_the_codes_only_of_a_block_with_a_tac_leg(block):
    assert ".csparam tac_codes=1" in run.dut_lines(block, "dvbe_bias", "dc")
    other = measure.read_subckt((CASES / "bench_block.spice").read_text(), "blk")
    assert ".csparam tac_codes=0" in run.dut_lines(other, "blk", "dc")
    assert not any(".csparam" in line for line in run.dut_lines(block, "dvbe_bias", "line"))


def test_lines_of_a_partial_tac_leg_fail():
    block = measure.read_subckt((CASES / "bench_tac_block.spice").read_text(), "half")
    with pytest.raises(JoltError, match="TAC_OUT without"):
        run.dut_lines(block, "half", "dc")


def test_dc_deck_steps_the_code_sources_that_the_lines_write(block):
    lines = run.dut_lines(block, "dvbe_bias", "dc")
    deck = (ROOT / "benches" / "dc.ctl").read_text()
    altered = {line.split()[1].upper() for line in deck.splitlines()
               if line.strip().startswith("alter ")}
    written = {line.split()[0] for line in lines if line.startswith("ETAC_")}
    assert altered == written == {"ETAC_CODE0", "ETAC_CODE1"}
    for name in run.CODE_RAWS.values():
        assert f"write {name}" in deck


def test_tac_step_deck_edges_match_the_windows():
    deck = (ROOT / "benches" / "tac_step.sp").read_text()
    assert "pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0)" in deck
    assert run.TAC_STEPS == {"up": (2e-6, 10e-6), "down": (10e-6, 18e-6)}
    control = (ROOT / "benches" / "tac_step.ctl").read_text()
    assert "tran 5n 18.2u" in control
    assert run.TAC_STEPS["down"][1] < 18.2e-6


@pytest.mark.parametrize("code", [0, 3])
def test_supply_step_decks_edges_match_the_windows(code):
    deck = (ROOT / "benches" / f"supply_step_code{code}.sp").read_text()
    assert ("pwl(0 {vdd} 2u {vdd} 2.1u {vdd + vstep} 7u {vdd + vstep} 7.1u {vdd})" in deck)
    # toward the middle of the range: down from the high end, up otherwise
    assert ".param vstep = {vdd > 3.35 ? -0.1 : 0.1}" in deck
    assert "VLEG       vleg       0  2.5" in deck
    assert bench.SUPPLY_STEPS == {"step": (2e-6, 7e-6), "back": (7e-6, 12.2e-6)}
    # edges at least 2 us apart
    assert bench.SUPPLY_STEPS["back"][0] - bench.SUPPLY_STEPS["step"][0] >= 2e-6
    control = (ROOT / "benches" / f"supply_step_code{code}.ctl").read_text()
    assert "tran 5n 12.2u" in control
    assert f"write supply_step_code{code}.raw" in control
    assert run.BENCHES["supply_step"][f"code{code}"] == f"supply_step_code{code}"
    # the instance lines set code 3, and only the code 0 script alters it
    assert not [line for line in deck.splitlines() if "tac_code" in line.lower()
                and not line.startswith("*")]
    altered = {line.split()[1] for line in control.splitlines() if line.startswith("alter ")}
    assert altered == ({"etac_code0", "etac_code1"} if code == 0 else set())


def test_supply_step_lines_set_code_3_and_save_the_gate_lines(block):
    lines = bench.dut_lines(block, "dvbe_bias", "supply_step")
    written = {line.split()[0] for line in lines if line.startswith("ETAC_")}
    assert written == {"ETAC_CODE0", "ETAC_CODE1"}
    saves = next(line for line in lines if line.startswith(".save "))
    for net in ("pgp", "pg", "pc", "pct"):
        assert f"v(xdut.{net})" in saves.split()
    assert "v(vdd)" in saves.split()


def test_detector_low_deck_holds_the_zero_state_and_d_at_vss():
    zero = (ROOT / "benches" / "startup_zero.ctl").read_text()
    dlow = (ROOT / "benches" / "startup_zero_dlow.ctl").read_text()
    held = (".ic v(xdut.pgp)={vdd} v(xdut.pc)={vdd} v(xdut.pct)={vdd} v(xdut.pg)={vdd}"
            " v(xdut.g)=0")
    assert f"{held}\n" in zero
    assert f"{held} v(xdut.d)=0\n" in dlow
    assert "uic" not in dlow
    assert "write startup_zero_dlow.raw" in dlow
    assert run.BENCHES["startup"]["zero_dlow"] == "startup_zero_dlow"
    assert run.VALID["zero_dlow"] == 0.0


@pytest.mark.parametrize("bench", ["line", "temp"])
def test_sweep_lines_map_twelve_legs(bench):
    legs = [f"OUT{k}" for k in range(1, 13)]
    text = "\n".join([f".subckt blk VDD VSS {' '.join(legs)}",
                      "XQ1 A A VSS VSS npn13G2 Nx=1"]
                     + [f"XL{k} {port} PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1"
                        for k, port in enumerate(legs, 1)]
                     + [".ends"])
    lines = run.dut_lines(measure.read_subckt(text, "blk"), "blk", bench)
    assert lines[1] == f"XDUT vdd 0 {' '.join(port.lower() for port in legs)} blk"
    for port in legs:
        assert f"V{port} {port.lower()} vleg 0" in lines
        assert f" i(v{port.lower()}) " in lines[-1]


def test_port_without_a_driver_fails(block):
    block["ports"] = ["VDD", "VSS", "OUT1", "BIAS"]
    with pytest.raises(JoltError, match="cannot drive ports BIAS"):
        run.dut_lines(block, "dvbe_bias", "dc")


# ------------------------------------------------------------------------------
# Failure paths of main
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drop", ["--dir", "--header", "--netlist"])
def test_main_without_a_path_fails(tmp_path, capsys, no_signoff_environment, drop):
    given = {"--dir": str(tmp_path / "run"), "--header": str(_header(tmp_path / "h.spice")),
             "--netlist": str(NETLIST)}
    del given[drop]
    argv = ["dc", "--cell", "dvbe_bias"] + [word for pair in given.items() for word in pair]
    assert run.main(argv) == 1
    assert f"no {drop} given" in capsys.readouterr().err


def test_main_missing_netlist_file_fails(tmp_path, capsys, no_signoff_environment):
    argv = ["dc", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(_header(tmp_path / "h.spice")),
            "--netlist", str(tmp_path / "absent.spice")]
    assert run.main(argv) == 1
    assert "run.py:" in capsys.readouterr().err


def test_main_missing_header_file_fails(tmp_path, capsys, no_signoff_environment):
    argv = ["dc", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(tmp_path / "absent.spice"), "--netlist", str(NETLIST)]
    assert run.main(argv) == 1
    assert "run.py:" in capsys.readouterr().err


def test_main_unknown_cell_fails(tmp_path, capsys, no_signoff_environment):
    argv = ["dc", "--cell", "nocell", "--dir", str(tmp_path / "run"),
            "--header", str(_header(tmp_path / "h.spice")), "--netlist", str(NETLIST)]
    assert run.main(argv) == 1
    assert "no subcircuit nocell" in capsys.readouterr().err


def test_main_without_pdk_root_fails(tmp_path, capsys, monkeypatch, no_signoff_environment):
    header = _header(tmp_path / "h.spice")
    monkeypatch.delenv("PDK_ROOT")
    argv = ["dc", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(header), "--netlist", str(NETLIST)]
    assert run.main(argv) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Integration fallback
# ------------------------------------------------------------------------------

def _fake_deck(tmp_path):
    deck = tmp_path / "fake.sp"
    deck.write_text("fake\n.control\ntran 1n 1u\nquit\n.endc\n.end\n")
    return deck


def test_fallback_fails_when_no_setting_converges(tmp_path, monkeypatch):
    calls = []

    def never(folder, deck, environment, step=None):
        calls.append((folder / "options.inc").read_text().strip() + f" step {step}")
        raise run.ConvergenceError(f"{deck.name}: timestep too small")

    monkeypatch.setattr(run, "simulate", never)
    with pytest.raises(JoltError, match="no solver setting converged"):
        run.simulate_with_fallback(tmp_path, _fake_deck(tmp_path), {})
    assert calls == [f"{options} step {step}" for options, step, _ in run.SETTINGS]


def test_fallback_returns_the_first_setting_that_converges(tmp_path, monkeypatch):
    calls = []

    def second(folder, deck, environment, step=None):
        calls.append(step)
        if len(calls) < 2:
            raise run.ConvergenceError(f"{deck.name}: timestep too small")

    monkeypatch.setattr(run, "simulate", second)
    assert run.simulate_with_fallback(tmp_path, _fake_deck(tmp_path), {}) == run.SETTINGS[1]
    assert calls == [run.SETTINGS[0][1], run.SETTINGS[1][1]]


def test_fallback_moves_on_from_a_run_that_accept_refuses(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "simulate", lambda folder, deck, environment, step=None: None)
    answers = iter(["PG starts at 2.409 V", None])
    setting = run.simulate_with_fallback(tmp_path, _fake_deck(tmp_path), {},
                                         order=run.ZERO_SETTINGS, accept=lambda: next(answers))
    assert setting == run.ZERO_SETTINGS[1]


def test_fallback_fails_when_accept_refuses_every_run(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "simulate", lambda folder, deck, environment, step=None: None)
    with pytest.raises(JoltError, match="PG starts at 2.409 V"):
        run.simulate_with_fallback(tmp_path, _fake_deck(tmp_path), {},
                                   accept=lambda: "PG starts at 2.409 V")


def test_zero_case_tries_every_setting_once_the_chosen_ones_first():
    assert len(run.ZERO_SETTINGS) == len(run.SETTINGS) and set(run.ZERO_SETTINGS) == set(run.SETTINGS)
    first = [run.SETTINGS[index] for index in bench.ZERO_FIRST]
    assert list(run.ZERO_SETTINGS[:len(first)]) == first
    rest = [run.SETTINGS.index(setting) for setting in run.ZERO_SETTINGS[len(first):]]
    assert rest == sorted(rest)
    assert "gmin=1e-14 rshunt=1e14" in run.ZERO_SETTINGS[0][0]


@pytest.mark.parametrize("case", ["zero", "zero_dlow"])
def test_zero_state_cases_take_the_zero_settings(case):
    assert bench.settings(case) == run.ZERO_SETTINGS


@pytest.mark.parametrize("case", ["ramp_1u", "ramp_100u", "brown_2v0", "brown_0v3", "mismatch",
                                  "tac_step", "dc", "line", "temp", "compliance", "ctat", "ptat"])
def test_every_case_but_the_zero_state_takes_klu_first_and_every_setting_once(case):
    order = bench.settings(case)
    assert "klu" in order[0][0] and "rshunt" not in order[0][0] and "gmin" not in order[0][0]
    assert len(order) == len(run.SETTINGS) and set(order) == set(run.SETTINGS)


def _held(d):
    return {"v(vdd)": [3.3], "v(xdut.pgp)": [3.3], "v(xdut.pc)": [3.3], "v(xdut.pct)": [3.3],
            "v(xdut.pg)": [3.3], "v(xdut.d)": [d], "v(xdut.g)": [0.0]}


def test_start_problem_checks_the_detector_only_in_the_dlow_case(block):
    assert bench.start_problem("zero", _held(2.3), block) is None
    assert bench.start_problem("zero_dlow", _held(2.3), block).startswith("D starts at 2.300 V")
    assert bench.start_problem("zero_dlow", _held(0.0), block) is None
    assert bench.start_problem("ramp_1u", {}, block) is None


def test_dlow_case_of_a_block_without_a_detector_fails():
    text = "\n".join([".subckt blk VDD VSS OUT1", "XQ1 A A VSS VSS npn13G2 Nx=1",
                      "XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1", ".ends"])
    block = measure.read_subckt(text, "blk")
    bench.check_case(block, "zero")
    with pytest.raises(JoltError, match="case zero_dlow holds the detector node D at VSS, and "
                                        "the block has no net D"):
        bench.check_case(block, "zero_dlow")


def test_startup_bench_of_a_block_without_a_detector_fails_before_simulating(
        tmp_path, capsys, monkeypatch, no_signoff_environment):
    netlist = tmp_path / "blk.spice"
    netlist.write_text("\n".join([".subckt blk VDD VSS OUT1", "XQ1 A A VSS VSS npn13G2 Nx=1",
                                  "XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1",
                                  ".ends"]) + "\n")

    def never(*args, **kwargs):
        raise AssertionError("simulated a block that cannot run every case")

    monkeypatch.setattr(run, "simulate_with_fallback", never)
    argv = ["startup", "--cell", "blk", "--dir", str(tmp_path / "run"),
            "--header", str(_header(tmp_path / "h.spice")), "--netlist", str(netlist)]
    assert run.main(argv) == 1
    assert "case zero_dlow holds the detector node D at VSS" in capsys.readouterr().err


def test_dlow_case_refuses_a_run_whose_detector_starts_high(tmp_path, capsys, monkeypatch,
                                                            no_signoff_environment):
    answers = {}

    def fake(folder, deck, environment, nodeset="", order=run.SETTINGS, accept=None):
        case = deck.stem.removeprefix("startup_")
        _fake_raw(folder / f"{deck.stem}.raw", {"v(vdd)": 3.3, "v(xdut.pgp)": 3.3,
                                                "v(xdut.pc)": 3.3, "v(xdut.pct)": 3.3,
                                                "v(xdut.pg)": 3.3, "v(xdut.d)": 2.3,
                                                "v(xdut.g)": 0.0})
        answers[case] = (order, accept() if accept else None)
        if case == "zero_dlow":
            raise JoltError("stop")
        return order[0]

    monkeypatch.setattr(run, "simulate_with_fallback", fake)
    argv = ["startup", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(_header(tmp_path / "h.spice")), "--netlist", str(NETLIST)]
    assert run.main(argv) == 1
    assert answers["ramp_1u"] == (bench.KLU_FIRST_SETTINGS, None)
    assert answers["zero"] == (run.ZERO_SETTINGS, None)
    assert answers["zero_dlow"][0] == run.ZERO_SETTINGS
    assert answers["zero_dlow"][1].startswith("D starts at 2.300 V, not held at VSS")


def test_case_option_runs_only_the_named_cases(tmp_path, capsys, monkeypatch,
                                              no_signoff_environment):
    simulated = []

    def fake(folder, deck, environment, nodeset="", order=run.SETTINGS, accept=None):
        simulated.append(deck.stem)
        raise JoltError("stop")

    monkeypatch.setattr(run, "simulate_with_fallback", fake)
    argv = ["startup", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(_header(tmp_path / "h.spice")), "--netlist", str(NETLIST),
            "--case", "zero_dlow"]
    assert run.main(argv) == 1
    assert simulated == ["startup_zero_dlow"]


def test_case_option_with_a_case_of_no_such_bench_fails_before_simulating(
        tmp_path, capsys, monkeypatch, no_signoff_environment):
    def never(*args, **kwargs):
        raise AssertionError("simulated with an unknown case")

    monkeypatch.setattr(run, "simulate_with_fallback", never)
    argv = ["startup", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
            "--header", str(_header(tmp_path / "h.spice")), "--netlist", str(NETLIST),
            "--case", "zero_dlow", "--case", "dc"]
    assert run.main(argv) == 1
    assert "the startup bench has no case dc" in capsys.readouterr().err


def test_fallback_does_not_retry_other_failures(tmp_path, monkeypatch):
    calls = []

    def broken(folder, deck, environment, step=None):
        calls.append(step)
        raise JoltError(f"{deck.name}: unknown subckt")

    monkeypatch.setattr(run, "simulate", broken)
    with pytest.raises(JoltError, match="unknown subckt"):
        run.simulate_with_fallback(tmp_path, _fake_deck(tmp_path), {})
    assert len(calls) == 1


def test_simulate_needs_exactly_one_tran_line(tmp_path):
    deck = tmp_path / "two.sp"
    deck.write_text("two\n.control\ntran 1n 1u\ntran 1n 2u\n.endc\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(JoltError, match="expected one tran line, found 2"):
        run.simulate(folder, deck, {}, step="1n")


# ------------------------------------------------------------------------------
# DC bench end to end
# ------------------------------------------------------------------------------

def test_dc_bench_of_dvbe_bias(tmp_path):
    python = shutil.which("python3")
    if python is None:
        pytest.fail("python3 is not on PATH")
    header = _header(tmp_path / "header_tt.spice")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run(
        [python, "benches/run.py", "dc", "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
         "--header", str(header), "--netlist", "netlist/dvbe_bias.spice"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    assert 1.8 <= figures["leg_min_ua"] <= 2.2
    assert figures["leg_min_ua"] == figures["leg_max_ua"]
    assert figures["dc_setting"] == run.SETTINGS.index(bench.KLU_FIRST_SETTINGS[0])

    # Hand calculation: at code 0 the TAC leg is one mirror unit, a third of a
    # three-unit leg, so 2/3 uA for a 2 uA leg. Every unit is the same device at
    # the same drain voltage, so the codes scale as 1, 2, 3 and 4 units.
    assert figures["tac_min_ua"] == pytest.approx(figures["leg_min_ua"] / 3, rel=2e-3)
    assert figures["tac_min_ua"] == pytest.approx(2 / 3, rel=0.03)
    assert figures["tac_code1_ua"] == pytest.approx(2 * figures["tac_min_ua"], rel=2e-3)
    assert figures["tac_code2_ua"] == pytest.approx(3 * figures["tac_min_ua"], rel=2e-3)
    assert figures["tac_max_ua"] == pytest.approx(4 * figures["tac_min_ua"], rel=2e-3)
    assert figures["tac_code1_ratio"] == pytest.approx(2, rel=2e-3)
    assert figures["tac_code2_ratio"] == pytest.approx(3, rel=2e-3)
    assert figures["tac_ratio"] == pytest.approx(4, rel=2e-3)


def _fake_raw(path: Path, vectors: dict) -> None:
    write_raw(path, vectors, plot="Operating Point", kind="current")


def test_dc_bench_does_not_read_code_raws_of_an_earlier_run(tmp_path, capsys, monkeypatch,
                                           no_signoff_environment):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in run.CODE_RAWS.values():
        _fake_raw(folder / name, {"i(vtac_out)": 1e-6})

    def only_code_3(folder, deck, environment, nodeset="", order=run.SETTINGS, accept=None):
        _fake_raw(folder / "dc.raw", {"i(vdd)": -5e-6, "i(vout1)": 2e-6, "i(vout2)": 2e-6,
                                      "i(vtac_out)": 2.6e-6, "v(xdut.a)": 0.7,
                                      "i(vrep_xmi1)": 0.0, "v(xdut.d)": 0.0})
        return run.SETTINGS[0]

    monkeypatch.setattr(run, "simulate_with_fallback", only_code_3)
    argv = ["dc", "--cell", "tac", "--dir", str(folder),
            "--header", str(_header(tmp_path / "h.spice")),
            "--netlist", str(CASES / "bench_tac_block.spice")]
    assert run.main(argv) == 1
    assert "dc_code0.raw: cannot be read" in capsys.readouterr().err


def test_fallback_runs_an_operating_point_deck_once_per_options_line(tmp_path, monkeypatch):
    calls = []

    def never(folder, deck, environment, step=None):
        calls.append(step)
        raise run.ConvergenceError(f"{deck.name}: gmin stepping failed")

    deck = tmp_path / "op.sp"
    deck.write_text("op deck\n.control\nop\nquit\n.endc\n.end\n")
    monkeypatch.setattr(run, "simulate", never)
    with pytest.raises(JoltError, match="no solver setting converged"):
        run.simulate_with_fallback(tmp_path, deck, {})
    assert calls == [None] * len({(options, guided) for options, _, guided in run.SETTINGS})


# ------------------------------------------------------------------------------
# Line and temperature benches end to end
# ------------------------------------------------------------------------------

def _bench_figures(tmp_path, bench, header=None):
    python = shutil.which("python3")
    if python is None:
        pytest.fail("python3 is not on PATH")
    header = header or _header(tmp_path / "header_tt.spice")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run(
        [python, "benches/run.py", bench, "--cell", "dvbe_bias", "--dir", str(tmp_path / "run"),
         "--header", str(header), "--netlist", "netlist/dvbe_bias.spice"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def line_figures(tmp_path_factory):
    return _bench_figures(tmp_path_factory.mktemp("line"), "line")


@pytest.fixture(scope="module")
def temp_figures(tmp_path_factory):
    return _bench_figures(tmp_path_factory.mktemp("temp"), "temp")


@pytest.fixture(scope="module")
def mismatch_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    header = _header(folder / "header_mismatch.spice", suffix="_mismatch", seed=1)
    return _bench_figures(folder, "mismatch", header)


@pytest.mark.parametrize("name", ["line", "temp", "mismatch"])
def test_sweep_benches_converge_with_the_first_setting_of_their_order(request, name):
    figures = request.getfixturevalue(f"{name}_figures")
    assert figures[f"{name}_setting"] == run.SETTINGS.index(bench.settings(name)[0])


def test_line_bench_of_dvbe_bias(line_figures):
    figures = line_figures

    # every device whose drain follows VDD is cascoded, so the leg moves far
    # less than the 2.1 %/V of one plain hv NMOS
    assert abs(figures["line_pct_per_v"]) <= 0.5
    assert figures["line_pct_per_v"] == figures["out1_pct_per_v"]


def test_temp_bench_of_dvbe_bias(temp_figures):
    figures = temp_figures

    # The sizing pass simulated the leg at -40, 27 and 85 C only; its box TC
    # from those three points is compared with the bench's 5 C sweep, which also
    # sees the curvature between them.
    sized = tomllib.loads((ROOT / "designs" / "dvbe_bias" / "sized.toml").read_text())["sized"]
    points = sized["leg_tt_ua"].values()
    three_point = (max(points) - min(points)) / sized["leg_tt_ua"]["27"] / 125 * 1e6
    assert figures["tc_ppm_per_k"] == pytest.approx(three_point, rel=0.25, abs=3)
    assert figures["tc_ppm_per_k"] < 100
    assert figures["out1_27c_ua"] == pytest.approx(sized["leg_tt_ua"]["27"], rel=1e-3)
    assert figures["out1_min_ua"] <= figures["out1_27c_ua"] <= figures["out1_max_ua"]


def test_hbt_nodeset_starts_every_collector_net_once():
    text = "\n".join([".subckt blk VDD VSS OUT1",
                      "XQ1 A A VSS VSS npn13G2 Nx=1", "XQ2 A A VSS VSS npn13G2 Nx=1",
                      "XQ3 C C VSS VSS npn13G2 Nx=1", "XQD VSS VSS VSS VSS npn13G2 Nx=1", ".ends"])
    line = run.hbt_nodeset(measure.read_subckt(text, "blk"))
    assert line == ".nodeset v(xdut.a)=0.3 v(xdut.c)=0.3\n"


# ------------------------------------------------------------------------------
# Compliance, mismatch and TAC step benches end to end
# ------------------------------------------------------------------------------

def test_compliance_bench_of_dvbe_bias(tmp_path):
    figures = _bench_figures(tmp_path, "compliance")
    outputs = {name: value for name, value in figures.items()
               if name.endswith("_compliance_pct") and name != "compliance_pct"}
    assert len(outputs) == 13 and "tac_out_compliance_pct" in outputs
    assert figures["compliance_pct"] == max(outputs.values())
    assert 0 < figures["compliance_pct"] < 1.0
    assert figures["compliance_setting"] == run.SETTINGS.index(bench.KLU_FIRST_SETTINGS[0])


def test_mismatch_bench_of_dvbe_bias(mismatch_figures):
    figures = mismatch_figures
    sized = tomllib.loads((ROOT / "designs" / "dvbe_bias" / "sized.toml").read_text())["sized"]

    # one sample of a design with a 0.5 % sigma lies inside six sigma
    assert figures["leg_delta_pct"] != 0
    assert abs(figures["leg_delta_pct"]) < 3
    assert figures["leg_spread_pct"] >= abs(figures["leg_delta_pct"])
    assert figures["leg_mean_ua"] == pytest.approx(sized["leg_tt_ua"]["27"], rel=0.05)


def test_tac_step_bench_of_dvbe_bias(tmp_path):
    figures = _bench_figures(tmp_path, "tac_step")
    assert figures["tac_up_ratio"] == pytest.approx(4, rel=0.01)
    assert figures["tac_down_ratio"] == pytest.approx(0.25, rel=0.01)
    assert figures["tac_step_pct"] == max(figures["tac_step_up_pct"],
                                          figures["tac_step_down_pct"])
    assert 0 < figures["tac_settle_up_us"] < 8
    assert 0 < figures["tac_settle_down_us"] < 8
    assert figures["tac_step_setting"] == run.SETTINGS.index(bench.KLU_FIRST_SETTINGS[0])

    # the 100 ns averages smooth the peaks, and the steered mirrors keep some headroom
    for step in ("up", "down"):
        assert 0 < figures[f"leg_disturb_{step}_pct"] <= figures[f"tac_step_{step}_pct"]
        assert 0 < figures[f"steered_vsd_min_{step}_v"] < 3.3
    assert figures["leg_disturb_pct"] == max(figures["leg_disturb_up_pct"],
                                             figures["leg_disturb_down_pct"])
    assert 0 < figures["pct_lift_up_mv"] < 1000 and 0 < figures["pct_lift_down_mv"] < 1000
