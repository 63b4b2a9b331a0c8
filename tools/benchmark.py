#!/usr/bin/env python3
# ==============================================================================
# benchmark.py    Wall time and peak memory of jolt-bias
# ==============================================================================

import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
JOLT_BIAS  = ROOT / ".venv" / "bin" / "jolt-bias"
GNU_TIME   = Path("/usr/bin/time")
OUT_DIR    = ROOT / "build" / "bench"
CORES      = "0,1"
PEAK_FIELD = "Maximum resident set size (kbytes)"

DESIGNS = (
    ("dvbe_bias", ROOT / "designs" / "dvbe_bias" / "spec.toml"),
    ("bench48",   ROOT / "designs" / "bench48" / "spec.toml"),
)
STEPS = ("size", "views", "layout")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    design:  str
    legs:    int
    step:    str
    wall_s:  float
    peak_mb: float


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def peak_kbytes(text: str) -> int:
    """Largest resident set from the report of GNU time -v."""
    for line in text.splitlines():
        name, colon, value = line.strip().rpartition(":")
        if name != PEAK_FIELD:
            continue
        value = value.strip()
        if not value.isdigit() or int(value) == 0:
            raise BenchError(f"GNU time gave an unreadable peak memory {value!r}")
        return int(value)
    raise BenchError(f"GNU time report has no line '{PEAK_FIELD}'")


def run_step(command: list[str], folder: Path, name: str) -> tuple[float, float]:
    """Runs one step on two cores and returns its wall time (s) and peak memory (MB)."""
    report = folder / f"{name}.time"
    log = folder / f"{name}.log"
    if report.exists():
        report.unlink()
    wrapped = [str(GNU_TIME), "-v", "-o", str(report), "taskset", "-c", CORES, *command]

    start = time.perf_counter()
    with log.open("w") as stream:
        status = subprocess.run(wrapped, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    wall = time.perf_counter() - start

    if status != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"step {name} exited with status {status}, last lines of {log}:\n{tail}")
    if not report.is_file():
        raise BenchError(f"step {name} finished but GNU time wrote no {report}")
    return wall, peak_kbytes(report.read_text()) / 1024


def leg_count(spec_path: Path) -> int:
    try:
        count = tomllib.loads(spec_path.read_text())["legs"]["count"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{spec_path}: no legs.count ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int):
        raise BenchError(f"{spec_path}: legs.count is not an integer")
    return count


def run_design(name: str, spec_path: Path) -> list[Result]:
    legs = leg_count(spec_path)

    # Each design runs inside its own folder, because the sizing writes its ngspice
    # runs under build/sizing of the working folder and would share them with a rebuild.
    folder = OUT_DIR / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    circuit = folder / "circuit.json"
    outputs = {
        "size":   [folder / "sized.toml", circuit, folder / "report.md"],
        "views":  [folder / f"{name}.spice"],
        "layout": [folder / f"{name}.gds"],
    }
    commands = {
        "size":   [str(JOLT_BIAS), "size", str(spec_path), "--out", str(outputs["size"][0]),
                   "--circuit", str(circuit), "--report", str(outputs["size"][2])],
        "views":  [str(JOLT_BIAS), "views", str(circuit), "--spice", str(outputs["views"][0])],
        "layout": [str(JOLT_BIAS), "layout", str(circuit), "--gds", str(outputs["layout"][0])],
    }

    results = []
    for step in STEPS:
        wall, peak = run_step(commands[step], folder, step)
        missing = [path for path in outputs[step] if not path.is_file()]
        if missing:
            raise BenchError(f"step {step} of {name} exited normally but wrote no {missing[0]}")
        results.append(Result(name, legs, step, wall, peak))
        print(f"  {name:<10} {step:<7} {wall:8.1f} s  {peak:8.1f} MB", flush=True)
    return results


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def with_totals(results: list[Result]) -> list[Result]:
    rows = []
    for design in dict.fromkeys(result.design for result in results):
        own = [result for result in results if result.design == design]
        rows += own
        rows.append(Result(design, own[0].legs, "total", sum(result.wall_s for result in own),
                           max(result.peak_mb for result in own)))
    return rows


def table(rows: list[Result]) -> str:
    lines = [f"{'design':<10} {'legs':>5}  {'step':<7} {'wall s':>8} {'peak MB':>9}"]
    for row in rows:
        lines.append(f"{row.design:<10} {row.legs:>5}  {row.step:<7} {row.wall_s:8.2f} "
                     f"{row.peak_mb:9.1f}")
    return "\n".join(lines)


def time_ratios(rows: list[Result]) -> tuple[str, str, float, dict[str, float]]:
    """Wall time of the design with most legs over the one with fewest, per step."""
    legs = {row.design: row.legs for row in rows}
    small = min(legs, key=legs.get)
    large = max(legs, key=legs.get)
    if legs[small] == legs[large]:
        raise BenchError("the time ratio needs two designs of unequal leg counts")
    wall = {(row.design, row.step): row.wall_s for row in rows}
    ratios = {}
    for design, step in wall:
        if design != large:
            continue
        if (small, step) not in wall:
            raise BenchError(f"step {step} has no time for {small}")
        if wall[(small, step)] <= 0:
            raise BenchError(f"step {step} of {small} has no measurable wall time")
        ratios[step] = wall[(large, step)] / wall[(small, step)]
    return small, large, legs[large] / legs[small], ratios


def ratio_table(rows: list[Result]) -> str:
    small, large, leg_ratio, ratios = time_ratios(rows)
    lines = [f"Time ratio {large} / {small} against the leg ratio {leg_ratio:g}.",
             f"{'step':<7} {'ratio':>7}  growth"]
    for step, ratio in ratios.items():
        growth = "at most the leg ratio" if ratio <= leg_ratio else "above the leg ratio"
        lines.append(f"{step:<7} {ratio:7.2f}  {growth}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> int:
    try:
        if not JOLT_BIAS.is_file():
            raise BenchError(f"{JOLT_BIAS} is missing (run make install)")
        if not GNU_TIME.is_file():
            raise BenchError(f"{GNU_TIME} is missing, so peak memory cannot be measured")
        if shutil.which("taskset") is None:
            raise BenchError("taskset is not on PATH")

        print(f"jolt-bias benchmark, every step a child process on cores {CORES}")
        results = []
        for name, spec_path in DESIGNS:
            results += run_design(name, spec_path)

        rows = with_totals(results)
        print()
        print("Peak MB is the largest resident set of one process of the step (GNU time -v),")
        print("in units of 1024 kB. Wall s is the time of the whole child tree.")
        print()
        print(table(rows))
        print()
        print(ratio_table(rows))
    except BenchError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
