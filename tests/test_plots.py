# ==============================================================================
# test_plots.py    Datasheet plots from a small run folder
# ==============================================================================

import re
import shutil
import struct
from pathlib import Path

import pytest

from jolt_bias import JoltError, plots
from jolt_bias.plots import PlotError

CASES = Path(__file__).parent / "cases" / "plots"
RUN   = CASES / "run"

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def run(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def _png_size(path: Path) -> tuple[int, int]:
    head = path.read_bytes()[:24]
    assert head[:8] == PNG_SIGNATURE
    return struct.unpack(">II", head[16:24])


def _set_samples(run: Path, values: list[float]) -> None:
    folder = run / "spec" / "mismatch"
    shutil.rmtree(folder)
    folder.mkdir()
    for sample, value in enumerate(values, start=1):
        log = folder / f"tt_sample_{sample}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"leg_delta_pct = {value!r}\nleg_mean_ua = 1.98\n")


def _bars(figure) -> list[tuple[float, float]]:
    return [(patch.get_x(), patch.get_height()) for patch in figure.axes[0].patches]


# ------------------------------------------------------------------------------
# Written plots
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(plots.PLOTS))
def test_each_plot_is_written_as_a_png(tmp_path, name):
    path = plots.write_plot(name, RUN, tmp_path)
    assert path == tmp_path / name
    assert _png_size(path) == (800, 500)
    assert path.stat().st_size < 80_000


def test_a_plot_drawn_twice_is_the_same_file(tmp_path):
    first = plots.write_plot("startup.png", RUN, tmp_path / "first").read_bytes()
    second = plots.write_plot("startup.png", RUN, tmp_path / "second").read_bytes()
    assert first == second


def test_main_writes_every_plot(tmp_path, capsys):
    assert plots.main([str(RUN), "--out", str(tmp_path / "out")]) == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(plots.PLOTS)
    assert capsys.readouterr().err == ""


def test_startup_without_the_zero_case_has_one_panel(run):
    (run / "spec" / "startup" / "tt_temp_27" / "startup_zero.raw").unlink()
    figure = plots.startup_figure(run)
    assert [ax.get_title() for ax in figure.axes if ax.get_title()] == [
        "Supply ramp from zero in 10 µs, tt at 27 °C"]


def test_temperature_plot_has_every_corner_and_the_limits():
    ax = plots.leg_temperature_figure(RUN).axes[0]
    labels = [text.get_text() for text in ax.get_legend().get_texts()]
    assert labels == list(plots.CORNERS) + ["limits 1.7 µA and 2.3 µA"]
    tt = ax.lines[0].get_ydata()
    assert list(tt) == pytest.approx([1.97, 1.98, 1.975])


# ------------------------------------------------------------------------------
# Footer
# ------------------------------------------------------------------------------

def test_footer_names_the_run_and_its_layout():
    text = plots.footer_text(RUN)
    assert text.startswith(f"Run {RUN},")
    assert "dvbe_bias layout netlist" in text
    assert "gds 81727c64c517" in text


def test_footer_names_a_given_source_instead_of_the_folder():
    text = plots.footer_text(RUN, "CI run of abc1234")
    assert text.startswith("Run CI run of abc1234, dvbe_bias layout netlist,")
    assert str(RUN) not in text


def test_footer_of_a_schematic_run_gives_the_netlist_digest(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",layout", ",schematic"))
    assert "netlist 425aba964f3f" in plots.footer_text(run)


def test_footer_of_mixed_netlist_kinds_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("uA,layout", "uA,schematic"))
    with pytest.raises(PlotError, match=r"values\.csv: netlist column holds 'layout', 'schematic'"):
        plots.footer_text(run)


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

def test_legend_statistics_match_a_hand_calculation():
    # samples 0.1, -0.2, 0.4: mean 0.3 / 3 = 0.1, squared deviations 0, 0.09,
    # 0.09, sigma sqrt(0.18 / 2) = 0.3
    count, mean, sigma = plots.mismatch_statistics(plots.mismatch_samples(RUN))
    assert (count, mean, sigma) == (3, pytest.approx(0.1), pytest.approx(0.3))

    legend = plots.mismatch_figure(RUN).axes[0].get_legend()
    assert legend.get_texts()[0].get_text() == "3 samples, mean 0.100 %, σ 0.300 %"


