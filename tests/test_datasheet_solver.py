# ==============================================================================
# test_datasheet_solver.py    Solver fallback of the plain ngspice engine
# ==============================================================================
#
# The engine's runs against a stand-in ngspice: a shell script that stops on
# convergence, refuses the zero state or fails otherwise, depending on the
# solver setting that the netlist holds.

import os
from pathlib import Path

import pytest

from jolt_bias import bench, datasheet, schematic, solver_ngspice
from jolt_bias.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
DUT = ROOT / "netlist" / "dvbe_bias.spice"
SHEET = {"name": "dvbe_bias", "paths": {"schematic": "xschem"}}
PLAIN = bench.SETTINGS[0][0]


def netlist_text(bench_name="dc", case="dc", options=PLAIN, control="/nowhere/dc.ctl"):
    return "\n".join([
        f"* {bench_name} testbench",
        options,
        f".include {control}",
        ".control",
        f"shell python3 /nowhere/benches/figures.py {bench_name} --case {case} "
        f"--cell dvbe_bias --netlist {DUT} --data tb_dc_0.data --figures leg_min_ua",
        ".endc",
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Order of the settings
# ------------------------------------------------------------------------------

def test_order_starts_with_the_testbench_line_then_the_case_settings():
    _, _, order = datasheet.solver_order(netlist_text())
    assert order[0] == (PLAIN, None, False)
    assert order[1:] == list(bench.SETTINGS[1:])


def test_order_of_the_zero_case_tries_the_shunted_settings_first():
    zero = bench.ZERO_SETTINGS[0][0]
    name, case, order = datasheet.solver_order(
        netlist_text("startup", "zero", options=zero))
    assert (name, case) == ("startup", "zero")
    assert order == list(bench.ZERO_SETTINGS)


def test_order_of_the_detector_low_case_is_that_of_the_zero_case():
    zero = bench.ZERO_SETTINGS[0][0]
    _, case, order = datasheet.solver_order(netlist_text("startup", "zero_dlow", options=zero))
    assert case == "zero_dlow"
    assert order == list(bench.ZERO_SETTINGS)


def test_order_of_a_ramp_keeps_the_testbench_line_first():
    zero = bench.ZERO_SETTINGS[0][0]
    _, _, order = datasheet.solver_order(netlist_text("startup", "ramp_1u", options=zero))
    assert order[0] == (zero, None, False)
    assert order[1] == bench.KLU_FIRST_SETTINGS[0]
    assert len(order) == len(set(order))


@pytest.mark.parametrize("text, message", [
    (netlist_text().replace("figures.py", "other.py"), "does not call benches/figures.py"),
    (netlist_text(case="ramp_1u"), "unknown case dc ramp_1u"),
    (netlist_text().replace(PLAIN, PLAIN + "\n" + PLAIN), "2 .options lines"),
    (netlist_text().replace(PLAIN, "* no options"), "0 .options lines"),
])
def test_order_of_a_bad_netlist_fails(text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.solver_order(text)


# ------------------------------------------------------------------------------
# Texts of one setting
# ------------------------------------------------------------------------------

def test_guided_setting_adds_the_nodeset_after_the_options():
    text, files = datasheet.solver_texts(netlist_text(), None, (PLAIN + " klu", None, True),
                                         ".nodeset v(a)=0.3\n")
    lines = text.splitlines()
    assert lines[1:3] == [PLAIN + " klu", ".nodeset v(a)=0.3"]
    assert files == {}


def test_unguided_setting_has_no_nodeset():
    text, _ = datasheet.solver_texts(netlist_text(), None, (PLAIN, None, False),
                                     ".nodeset v(a)=0.3\n")
    assert ".nodeset" not in text


def test_step_copies_the_control_script_with_its_tran_step():
    control = ("/nowhere/startup_zero.ctl", ".control\ntran 20n 12.2u\n.endc\n")
    text, files = datasheet.solver_texts(netlist_text(control=control[0]), control,
                                         (PLAIN, "1n", False), "")
    assert files == {"startup_zero.ctl": ".control\ntran 20n 12.2u 0 1n\n.endc\n"}
    assert ".include startup_zero.ctl\n" in text
    assert "/nowhere/startup_zero.ctl" not in text


def test_step_leaves_an_operating_point_script_alone():
    control = ("/nowhere/dc.ctl", ".control\nop\n.endc\n")
    text, files = datasheet.solver_texts(netlist_text(), control, (PLAIN, "1n", False), "")
    assert files == {}
    assert ".include /nowhere/dc.ctl\n" in text


def test_step_of_a_script_with_two_tran_lines_fails():
    control = ("/nowhere/dc.ctl", ".control\nop\ntran 1n 1u\ntran 1n 2u\n.endc\n")
    with pytest.raises(Exception, match="expected one tran line, found 2"):
        datasheet.solver_texts(netlist_text(), control, (PLAIN, "1n", False), "")


# ------------------------------------------------------------------------------
# Runs against a stand-in ngspice
# ------------------------------------------------------------------------------

class FakeKit:
    def write_spiceinit(self, folder):
        (Path(folder) / ".spiceinit").write_text("* stand-in\n")

    def ngspice_env(self):
        return dict(os.environ)


def stand_in(tmp_path, monkeypatch, script: str, control_text=".control\nop\n.endc\n"):
    """A stand-in ngspice on PATH, run as: sh script NETLIST; the netlist written
    by a stand-in xschem from netlist_text."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\nnetlist=\"$2\"\necho call >> calls\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    control = tmp_path / "dc.ctl"
    control.write_text(control_text)

    def fake_netlist(substituted, out, run_dir, subcircuit=True):
        Path(out).write_text(netlist_text(control=control))
        return Path(out)

    monkeypatch.setattr(schematic, "netlist", fake_netlist)
    template = tmp_path / "tb_dc.sch"
    template.write_text("v {xschem version=3.4.5}\n")
    return template


def run(tmp_path, template):
    folder = tmp_path / "run"
    index = datasheet.run_one(SHEET, ROOT, template, folder, {"N": 0}, DUT, FakeKit())
    return index, folder


def test_run_falls_back_to_the_setting_that_converges(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch,
                        'if grep -q " klu" "$netlist"; then echo "1.9" > tb_dc_0.data; exit 0; fi\n'
                        'echo "doAnalyses: TRAN:  Timestep too small"; exit 1\n')
    index, folder = run(tmp_path, template)
    assert index == 1
    assert (folder / "calls").read_text().count("call") == 2
    assert (folder / "setting").read_text().startswith("1 [" + bench.SETTINGS[1][0])


def test_run_that_converges_first_stays_on_the_testbench_setting(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch, 'echo "1.9" > tb_dc_0.data\nexit 0\n')
    index, folder = run(tmp_path, template)
    assert index == 0
    assert (folder / "calls").read_text().count("call") == 1


def test_refused_zero_state_tries_the_next_setting(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch,
                        'if grep -q " klu" "$netlist"; then echo "1.9" > tb_dc_0.data; exit 0; fi\n'
                        'echo "figures.py: zero-state run refused: PG starts 0.5 V below VDD" >&2\n'
                        'exit 0\n')
    index, _ = run(tmp_path, template)
    assert index == 1


def test_other_failure_stops_at_once(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch, 'echo "Error: unknown subckt: xdut"; exit 1\n')
    with pytest.raises(DatasheetError, match="unknown subckt"):
        run(tmp_path, template)
    assert (tmp_path / "run" / "calls").read_text().count("call") == 1


def test_run_without_a_figure_fails(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch,
                        'echo "figures.py: bench dc gives no figure leg_min_ua" >&2\nexit 0\n')
    with pytest.raises(DatasheetError, match="gives no figure leg_min_ua"):
        run(tmp_path, template)


def test_run_where_no_setting_converges_names_each_try(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch,
                        'echo "Warning: gmin stepping failed"; echo "Error: op failed"; exit 1\n')
    with pytest.raises(DatasheetError, match="no solver setting converged") as error:
        run(tmp_path, template)
    # the operating-point bench runs each distinct setting once: a time step
    # changes nothing there
    tries = len({(options, guided) for options, _, guided in bench.SETTINGS})
    assert (tmp_path / "run" / "calls").read_text().count("call") == tries
    assert str(error.value).count("Error: op failed") == tries


def test_run_with_a_missing_control_script_fails(tmp_path, monkeypatch):
    template = stand_in(tmp_path, monkeypatch, 'exit 0\n')
    (tmp_path / "dc.ctl").unlink()
    with pytest.raises(DatasheetError, match="dc.ctl: cannot be read"):
        run(tmp_path, template)


# ------------------------------------------------------------------------------
# ngspice for CACE
# ------------------------------------------------------------------------------

def test_cace_environment_puts_the_fallback_first_and_names_the_real_ngspice(tmp_path):
    real = tmp_path / "real"
    real.mkdir()
    (real / "ngspice").write_text("#!/bin/sh\n")
    (real / "ngspice").chmod(0o755)
    env = datasheet.fallback_env(tmp_path / "bin", {"PATH": str(real)})
    assert env["PATH"].split(os.pathsep)[0] == str(tmp_path / "bin")
    assert env["JOLT_BIAS_NGSPICE"] == str(real / "ngspice")
    script = (tmp_path / "bin" / "ngspice").read_text()
    assert "jolt_bias.solver_ngspice" in script
    assert os.access(tmp_path / "bin" / "ngspice", os.X_OK)


def test_cace_environment_without_ngspice_fails(tmp_path):
    with pytest.raises(DatasheetError, match="ngspice is not on PATH"):
        datasheet.fallback_env(tmp_path / "bin", {"PATH": str(tmp_path)})


def cace_run(tmp_path, monkeypatch, script):
    """The module's main on a netlist in tmp_path, with a stand-in real ngspice."""
    real = tmp_path / "real_ngspice"
    real.write_text("#!/bin/sh\nnetlist=\"$2\"\necho call >> calls\n" + script)
    real.chmod(0o755)
    control = tmp_path / "dc.ctl"
    control.write_text(".control\nop\n.endc\n")
    (tmp_path / "tb.spice").write_text(netlist_text(control=control))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("JOLT_BIAS_NGSPICE", str(real))
    return solver_ngspice.main(["--batch", "tb.spice"])


def test_cace_run_falls_back_and_keeps_the_converged_netlist(tmp_path, monkeypatch, capsys):
    status = cace_run(tmp_path, monkeypatch,
                      'if grep -q " klu" "$netlist"; then echo "1.9" > tb_dc_0.data; '
                      'echo converged; exit 0; fi\n'
                      'echo "doAnalyses: TRAN:  Timestep too small"; exit 1\n')
    out = capsys.readouterr()
    assert status == 0
    assert "converged" in out.out
    assert "solver setting 1" in out.err
    assert bench.SETTINGS[1][0] in (tmp_path / "tb.spice").read_text()


def test_cace_run_where_nothing_converges_fails(tmp_path, monkeypatch, capsys):
    status = cace_run(tmp_path, monkeypatch,
                      'echo "Error: gmin stepping failed"; exit 1\n')
    out = capsys.readouterr()
    assert status == 1
    assert "no solver setting converged" in out.err
    assert "gmin stepping failed" in out.out


@pytest.mark.parametrize("argv", [[], ["tb.spice"], ["--batch"], ["-i", "tb.spice"]])
def test_cace_run_with_other_arguments_fails(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("JOLT_BIAS_NGSPICE", "/bin/false")
    assert solver_ngspice.main(argv) == 1
    assert "expected --batch NETLIST" in capsys.readouterr().err


def test_cace_run_without_the_real_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("JOLT_BIAS_NGSPICE", raising=False)
    assert solver_ngspice.main(["--batch", "tb.spice"]) == 1
    assert "JOLT_BIAS_NGSPICE" in capsys.readouterr().err


def test_cace_run_of_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("JOLT_BIAS_NGSPICE", "/bin/false")
    assert solver_ngspice.main(["--batch", "none.spice"]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_run_of_a_netlist_without_a_data_file_fails(tmp_path):
    netlist = tmp_path / "tb.spice"
    netlist.write_text(netlist_text().replace("--data tb_dc_0.data ", ""))
    with pytest.raises(DatasheetError, match="no --data file"):
        datasheet.simulate_settings(netlist, ["/bin/false"], {}, tmp_path)
