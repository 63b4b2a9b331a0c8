# ==============================================================================
# test_cli.py    Command line of jolt-bias
# ==============================================================================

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
    assert cli.main(["views", str(circuit), "--spice", str(spice)]) == 0
    body = spice.read_text().split("\n", 1)[1]
    assert body == (ROOT / "netlist" / "dvbe_bias.spice").read_text().split("\n", 1)[1]


def test_size_of_a_missing_kit_fails(capsys):
    assert cli.main(["size", str(CASES / "spec_nokit.toml")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_views_of_a_garbled_circuit_fails(tmp_path, capsys):
    garbled = tmp_path / "blk" / "circuit.json"
    garbled.parent.mkdir()
    garbled.write_text('{"name": "blk", "ports": [')
    assert cli.main(["views", str(garbled), "--spice", str(tmp_path / "x.spice")]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_views_of_a_missing_circuit_fails(tmp_path, capsys):
    assert cli.main(["views", str(tmp_path / "none.json")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_layout_of_a_missing_circuit_fails(tmp_path, capsys):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    assert cli.main(["layout", str(tmp_path / "none.json"), "--gds", str(tmp_path / "x.gds")]) == 1
    assert "file not found" in capsys.readouterr().err
