# ==============================================================================
# test_benchmark.py    Measurement and summary of tools/benchmark.py
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("benchmark", ROOT / "tools" / "benchmark.py")
benchmark = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(benchmark)

Result = benchmark.Result

REPORT = """\
\tCommand being timed: "taskset -c 0,1 jolt-bias views circuit.json"
\tUser time (seconds): 0.07
\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:00.09
\tAverage resident set size (kbytes): 0
\tMaximum resident set size (kbytes): 17692
\tExit status: 0
"""


def _rows(small_size, large_size, large_first=False):
    rows = [
        Result("dvbe_bias", 12, "size",   small_size, 33.0),
        Result("dvbe_bias", 12, "layout", 5.0,        458.0),
        Result("bench48",   48, "size",   large_size, 50.0),
        Result("bench48",   48, "layout", 8.0,        497.0),
    ]
    return rows[2:] + rows[:2] if large_first else rows


# ------------------------------------------------------------------------------
# GNU time report
# ------------------------------------------------------------------------------

def test_peak_is_read_from_its_own_line():
    assert benchmark.peak_kbytes(REPORT) == 17692


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Maximum resident set size (kbytes): 17692\n", ""),
    REPORT.replace("17692", "17.6k"),
    REPORT.replace("17692", ""),
    REPORT.replace("17692", "0"),
])
def test_missing_or_garbled_peak_fails(text):
    with pytest.raises(benchmark.BenchError):
        benchmark.peak_kbytes(text)


# ------------------------------------------------------------------------------
# Child processes
# ------------------------------------------------------------------------------

def test_step_measures_a_child_holding_64_mb(tmp_path):
    # every page is written, because an untouched zeroed block is not resident
    hold = "block = bytearray(64 << 20)\nfor i in range(0, len(block), 4096): block[i] = 1"
    command = [sys.executable, "-c", hold]
    wall, peak = benchmark.run_step(command, tmp_path, "hold")
    assert wall > 0
    assert 64 <= peak < 512


def test_failing_step_fails_with_its_status(tmp_path):
    command = [sys.executable, "-c", "import sys; print('broken'); sys.exit(3)"]
    with pytest.raises(benchmark.BenchError, match="status 3"):
        benchmark.run_step(command, tmp_path, "broken")


def test_leg_counts_of_the_two_designs():
    assert benchmark.leg_count(ROOT / "designs" / "dvbe_bias" / "spec.toml") == 12
    assert benchmark.leg_count(ROOT / "designs" / "bench48" / "spec.toml") == 48


@pytest.mark.parametrize("text", ["[legs]\nunits = 3\n", "[legs]\ncount = 4.0\n", "[legs\n"])
def test_spec_without_leg_count_fails(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(benchmark.BenchError):
        benchmark.leg_count(path)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("large_first", [False, True])
def test_totals_sum_wall_and_keep_greatest_peak(large_first):
    rows = benchmark.with_totals(_rows(40.0, 120.0, large_first))
    totals = {row.design: row for row in rows if row.step == "total"}
    assert totals["dvbe_bias"].wall_s == pytest.approx(45.0)
    assert totals["dvbe_bias"].peak_mb == 458.0
    assert totals["bench48"].wall_s == pytest.approx(128.0)
    assert totals["bench48"].peak_mb == 497.0


@pytest.mark.parametrize("large_first", [False, True])
def test_ratio_divides_most_legs_by_fewest(large_first):
    small, large, leg_ratio, ratios = benchmark.time_ratios(_rows(40.0, 120.0, large_first))
    assert (small, large, leg_ratio) == ("dvbe_bias", "bench48", 4.0)
    assert ratios["size"] == pytest.approx(3.0)
    assert ratios["layout"] == pytest.approx(1.6)


def test_ratio_at_and_just_past_the_leg_ratio():
    assert "size       4.00  at most the leg ratio" in benchmark.ratio_table(_rows(40.0, 160.0))
    assert "size       4.01  above the leg ratio" in benchmark.ratio_table(_rows(40.0, 160.4))


def test_ratio_needs_unequal_leg_counts():
    rows = [Result("one", 12, "size", 40.0, 33.0), Result("two", 12, "size", 41.0, 33.0)]
    with pytest.raises(benchmark.BenchError):
        benchmark.time_ratios(rows)


def test_ratio_needs_every_step_of_the_small_design():
    rows = _rows(40.0, 120.0)[:1] + _rows(40.0, 120.0)[2:]
    with pytest.raises(benchmark.BenchError, match="layout"):
        benchmark.time_ratios(rows)
