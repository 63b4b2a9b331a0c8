# ==============================================================================
# test_kit.py    Tests of the process kit finder
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jolt_bias import JoltError, kit


@pytest.fixture(scope="module")
def sg13g2():
    return kit.find()


def _fake_kit(pdk_root: Path, skip: str = "", mos_text: str | None = None) -> Path:
    """Writes a small kit with every file that find() reads, less the one named in skip."""
    root = pdk_root / "fakekit"
    models = root / kit.MODEL_DIR
    models.mkdir(parents=True)
    libraries = {
        "cornerMOShv.lib": ".LIB mos_tt\n.include mos.lib\n.ENDL mos_tt\n",
        "cornerHBT.lib":   ".LIB hbt_typ\n.include hbt.lib\n.ENDL hbt_typ\n",
        "cornerRES.lib":   ".LIB res_typ\n.include res.lib\n.ENDL res_typ\n",
        "mos.lib":         ".subckt sg13_hv_nmos d g s b\n.ends\n.subckt sg13_hv_pmos d g s b\n.ends\n",
        "hbt.lib":         ".subckt npn13G2 c b e bn\n.ends\n",
        "res.lib":         ".subckt rppd 1 2 bn\n.ends\n.subckt ptap1 1 2\n.ends\n.subckt ntap1 1 2\n.ends\n",
    }
    if mos_text is not None:
        libraries["cornerMOShv.lib"] = mos_text
    for name, text in libraries.items():
        if name != skip:
            (models / name).write_text(text)

    (root / kit.SPICEINIT).write_text("* spiceinit\n")
    (root / kit.PCELL_TECH).parent.mkdir(parents=True)
    (root / kit.PCELL_TECH).write_text('{"techParams": {"libName": "FAKE_dev"}}')
    (root / kit.KLAYOUT_TECH).mkdir(parents=True)
    (root / kit.KLAYOUT_TECH / "fake.lyt").write_text(
        "<?xml version='1.0'?>\n<technology>\n <name>fake</name>\n</technology>\n"
    )
    return root


# ------------------------------------------------------------------------------
# The installed kit
# ------------------------------------------------------------------------------

def test_finds_corner_sections(sg13g2):
    assert {"mos_tt", "mos_ss", "mos_ff"} <= set(sg13g2.mos_hv.sections)
    assert {"hbt_typ", "hbt_bcs", "hbt_wcs"} <= set(sg13g2.hbt.sections)
    assert {"res_typ", "res_bcs", "res_wcs"} <= set(sg13g2.res.sections)


def test_corners_leave_out_mismatch_and_statistics(sg13g2):
    assert {"tt", "ss", "ff"} <= set(sg13g2.mos_hv.corners)
    assert set(sg13g2.hbt.corners) == {"typ", "bcs", "wcs"}
    assert set(sg13g2.res.corners) == {"typ", "bcs", "wcs"}
    assert "mos_tt_mismatch" in sg13g2.mos_hv.sections
    assert not any(corner.endswith(("mismatch", "stat")) for corner in sg13g2.mos_hv.corners)


def test_paths_and_names(sg13g2):
    assert sg13g2.name == "ihp-sg13g2"
    assert sg13g2.model_dir.is_dir()
    assert sg13g2.mos_hv.path.name == "cornerMOShv.lib"
    assert sg13g2.spiceinit.name == ".spiceinit" and sg13g2.spiceinit.is_file()
    assert sg13g2.klayout_path.is_dir()
    assert sg13g2.technology == "sg13g2"
    assert sg13g2.pcell_library == "SG13_dev"
    assert sg13g2.devices["nmos_hv"] == "sg13_hv_nmos"
    assert sg13g2.devices["pmos_hv"] == "sg13_hv_pmos"
    assert sg13g2.devices["npn"] == "npn13G2"
    assert sg13g2.devices["rppd"] == "rppd"


def test_rules_come_from_the_technology_file(sg13g2):
    rules = sg13g2.rules()
    assert rules["libName"] == "SG13_dev"
    assert rules["grid"] > 0


def test_corner_libs_lines(sg13g2):
    lines = sg13g2.corner_libs("ss", "wcs", "bcs")
    assert lines == [
        f".lib {sg13g2.model_dir / 'cornerMOShv.lib'} mos_ss",
        f".lib {sg13g2.model_dir / 'cornerRES.lib'} res_wcs",
        f".lib {sg13g2.model_dir / 'cornerHBT.lib'} hbt_bcs",
    ]
    assert sg13g2.corner_libs() == [
        f".lib {sg13g2.model_dir / 'cornerMOShv.lib'} mos_tt",
        f".lib {sg13g2.model_dir / 'cornerRES.lib'} res_typ",
        f".lib {sg13g2.model_dir / 'cornerHBT.lib'} hbt_typ",
    ]


@pytest.mark.parametrize("process, res, hbt, words", [
    ("xx",  "typ", "typ", "no corner 'xx'"),
    ("tt",  "bad", "typ", "no corner 'bad'"),
    ("tt",  "typ", "tt",  "no corner 'tt'"),
    ("tt_mismatch", "typ", "typ", "no corner 'tt_mismatch'"),
])
def test_unknown_corner_fails(sg13g2, process, res, hbt, words):
    with pytest.raises(kit.KitError, match=re.escape(words)):
        sg13g2.corner_libs(process, res, hbt)


