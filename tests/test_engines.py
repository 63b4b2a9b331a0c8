# ==============================================================================
# test_engines.py    Both datasheet engines against signoff at tt
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jolt_bias import datasheet

ROOT    = Path(__file__).resolve().parents[1]
SHEET   = ROOT / "cace" / "dvbe_bias.yaml"
AGREE   = 0.005

# parameters of the dc testbench and the signoff figure that each one judges
FIGURES = {"leg_current_min": "leg_min_ua", "supply_current": "idd_ua",
           "tac_current_max": "tac_max_ua", "hbt_vce": "vce_max_v"}


@pytest.fixture(scope="module")
def signoff_figures():
    """signoff's own figures of the dc bench on the schematic at tt and 27 C."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", "signoff/dvbe_bias.toml", "dc", "--corner", "tt",
                             "--schematic", "--at", "temp=27"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next((line for line in result.stdout.splitlines()
                 if re.match(r"^dc tt temp=27(\.0)?: ", line)), None)
    assert line, result.stdout
    return {name: float(value) for name, value in
            re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(":", 1)[1])}


@pytest.mark.parametrize("engine", datasheet.ENGINES)
def test_engine_agrees_with_signoff_at_tt(engine, signoff_figures, tmp_path):
    rows, report = datasheet.run(SHEET, engine, tmp_path, jobs=2, parameters=list(FIGURES),
                                 corners=["tt"], temperatures=[27])
    assert report.is_file()
    for row in rows:
        expected = signoff_figures[FIGURES[row["parameter"]]]
        assert row["status"] in ("pass", "fail"), row
        assert row["where"] == "corner=tt temperature=27"
        assert row["value"] == pytest.approx(expected, rel=AGREE), row
