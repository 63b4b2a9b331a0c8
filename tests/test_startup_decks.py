# ==============================================================================
# test_startup_decks.py    Start-up decks, control scripts and supply waveform
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jolt_bias import bench, measure

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = list(bench.BENCHES["startup"])
VDD     = 3.3

# supply parameters that every start-up control script sets
PARAMETERS = ("vdd_start", "ramp", "t_fall", "t_low", "v_low", "t_rise", "t_valid")

# the ramp-only supply of the start-up decks before the dip points were added
RAMP_ONLY = "VDD   vdd   0  pwl(0 {vdd_start} {ramp} {vdd})"

# brown-out cases and the supply each dips to (V)
BROWN_OUT = {"brown_2v0": 2.0, "brown_0v3": 0.3}


def _deck(case):
    return BENCHES / f"{bench.BENCHES['startup'][case]}.sp"


def _control(case):
    return BENCHES / f"{bench.BENCHES['startup'][case]}.ctl"


def _param_lines(case):
    return [line for line in _control(case).read_text().splitlines()
            if line.startswith(".param")]


def _params(case):
    """The supply parameters of a case's control script, each set exactly once."""
    words = [word for line in _param_lines(case) for word in line.split()[1:]]
    names = [word.split("=", 1)[0] for word in words]
    assert len(names) == len(set(names)), f"{case} sets a parameter twice"
    return dict(word.split("=", 1) for word in words)


def _value(text):
    return VDD if text == "{vdd}" else measure.spice_number(text)


def _tran(case):
    found = re.search(r"^tran\s+\S+\s+(\S+)(\s+uic)?\s*$", _control(case).read_text(),
                      re.MULTILINE)
    assert found, f"{case} has no tran line"
    return found.group(0).strip(), measure.spice_number(found.group(1))


def _supply_points(case):
    params = {name: _value(value) for name, value in _params(case).items()}
    return [(0.0, params["vdd_start"]), (params["ramp"], VDD), (params["t_fall"], VDD),
            (params["t_low"], params["v_low"]), (params["t_rise"], params["v_low"]),
            (params["t_valid"], VDD)]


# ------------------------------------------------------------------------------
# Decks and control scripts
# ------------------------------------------------------------------------------

def test_every_start_case_has_its_deck_and_control_script():
    for case, stem in bench.BENCHES["startup"].items():
        assert _deck(case).is_file() and _control(case).is_file(), case
        assert f".include {stem}.ctl\n" in _deck(case).read_text(), case
        assert f"\nwrite {stem}.raw\n" in _control(case).read_text(), case
        assert case in bench.VALID, case
    decks = {path.stem for path in BENCHES.glob("startup_*.sp")}
    assert decks == set(bench.BENCHES["startup"].values())


def test_every_start_deck_has_the_same_supply_source():
    lines = {case: [line for line in _deck(case).read_text().splitlines()
                    if line.upper().startswith("VDD ")] for case in CASES}
    assert all(len(found) == 1 for found in lines.values()), lines
    assert len({found[0] for found in lines.values()}) == 1
    source = lines[CASES[0]][0]
    for name in PARAMETERS:
        assert f"{{{name}}}" in source, name


def test_every_control_script_sets_every_supply_parameter():
    for case in CASES:
        assert set(_params(case)) == set(PARAMETERS), case


def test_supply_times_rise_strictly_in_every_case():
    for case in CASES:
        times = [time for time, _ in _supply_points(case)]
        assert all(after > before for before, after in zip(times, times[1:])), case


def test_cases_without_a_dip_place_it_after_their_run():
    for case in CASES:
        if case in BROWN_OUT:
            continue
        params = _params(case)
        assert params["v_low"] == "{vdd}", case
        assert _value(params["t_fall"]) > _tran(case)[1], case


def test_brown_out_cases_dip_from_the_operating_point():
    for case, low in BROWN_OUT.items():
        text = _control(case).read_text()
        assert ".ic" not in text and "uic" not in text, case
        assert case not in bench.ZERO_CASES, case
        assert _supply_points(case)[0] == (0.0, VDD)
        assert _supply_points(case)[2:] == [(1e-6, VDD), (2e-6, low), (7e-6, low), (8e-6, VDD)]
        assert _tran(case) == ("tran 20n 20.2u", pytest.approx(20.2e-6))


def test_valid_time_of_every_case_is_where_its_supply_stays_at_vdd():
    for case in CASES:
        points = _supply_points(case)
        valid = 0.0
        for (_, before), (end, after) in zip(points, points[1:]):
            if before != VDD or after != VDD:
                valid = end
        assert bench.VALID[case] == pytest.approx(valid, abs=1e-15), case


def test_every_run_reaches_12_us_after_its_valid_time():
    for case in CASES:
        end = bench.VALID[case] + measure.STARTUP_WINDOW
        assert end < _tran(case)[1] <= end + 0.5e-6, case


# ------------------------------------------------------------------------------
# Supply waveform in ngspice
# ------------------------------------------------------------------------------

def _supply_run(folder, case, source):
    """time and v(vdd) of the case's supply source into an RC load, run with the
    case's own parameters and tran line."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir()
    (folder / "supply.sp").write_text("\n".join([
        f"supply of {case}, written by tests/test_startup_decks.py",
        f".param vdd={VDD}",
        source,
        "RLOAD vdd a 10k",
        "CLOAD a 0 100p",
        *_param_lines(case),
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        _tran(case)[0],
        "write supply.raw",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and (folder / "supply.raw").is_file(), output
    assert "non-increasing" not in output, output
    data = measure.read_raw(folder / "supply.raw")
    return data["time"], data["v(vdd)"]


def _shared_source():
    return next(line for line in _deck(CASES[0]).read_text().splitlines()
                if line.startswith("VDD "))


@pytest.mark.parametrize("case", [case for case in CASES if case not in BROWN_OUT])
def test_shared_supply_gives_the_ramp_only_waveform(tmp_path, case):
    shared = _supply_run(tmp_path / "shared", case, _shared_source())
    ramp_only = _supply_run(tmp_path / "ramp_only", case, RAMP_ONLY)
    assert shared == ramp_only


@pytest.mark.parametrize("case", list(BROWN_OUT))
def test_brown_out_supply_falls_holds_and_returns(tmp_path, case):
    times, supply = _supply_run(tmp_path / "shared", case, _shared_source())
    low = BROWN_OUT[case]
    middle = (VDD + low) / 2
    for when, volts in ((0.0, VDD), (1e-6, VDD), (1.5e-6, middle), (2e-6, low), (4.5e-6, low),
                        (7e-6, low), (7.5e-6, middle), (8e-6, VDD), (20e-6, VDD)):
        assert measure.value_at(times, supply, when) == pytest.approx(volts, abs=1e-6), when
    assert min(supply) == pytest.approx(low, abs=1e-6)
    assert times[-1] == pytest.approx(20.2e-6)