def test_ngspice_env_overrides_pdk(sg13g2):
    environment = sg13g2.ngspice_env({"PDK": "nokit", "HOME": "/tmp"})
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["PDK_ROOT"] == str(sg13g2.pdk_root)
    assert environment["HOME"] == "/tmp"
    assert sg13g2.klayout_env({})["KLAYOUT_PATH"] == str(sg13g2.klayout_path)


def test_ngspice_runs_with_corner_libs(sg13g2, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    sg13g2.write_spiceinit(tmp_path)
    deck = tmp_path / "nmos.sp"
    deck.write_text("\n".join([
        "* nmos operating point at the slow corner",
        *sg13g2.corner_libs("ss", "wcs", "bcs"),
        "VG g 0 1.5",
        "VD d 0 1.5",
        "XM1 d g 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1",
        ".control",
        "op",
        "echo drain_current = $&i(VD)",
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(
        [ngspice, "-b", deck.name], cwd=tmp_path, env=sg13g2.ngspice_env(),
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.search(r"drain_current = (\S+)", run.stdout)
    assert match, run.stdout + run.stderr
    assert float(match.group(1)) < -1e-6


def test_spiceinit_copy_sets_one_thread(sg13g2, tmp_path):
    target = sg13g2.write_spiceinit(tmp_path)
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* written by jolt_bias.kit")
    assert "set num_threads=1" in lines
    assert any(line.startswith("osdi") for line in lines)


# ------------------------------------------------------------------------------
# Kits that cannot be used
# ------------------------------------------------------------------------------

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.find()


def test_empty_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.find()


def test_pdk_root_that_is_no_folder_fails(tmp_path):
    with pytest.raises(kit.KitError, match="is not a folder"):
        kit.find(pdk_root=tmp_path / "absent")


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="kit nokit is not installed under"):
        kit.find("nokit")


@pytest.mark.parametrize("name", ["", "..", "nokit/../ihp-sg13g2"])
def test_kit_name_that_is_no_folder_name_fails(name):
    with pytest.raises(kit.KitError, match="is not a folder name"):
        kit.find(name)


def test_fake_kit_is_found(tmp_path):
    _fake_kit(tmp_path)
    fake = kit.find("fakekit", tmp_path)
    assert fake.mos_hv.corners == ("tt",)
    assert fake.pcell_library == "FAKE_dev"
    assert fake.technology == "fake"


@pytest.mark.parametrize("skip", ["cornerMOShv.lib", "cornerHBT.lib", "cornerRES.lib"])
def test_missing_corner_file_fails(tmp_path, skip):
    _fake_kit(tmp_path, skip=skip)
    with pytest.raises(kit.KitError, match=f"model file .*{re.escape(skip)} is missing"):
        kit.find("fakekit", tmp_path)


def test_missing_included_model_file_fails(tmp_path):
    _fake_kit(tmp_path, skip="hbt.lib")
    with pytest.raises(kit.KitError, match=r"model file .*hbt\.lib is missing"):
        kit.find("fakekit", tmp_path)


def test_missing_device_fails(tmp_path):
    root = _fake_kit(tmp_path)
    (root / kit.MODEL_DIR / "hbt.lib").write_text(".subckt npn13G2v c b e bn\n.ends\n")
    with pytest.raises(kit.KitError, match="has no model for npn13G2"):
        kit.find("fakekit", tmp_path)


@pytest.mark.parametrize("text, words", [
    (".LIB mos_tt\n.include mos.lib\n",                          "section mos_tt has no .endl"),
    (".LIB mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n",                 "opens inside mos_tt"),
    (".ENDL mos_tt\n",                                           ".endl outside any section"),
    (".LIB mos_tt\n.include mos.lib\n.ENDL mos_ss\n",            "closes section mos_tt"),
    (".lib other.lib mos_tt\n.include mos.lib\n",                "no section starts with mos_"),
    ("",                                                         "no section starts with mos_"),
])
def test_garbled_corner_file_fails(tmp_path, text, words):
    _fake_kit(tmp_path, mos_text=text)
    with pytest.raises(kit.KitError, match=re.escape(words)):
        kit.find("fakekit", tmp_path)


@pytest.mark.parametrize("path", [kit.SPICEINIT, kit.PCELL_TECH])
def test_missing_set_up_file_fails(tmp_path, path):
    root = _fake_kit(tmp_path)
    (root / path).unlink()
    with pytest.raises(kit.KitError, match="kit fakekit has no"):
        kit.find("fakekit", tmp_path)


def test_missing_technology_file_fails(tmp_path):
    root = _fake_kit(tmp_path)
    (root / kit.KLAYOUT_TECH / "fake.lyt").unlink()
    with pytest.raises(kit.KitError, match="holds 0 KLayout technology files"):
        kit.find("fakekit", tmp_path)


def test_pcell_library_name_missing_fails(tmp_path):
    root = _fake_kit(tmp_path)
    (root / kit.PCELL_TECH).write_text('{"techParams": {}}')
    with pytest.raises(kit.KitError, match="gives no PCell library name"):
        kit.find("fakekit", tmp_path)


def test_kit_error_is_a_jolt_error():
    assert issubclass(kit.KitError, JoltError)
