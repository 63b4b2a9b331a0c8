# ==============================================================================
# plots.py    Datasheet plots from a sign-off run folder
# ==============================================================================

import argparse
import csv
import json
import math
import re
import statistics
import sys
from contextlib import contextmanager
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from jolt_bias import JoltError, measure


class PlotError(JoltError):
    pass


# Corners of signoff/dvbe_bias.limits.toml, in the order they are drawn
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_lowres", "fast_highres")

# Plotted leg and its specification limits (uA)
LEG        = "OUT1"
LEG_LIMITS = (1.7, 2.3)

# Figure and sample folders of the Monte Carlo mismatch bench at tt
MISMATCH_FIGURE = "leg_delta_pct"
MISMATCH_SAMPLE = re.compile(r"tt_sample_(\d+)")

# Start-up runs at tt and 27 C, with the title of each panel
STARTUP_FOLDER = "tt_temp_27"
STARTUP_RAMP   = ("startup_ramp_10u.raw", "Supply ramp from zero in 10 µs")
STARTUP_ZERO   = ("startup_zero.raw",     "Release from the zero state, supply on")

# Figure size (inch) and resolution (dot per inch), giving 800 x 500 px
FIGURE_SIZE = (8.0, 5.0)
DPI         = 100
FOOTER_SIZE = 7

NETLIST_KINDS = ("layout", "schematic")
DIGEST_SHOWN  = 12

_LOG_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def _folder(path: Path, what: str) -> Path:
    if not path.is_dir():
        raise PlotError(f"{path}: {what} folder not found")
    return path


def _file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise PlotError(f"{path}: {what} not found")
    return path


def read_report(run_dir) -> dict:
    path = _file(_folder(Path(run_dir), "run") / "report.json", "sign-off report")
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(report, dict):
        raise PlotError(f"{path}: not a JSON object")
    if not isinstance(report.get("name"), str) or not report["name"]:
        raise PlotError(f"{path}: no block name")
    if not isinstance(report.get("inputs"), dict):
        raise PlotError(f"{path}: no inputs table")
    return report


