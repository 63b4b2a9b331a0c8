# ==============================================================================
# test_tac_study.py    TAC current study
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("tac_study", ROOT / "tools" / "tac_study.py")
tac_study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tac_study)


def _run(folder: Path, **figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n"
                                                for name, value in figures.items()))


GOOD = {"tac_min_ua": 0.66, "tac_code1_ratio": 2.0, "tac_code2_ratio": 3.0, "tac_max_ua": 2.64}


def test_full_scale_of_code_zero_by_hand():
    # 0.3 pF x 2.2 V / 0.6667 uA = 990 ns
    assert tac_study.full_scale_ns(2 / 3) == pytest.approx(0.3e-12 * 2.2 / (2e-6 / 3) * 1e9)
    assert tac_study.full_scale_ns(2 / 3) == pytest.approx(990, abs=0.5)


def test_full_scale_of_no_current_fails():
    with pytest.raises(tac_study.StudyError, match="not positive"):
        tac_study.full_scale_ns(0.0)


def test_read_runs_builds_every_code(tmp_path):
    _run(tmp_path / "tt_temp_27", **GOOD)
    runs = tac_study.read_runs(tmp_path)
    assert runs["tt_temp_27"] == pytest.approx({0: 0.66, 1: 1.32, 2: 1.98, 3: 2.64})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_study_table_takes_the_extremes_in_both_orders(tmp_path, order):
    values = {"a": 0.60, "b": 0.70}
    for name in order:
        _run(tmp_path / name, **dict(GOOD, tac_min_ua=values[name]))
    text = tac_study.study_text(tac_study.read_runs(tmp_path), "test run")
    assert "0.600 to 0.700" in text
    assert "Full scale of the simulated current on 0.3 pF in all (ns)" in text


def test_read_runs_missing_figure_fails(tmp_path):
    figures = dict(GOOD)
    del figures["tac_code2_ratio"]
    _run(tmp_path / "tt_temp_27", **figures)
    with pytest.raises(tac_study.StudyError, match="no tac_code2_ratio"):
        tac_study.read_runs(tmp_path)


def test_read_runs_garbled_figure_fails(tmp_path):
    _run(tmp_path / "tt_temp_27", **dict(GOOD, tac_min_ua="0.6x"))
    with pytest.raises(tac_study.StudyError, match="garbled"):
        tac_study.read_runs(tmp_path)


def test_read_runs_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(tac_study.StudyError, match="no dc run folders"):
        tac_study.read_runs(tmp_path)


def test_committed_study_full_scale_matches_a_hand_calculation():
    """The planned full scale of code 0 in the committed study against C dV / I."""
    text = (ROOT / "doc" / "tac_current.rst").read_text()
    rows = re.findall(r"\* - 0\n\s+- ([0-9.]+)\n\s+- ([0-9.]+)\n\s+- ([0-9.]+) to ([0-9.]+)\n"
                      r"\s+- ([0-9.]+) to ([0-9.]+)", text)
    assert rows, "no code 0 row in doc/tac_current.rst"
    planned, planned_ns, low, high, fast_ns, slow_ns = (float(value) for value in rows[0])
    assert planned_ns == pytest.approx(0.3e-12 * 2.2 / (planned * 1e-6) * 1e9, abs=1)
    assert slow_ns == pytest.approx(0.3e-12 * 2.2 / (low * 1e-6) * 1e9, abs=1)
    assert fast_ns == pytest.approx(0.3e-12 * 2.2 / (high * 1e-6) * 1e9, abs=1)
