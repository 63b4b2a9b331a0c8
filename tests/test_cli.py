# ==============================================================================
# test_cli.py    Command line of jolt-bias
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from jolt_bias import cli

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_size_writes_the_committed_result(tmp_path):
    sized = tmp_path / "sized.toml"
    circuit = tmp_path / "dvbe_bias" / "circuit.json"
    assert cli.main(["size", str(ROOT / "designs" / "dvbe_bias" / "spec.toml"),
                     "--out", str(sized), "--circuit", str(circuit)]) == 0
    assert sized.read_text() == (ROOT / "designs" / "dvbe_bias" / "sized.toml").read_text()

    spice = tmp_path / "dvbe_bias.spice"
    assert cli.main(["views", str(circuit), "--spice", str(spice), "--xschem",
                     str(tmp_path / "xschem"), "--cace", str(tmp_path / "cace")]) == 0
    body = spice.read_text().split("\n", 1)[1]
    assert body == (ROOT / "netlist" / "dvbe_bias.spice").read_text().split("\n", 1)[1]


def test_size_of_a_missing_kit_fails(capsys):
    assert cli.main(["size", str(CASES / "spec_nokit.toml")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_views_of_a_garbled_circuit_fails(tmp_path, capsys):
    garbled = tmp_path / "blk" / "circuit.json"
    garbled.parent.mkdir()
    garbled.write_text('{"name": "blk", "ports": [')
    assert cli.main(["views", str(garbled), "--spice", str(tmp_path / "x.spice"), "--xschem",
                     str(tmp_path / "xschem"), "--cace", str(tmp_path / "cace")]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_views_of_a_missing_circuit_fails(tmp_path, capsys):
    assert cli.main(["views", str(tmp_path / "none.json")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_layout_of_a_missing_circuit_fails(tmp_path, capsys):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    assert cli.main(["layout", str(tmp_path / "none.json"), "--gds", str(tmp_path / "x.gds")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_each_layout_run_gets_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    """Two runs see two different TMPDIR folders, each existing during its run and
    removed after it, because the kit's PCell library keeps one fixed file name there."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    circuit = tmp_path / "circuit.json"
    circuit.write_text("{}")
    seen = []

    def fake_run(command, env):
        folder = Path(env["TMPDIR"])
        seen.append((folder, folder.is_dir()))
        Path(command[-1].split("=", 1)[1]).write_bytes(b"gds")

        class Done:
            returncode = 0
        return Done()

    monkeypatch.setattr(cli.subprocess, "run", fake_run)
    for name in ("a.gds", "b.gds"):
        assert cli.main(["layout", str(circuit), "--gds", str(tmp_path / name)]) == 0
    assert [exists for _, exists in seen] == [True, True]
    assert seen[0][0] != seen[1][0]
    assert not any(folder.exists() for folder, _ in seen)


# ------------------------------------------------------------------------------
# Circuit from a sized result
# ------------------------------------------------------------------------------

SIZED = ROOT / "designs" / "dvbe_bias" / "sized.toml"


def test_circuit_of_the_committed_result_gives_the_committed_netlist(tmp_path):
    circuit = tmp_path / "dvbe_bias" / "circuit.json"
    spice = tmp_path / "dvbe_bias.spice"
    assert cli.main(["circuit", str(SIZED), "--circuit", str(circuit)]) == 0
    assert cli.main(["views", str(circuit), "--spice", str(spice), "--xschem",
                     str(tmp_path / "xschem"), "--cace", str(tmp_path / "cace")]) == 0
    body = spice.read_text().split("\n", 1)[1]
    assert body == (ROOT / "netlist" / "dvbe_bias.spice").read_text().split("\n", 1)[1]


@pytest.mark.parametrize("change, cause", [
    (lambda text: re.sub(r"^leg_units +=.*\n", "", text, flags=re.M), "no leg_units"),
    (lambda text: text.replace("[sized]\n", "[sized]\nspare = 1\n"), "unknown key spare"),
    (lambda text: re.sub(r"^leg_units +=.*$", "leg_units = 3.5", text, flags=re.M), "leg_units = 3.5 is not of type int"),
    (lambda text: text.replace("leg_unit_w_um", "leg_unit_w_um = true\nold_w"), "unknown key old_w"),
    (lambda text: re.sub(r'^name +=.*$', "name = 7", text, flags=re.M), "name = 7 is not of type str"),
    (lambda text: text.replace("[sized]", "[size]"), "single [sized] table"),
    (lambda text: text[: len(text) // 2] + "= =", "not TOML"),
])
def test_circuit_of_a_bad_sized_result_fails(tmp_path, capsys, change, cause):
    bad = tmp_path / "sized.toml"
    bad.write_text(change(SIZED.read_text()))
    assert cli.main(["circuit", str(bad), "--circuit", str(tmp_path / "c.json")]) == 1
    assert cause in capsys.readouterr().err
    assert not (tmp_path / "c.json").exists()


def test_circuit_of_a_missing_sized_result_fails(tmp_path, capsys):
    assert cli.main(["circuit", str(tmp_path / "none.toml")]) == 1
    assert "file not found" in capsys.readouterr().err
