# ==============================================================================
# test_figures.py    Figures of one testbench run
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
RUN    = CASES / "figures" / "run"
BLOCK  = CASES / "bench_tac_block.spice"

_spec = importlib.util.spec_from_file_location("bench_figures", ROOT / "benches" / "figures.py")
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)


def _argv(data, bench="dc", case="dc", netlist=BLOCK, folder=RUN,
          names=("leg_min_ua", "leg_max_ua")):
    return [bench, "--case", case, "--cell", "tac", "--netlist", str(netlist),
            "--data", str(data), "--figures", *names, "--dir", str(folder)]


# ------------------------------------------------------------------------------
# Good run
# ------------------------------------------------------------------------------

def test_good_run_writes_the_figures_in_the_order_asked(tmp_path, capsys):
    data = tmp_path / "tb_dc_0.data"
    names = ("tac_ratio", "leg_max_ua", "idd_ua", "leg_min_ua", "vce_max_v", "tac_min_ua")
    assert figures.main(_argv(data, names=names)) == 0
    assert data.read_text() == "4 2.1 9 1.9 0.7 0.66\n"
    assert capsys.readouterr().out.splitlines() == [
        "tac_ratio = 4", "leg_max_ua = 2.1", "idd_ua = 9", "leg_min_ua = 1.9",
        "vce_max_v = 0.7", "tac_min_ua = 0.66"]


def test_good_run_replaces_a_stale_data_file(tmp_path):
    data = tmp_path / "tb_dc_0.data"
    data.write_text("1 2 3\n")
    assert figures.main(_argv(data)) == 0
    assert data.read_text() == "1.9 2.1\n"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def _copy_without(tmp_path, name):
    folder = tmp_path / "run"
    folder.mkdir()
    for path in RUN.glob("*.raw"):
        if path.name != name:
            (folder / path.name).write_bytes(path.read_bytes())
    return folder


@pytest.mark.parametrize("change, message", [
    ({"bench": "nobench", "case": "nobench"},   "unknown bench nobench"),
    ({"case": "ramp_1u"},                        "bench dc has no case ramp_1u"),
    ({"netlist": CASES / "absent.spice"},        "absent.spice: cannot be read"),
    ({"folder": "no_dc_raw"},                    "dc.raw: cannot be read"),
    ({"folder": "no_code_raw"},                  "dc_code1.raw: cannot be read"),
    ({"names": ("leg_min_ua", "settle_pct")},    "bench dc gives no figure settle_pct"),
], ids=["bench", "case", "netlist", "raw", "code_raw", "figure"])
@pytest.mark.parametrize("stale", [False, True], ids=["fresh", "stale"])
def test_failed_run_leaves_no_data_file(tmp_path, capsys, change, message, stale):
    data = tmp_path / "tb_dc_0.data"
    if stale:
        data.write_text("1.9 2.1\n")
    if change.get("folder") == "no_dc_raw":
        change = dict(change, folder=_copy_without(tmp_path, "dc.raw"))
    elif change.get("folder") == "no_code_raw":
        change = dict(change, folder=_copy_without(tmp_path, "dc_code1.raw"))
    assert figures.main(_argv(data, **change)) == 1
    err = capsys.readouterr().err
    assert err.startswith("figures.py: ")
    assert message in err
    assert not data.exists()
