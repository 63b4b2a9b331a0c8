# ==============================================================================
# test_figures.py    Figures of one testbench run
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest
from ascii_raw import write_raw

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


# ------------------------------------------------------------------------------
# Zero-state and hierarchical runs
# ------------------------------------------------------------------------------

# a cell named as the design, whose spec.toml gives the nominal leg current
HIERARCHY = """\
.subckt dvbe_bias VDD VSS OUT1 TAC_OUT TAC_CODE0 TAC_CODE1
XQ1 A A VSS VSS npn13G2 Nx=1
XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
xlegs VDD VSS OUT1 TAC_OUT PG PC legs
XIC0 C0B TAC_CODE0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XIC1 C1B TAC_CODE1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt legs VDD VSS OUT1 TAC_OUT PG PC
XL1 OUT1 PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XMT_1 T_1_S PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XMT_1A TAC_OUT CA1 T_1_S VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
XMT_1B VSS CB1 T_1_S VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
.ends
"""


_write_raw = write_raw


def test_tac_step_run_on_a_hierarchical_netlist_reads_the_inner_nodes(tmp_path, capsys):
    netlist = tmp_path / "dvbe_bias.spice"
    netlist.write_text(HIERARCHY)
    times = [index * 10e-9 for index in range(1821)]
    _write_raw(tmp_path / "tac_step.raw", {
        "time":                  times,
        "i(vout1)":              [2e-6] * len(times),
        "i(vtac_out)":           [0.66e-6 if 2e-6 < time < 10e-6 else 2.64e-6
                                  for time in times],
        "v(vdd)":                [3.3] * len(times),
        "v(xdut.xlegs.t_1_s)":   [3.0] * len(times),
    })
    data = tmp_path / "tb_tac_step_0.data"
    argv = ["tac_step", "--case", "tac_step", "--cell", "dvbe_bias", "--netlist", str(netlist),
            "--data", str(data), "--figures", "leg_disturb_pct", "steered_vsd_min_up_v",
            "--dir", str(tmp_path)]
    assert figures.main(argv) == 0, capsys.readouterr().err
    disturbance, headroom = (float(value) for value in data.read_text().split())
    assert disturbance == pytest.approx(0, abs=1e-6)
    assert headroom == pytest.approx(0.3)


@pytest.mark.parametrize("case, refused", [("zero", False), ("zero_dlow", True)])
def test_zero_state_run_with_the_detector_high(tmp_path, capsys, case, refused):
    netlist = tmp_path / "dvbe_bias.spice"
    netlist.write_text(HIERARCHY)
    times = [index * 1e-6 for index in range(14)]
    _write_raw(tmp_path / f"startup_{case}.raw", {
        "time":              times,
        "i(vout1)":          [2e-6] * len(times),
        "i(vtac_out)":       [2.64e-6] * len(times),
        "v(xdut.a)":         [0.7] * len(times),
        "v(vdd)":            [3.3] * len(times),
        "v(xdut.pgp)":       [3.3] + [2.4] * (len(times) - 1),
        "v(xdut.pc)":        [3.3] + [2.1] * (len(times) - 1),
        "v(xdut.pg)":        [3.3] + [2.4] * (len(times) - 1),
        "v(xdut.d)":         [2.3] + [0.05] * (len(times) - 1),
        "i(vtrip_xmi1)":     [-1e-6] + [0.0] * (len(times) - 1),
    })
    data = tmp_path / "tb_startup_0.data"
    argv = ["startup", "--case", case, "--cell", "dvbe_bias", "--netlist", str(netlist),
            "--data", str(data), "--figures", "settle_time_us", "--dir", str(tmp_path)]
    if refused:
        assert figures.main(argv) == 1
        assert "zero-state run refused: D starts at 2.300 V" in capsys.readouterr().err
        assert not data.exists()
    else:
        assert figures.main(argv) == 0, capsys.readouterr().err
        assert data.read_text() == "0\n"


def _start_run(times, valid, tac=True):
    vectors = {
        "time":          times,
        "i(vout1)":      [2e-6 if time > valid + 3e-6 else 1e-6 for time in times],
        "i(vtac_out)":   [2.64e-6 if time > valid + 5e-6 else 1e-6 for time in times],
        "v(xdut.a)":     [0.7] * len(times),
        "v(vdd)":        [3.3] * len(times),
        "i(vtrip_xmi1)": [0.0] * len(times),
    }
    if not tac:
        del vectors["i(vtac_out)"]
    return vectors


def test_brown_out_run_gives_the_leg_and_tac_figures_after_its_valid_time(tmp_path, capsys):
    netlist = tmp_path / "dvbe_bias.spice"
    netlist.write_text(HIERARCHY)
    times = [index * 0.1e-6 for index in range(203)]
    _write_raw(tmp_path / "startup_brown_0v3.raw", _start_run(times, 8e-6))
    data = tmp_path / "tb_startup_0.data"
    argv = ["startup", "--case", "brown_0v3", "--cell", "dvbe_bias", "--netlist", str(netlist),
            "--data", str(data), "--figures", "settle_time_us", "tac_settle_us", "tac_min_ua",
            "--dir", str(tmp_path)]
    assert figures.main(argv) == 0, capsys.readouterr().err
    settle, tac_settle, tac = (float(value) for value in data.read_text().split())
    assert settle == pytest.approx(3.0, abs=0.11)
    assert tac_settle == pytest.approx(5.0, abs=0.11)
    assert tac == pytest.approx(2.64)


def test_start_run_without_the_tac_vector_leaves_no_data_file(tmp_path, capsys):
    netlist = tmp_path / "dvbe_bias.spice"
    netlist.write_text(HIERARCHY)
    times = [index * 0.1e-6 for index in range(133)]
    _write_raw(tmp_path / "startup_ramp_1u.raw", _start_run(times, 1e-6, tac=False))
    data = tmp_path / "tb_startup_0.data"
    argv = ["startup", "--case", "ramp_1u", "--cell", "dvbe_bias", "--netlist", str(netlist),
            "--data", str(data), "--figures", "settle_time_us", "--dir", str(tmp_path)]
    assert figures.main(argv) == 1
    assert "no vector i(vtac_out)" in capsys.readouterr().err
    assert not data.exists()