def netlist_kind(run_dir) -> str:
    """The netlist kind named by every row of spec/values.csv."""
    path = _file(Path(run_dir) / "spec" / "values.csv", "value table")
    try:
        with path.open(newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    except csv.Error as error:
        raise PlotError(f"{path}: garbled ({error})") from None
    if not rows or "netlist" not in rows[0]:
        raise PlotError(f"{path}: no netlist column")
    kinds = sorted({row["netlist"] for row in rows})
    if len(kinds) != 1 or kinds[0] not in NETLIST_KINDS:
        raise PlotError(f"{path}: netlist column holds {', '.join(map(repr, kinds))}, "
                        f"expected one of {', '.join(NETLIST_KINDS)}")
    return kinds[0]


def run_identity(report: dict, kind: str, source: str = "report.json") -> str:
    """The commit, or the digest of the view the benches simulated, shortened."""
    commit = report.get("commit")
    if isinstance(commit, str) and commit:
        return f"commit {commit[:DIGEST_SHOWN]}"
    name = report["name"]
    if kind == "layout":
        label, wanted = "gds", f"{name}.gds"
    else:
        label, wanted = "netlist", f"netlist/{name}.spice"
    found = sorted(key for key in report["inputs"] if key == wanted or key.endswith("/" + wanted))
    if len(found) != 1:
        raise PlotError(f"{source}: {len(found)} inputs match {wanted}, expected one")
    digest = report["inputs"][found[0]]
    if not isinstance(digest, str) or len(digest) < DIGEST_SHOWN:
        raise PlotError(f"{source}: digest of {found[0]} is not a digest ({digest!r})")
    return f"{label} {digest[:DIGEST_SHOWN]}"


def footer_text(run_dir, source: str | None = None) -> str:
    """The footer of a plot: the run (source, where given, names it instead of its
    folder), the netlist kind, the run's identity and its verdict."""
    report = read_report(run_dir)
    kind = netlist_kind(run_dir)
    verdict = report.get("verdict", "unknown")
    return (f"Run {source or Path(run_dir)}, {report['name']} {kind} netlist, "
            f"{run_identity(report, kind, str(Path(run_dir) / 'report.json'))}, verdict {verdict}")


# ------------------------------------------------------------------------------
# Bench results
# ------------------------------------------------------------------------------

@contextmanager
def _about(path: Path):
    """Puts the file name in front of a measure error that lacks it."""
    try:
        yield
    except measure.MeasureError as error:
        text = str(error)
        raise PlotError(text if text.startswith(str(path)) else f"{path}: {text}") from None


def _vectors(path: Path, names: list[str]) -> list[list[float]]:
    _file(path, "raw file")
    with _about(path):
        data = measure.read_raw(path)
        return [measure.vector(data, name) for name in names]


def temperature_sweep(run_dir, corner: str) -> tuple[list[float], list[float]]:
    """Temperature (C) and OUT1 current (uA) of the temp bench at one corner."""
    path = _folder(Path(run_dir) / "spec" / "temp" / corner, "temp bench") / "temp.raw"
    degrees, current = _vectors(path, ["temp-sweep", f"i(v{LEG.lower()})"])
    with _about(path):
        measure.sweep_vector({"temp-sweep": degrees}, "temp-sweep", measure.TEMP_SPAN)
    return degrees, [value * 1e6 for value in current]


def read_log(path: Path) -> dict[str, str]:
    """The name = value lines of a bench command.log, values as text."""
    _file(path, "bench log")
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    return {match[1]: match[2] for match in map(_LOG_LINE.match, text.splitlines()) if match}


def log_figure(path: Path, name: str) -> float:
    figures = read_log(path)
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    try:
        value = float(figures[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{path}: figure {name} is not a number ({figures[name]!r})")
    return value


def mismatch_samples(run_dir) -> list[float]:
    """leg_delta_pct of every Monte Carlo sample at tt, by sample number."""
    folder = _folder(Path(run_dir) / "spec" / "mismatch", "mismatch bench")
    samples = sorted((int(match[1]), path) for path in folder.iterdir()
                     if path.is_dir() and (match := MISMATCH_SAMPLE.fullmatch(path.name)))
    if len(samples) < 2:
        raise PlotError(f"{folder}: {len(samples)} Monte Carlo samples at tt, at least 2 needed")
    return [log_figure(path / "command.log", MISMATCH_FIGURE) for _, path in samples]


def mismatch_statistics(values: list[float]) -> tuple[int, float, float]:
    """Sample count, mean and sample sigma, as the sign-off report takes them.

    The statistics module sums exactly, so the result does not depend on the
    order of the samples.
    """
    if len(values) < 2:
        raise PlotError(f"{len(values)} Monte Carlo samples, at least 2 needed")
    return len(values), statistics.fmean(values), statistics.stdev(values)


def mismatch_label(values: list[float]) -> str:
    count, mean, sigma = mismatch_statistics(values)
    return f"{count} samples, mean {mean:.3f} %, σ {sigma:.3f} %"


def startup_run(path: Path) -> tuple[list[float], list[float], list[float]]:
    """Time (us), supply (V) and OUT1 current (uA) of one start-up case."""
    times, supply, current = _vectors(path, ["time", "v(vdd)", f"i(v{LEG.lower()})"])
    if len(times) < 2:
        raise PlotError(f"{path}: {len(times)} time points, at least 2 needed")
    return ([time * 1e6 for time in times], supply, [value * 1e6 for value in current])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _figure(run_dir, rows: int = 1, source: str | None = None) -> tuple[Figure, list]:
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.text(0.01, 0.012, footer_text(run_dir, source), fontsize=FOOTER_SIZE, color="0.35")
    axes = figure.subplots(rows, 1, squeeze=False)[:, 0]
    for ax in axes:
        ax.grid(True, color="0.85", linewidth=0.6)
    return figure, list(axes)


def leg_temperature_figure(run_dir, source: str | None = None) -> Figure:
    sweeps = {corner: temperature_sweep(run_dir, corner) for corner in CORNERS}
    figure, (ax,) = _figure(run_dir, source=source)

    for corner, (degrees, current) in sweeps.items():
        ax.plot(degrees, current, linewidth=1.4, label=corner)
    low, high = LEG_LIMITS
    for limit in LEG_LIMITS:
        ax.axhline(limit, color="firebrick", linestyle="--", linewidth=1.0)
    ax.lines[-1].set_label(f"limits {low:g} µA and {high:g} µA")

    span = high - low
    ax.set_xlim(*measure.TEMP_SPAN)
    ax.set_ylim(low - 0.15 * span, high + 0.35 * span)
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel(f"I({LEG}) (µA)")
    ax.set_title(f"Leg current {LEG} against temperature, temp bench")
    ax.legend(loc="upper center", ncol=3, fontsize=9)
    return figure


def mismatch_figure(run_dir, source: str | None = None) -> Figure:
    values = mismatch_samples(run_dir)
    count, mean, sigma = mismatch_statistics(values)
    figure, (ax,) = _figure(run_dir, source=source)

    bins = max(5, math.ceil(math.sqrt(count)))
    _, edges, _ = ax.hist(values, bins=bins, color="steelblue", edgecolor="white",
                          label=mismatch_label(values))

    # normal curve of the same mean and sigma, scaled to the bin width
    if sigma > 0:
        width = edges[1] - edges[0]
        left, right = min(edges[0], mean - 4 * sigma), max(edges[-1], mean + 4 * sigma)
        points = [left + (right - left) * index / 200 for index in range(201)]
        scale = count * width / (sigma * math.sqrt(2 * math.pi))
        ax.plot(points, [scale * math.exp(-0.5 * ((x - mean) / sigma) ** 2) for x in points],
                color="black", linewidth=1.0, label="normal, same mean and σ")

    ax.set_xlabel("(I(OUT1) − I(OUT12)) / mean leg current (%)")
    ax.set_ylabel("Samples")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.set_title(f"Leg mismatch {MISMATCH_FIGURE} at tt, Monte Carlo")
    ax.legend(loc="upper right", fontsize=9)
    return figure


def startup_figure(run_dir, source: str | None = None) -> Figure:
    folder = _folder(Path(run_dir) / "spec" / "startup" / STARTUP_FOLDER, "startup bench")
    cases = [STARTUP_RAMP] + ([STARTUP_ZERO] if (folder / STARTUP_ZERO[0]).exists() else [])
    runs = [(title, startup_run(folder / name)) for name, title in cases]
    figure, axes = _figure(run_dir, rows=len(runs), source=source)

    for ax, (title, (times, supply, current)) in zip(axes, runs):
        supply_line, = ax.plot(times, supply, color="tab:blue", linewidth=1.2, label="V(VDD)")
        ax.set_ylabel("V(VDD) (V)", color="tab:blue")
        ax.set_xlim(times[0], times[-1])
        ax.set_ylim(bottom=min(0.0, min(supply)))

        twin = ax.twinx()
        leg_line, = twin.plot(times, current, color="tab:orange", linewidth=1.2,
                              label=f"I({LEG})")
        twin.set_ylabel(f"I({LEG}) (µA)", color="tab:orange")
        twin.set_ylim(bottom=min(0.0, min(current)))

        ax.set_title(f"{title}, tt at 27 °C", fontsize=10)
        ax.legend(handles=[supply_line, leg_line], loc="lower right", fontsize=9)
    axes[-1].set_xlabel("Time (µs)")
    return figure


PLOTS = {
    "leg_vs_temperature.png": leg_temperature_figure,
    "mismatch_histogram.png": mismatch_figure,
    "startup.png":            startup_figure,
}


def write_plot(name: str, run_dir, out_dir, source: str | None = None) -> Path:
    """Draws one plot of PLOTS into out_dir.

    An old file of the same name is removed first, so that a failed plot leaves
    no plot of an earlier run behind.
    """
    path = Path(out_dir) / name
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
        figure = PLOTS[name](run_dir, source)
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
    except OSError as error:
        raise PlotError(f"{path}: cannot be written ({error.strerror})") from None
    return path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python -m jolt_bias.plots",
                                  description="Draw the datasheet plots of a sign-off run.")
    top.add_argument("run_dir", metavar="RUN_DIR", help="run folder, e.g. build/signoff/dvbe_bias")
    top.add_argument("--out", required=True, metavar="OUT_DIR", help="folder for the PNG files")
    top.add_argument("--source", help="run named in the footer (default: RUN_DIR)")
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    out_dir = Path(arguments.out)
    try:
        footer_text(arguments.run_dir, arguments.source)
        out_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        print(f"jolt-bias: {out_dir}: cannot be made ({error.strerror})", file=sys.stderr)
        return 1
    except JoltError as error:
        print(f"jolt-bias: {error}", file=sys.stderr)
        return 1

    # every plot is tried, so that one failed bench does not hide the others
    status = 0
    for name in PLOTS:
        try:
            write_plot(name, arguments.run_dir, out_dir, arguments.source)
        except JoltError as error:
            print(f"jolt-bias: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