def test_samples_in_either_order_give_the_same_histogram(tmp_path):
    values = [0.731, -0.0123, 0.25, -0.4987, 1e-4, 0.1]
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    for folder, order in ((forward, values), (backward, values[::-1])):
        shutil.copytree(RUN, folder)
        _set_samples(folder, order)

    assert plots.mismatch_samples(forward) == plots.mismatch_samples(backward)[::-1]
    assert (plots.mismatch_statistics(plots.mismatch_samples(forward))
            == plots.mismatch_statistics(plots.mismatch_samples(backward)))
    assert _bars(plots.mismatch_figure(forward)) == _bars(plots.mismatch_figure(backward))


def test_samples_are_taken_by_number_not_by_name(run):
    _set_samples(run, [float(sample) for sample in range(1, 12)])
    assert plots.mismatch_samples(run) == [float(sample) for sample in range(1, 12)]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_vector_fails_naming_it(run):
    raw = run / "spec" / "startup" / "tt_temp_27" / "startup_ramp_10u.raw"
    shutil.copyfile(CASES / "startup_no_supply.raw", raw)
    with pytest.raises(PlotError, match=rf"{re.escape(str(raw))}: no vector v\(vdd\)"):
        plots.startup_figure(run)


def test_garbled_raw_file_fails_naming_it(run):
    raw = run / "spec" / "temp" / "tt" / "temp.raw"
    shutil.copyfile(CASES / "temp_garbled.raw", raw)
    with pytest.raises(PlotError, match=rf"{re.escape(str(raw))}: garbled value line"):
        plots.leg_temperature_figure(run)


def test_missing_command_log_figure_fails(run):
    log = run / "spec" / "mismatch" / "tt_sample_2" / "command.log"
    log.write_text("leg_mean_ua = 1.98\nleg_spread_pct = 0.5\n")
    with pytest.raises(PlotError, match=rf"{re.escape(str(log))}: no figure leg_delta_pct"):
        plots.mismatch_samples(run)


def test_command_log_figure_that_is_no_number_fails(run):
    log = run / "spec" / "mismatch" / "tt_sample_3" / "command.log"
    log.write_text("leg_delta_pct = nan\n")
    message = rf"{re.escape(str(log))}: figure leg_delta_pct is not a number"
    with pytest.raises(PlotError, match=message):
        plots.mismatch_samples(run)


def test_missing_command_log_fails(run):
    log = run / "spec" / "mismatch" / "tt_sample_1" / "command.log"
    log.unlink()
    with pytest.raises(PlotError, match=rf"{re.escape(str(log))}: bench log not found"):
        plots.mismatch_samples(run)


@pytest.mark.parametrize("values, count", [([], 0), ([0.2], 1)], ids=["empty", "one"])
def test_fewer_than_two_samples_fail(run, values, count):
    _set_samples(run, values)
    with pytest.raises(PlotError, match=rf"{count} Monte Carlo samples at tt, at least 2"):
        plots.mismatch_figure(run)


@pytest.mark.parametrize("bench, function", [
    ("temp/fast_hot",      plots.leg_temperature_figure),
    ("mismatch",           plots.mismatch_figure),
    ("startup/tt_temp_27", plots.startup_figure),
], ids=["temp", "mismatch", "startup"])
def test_missing_bench_folder_fails(run, bench, function):
    shutil.rmtree(run / "spec" / bench)
    message = rf"{re.escape(str(run / 'spec' / bench))}: \w+ bench folder not found"
    with pytest.raises(PlotError, match=message):
        function(run)


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(PlotError, match=r"report\.json: sign-off report not found"):
        plots.footer_text(run)


def test_errors_are_jolt_errors():
    assert issubclass(PlotError, JoltError)


def test_main_reports_a_missing_run_folder_on_one_line(tmp_path, capsys):
    missing = tmp_path / "no_run"
    assert plots.main([str(missing), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == f"jolt-bias: {missing}: run folder not found\n"


def test_main_draws_the_other_plots_and_leaves_no_stale_one(run, tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "startup.png").write_bytes(b"old")
    shutil.copyfile(CASES / "startup_no_supply.raw",
                    run / "spec" / "startup" / "tt_temp_27" / "startup_ramp_10u.raw")

    assert plots.main([str(run), "--out", str(out)]) == 1
    assert sorted(path.name for path in out.iterdir()) == ["leg_vs_temperature.png",
                                                          "mismatch_histogram.png"]
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("jolt-bias: startup.png: ") and "no vector v(vdd)" in error
