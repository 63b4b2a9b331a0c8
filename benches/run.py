#!/usr/bin/env python3
# ==============================================================================
# run.py    Bench runner for signoff's command benches
# ==============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from jolt_bias import JoltError                 # noqa: E402
from jolt_bias import bench, measure            # noqa: E402
from jolt_bias.bench import (                   # noqa: E402
    BENCHES, CODE_RAWS, LOOPS, SETTINGS, TAC_STEPS, VALID, ZERO_SETTINGS, ConvergenceError,
    dut_lines, hbt_nodeset, run_problem, with_step)

NODESET_V = bench.NODESET_V

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def spiceinit_text() -> str:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise JoltError("PDK_ROOT is not set")
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = source.read_text()
    except OSError as error:
        raise JoltError(f"{source}: cannot be read ({error.strerror})") from None
    return text.rstrip("\n") + "\n\nset num_threads=1\n"


def write_loop_files(folder: Path, netlist: str, block: dict, cell: str) -> None:
    """A broken copy of the netlist and its instance line for each loop."""
    dut = dut_lines(block, cell, "loop")
    for case, (gate, drain) in LOOPS.items():
        (folder / f"loop_{case}.spice").write_text(
            measure.break_loop(netlist, cell, gate, drain))
        instance = [line if not line.startswith("XDUT ") else
                    line.replace(f" {cell}", f" brk brk_f {cell}") for line in dut]
        (folder / f"dut_{case}.inc").write_text(
            "\n".join(line for line in instance if not line.startswith(".save")) + "\n")


def control_of(deck: Path) -> Path | None:
    """The control script that a deck includes, where it has one beside it."""
    script = deck.with_suffix(".ctl")
    return script if script.is_file() else None


def simulate(folder: Path, deck: Path, environment: dict, step: str | None = None) -> None:
    """Runs a deck and its control script in a run folder, the tran step limited to step."""
    files = [deck] + ([control_of(deck)] if control_of(deck) else [])
    texts = {path.name: path.read_text() for path in files}
    if step is not None:
        texts = with_step(texts, step, deck.name)
    for name, text in texts.items():
        (folder / name).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise JoltError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".out")).write_text(output)

    problem = run_problem(output, result.returncode)
    if problem:
        raise problem.__class__(f"{deck.name}: {problem}")


def simulate_with_fallback(folder: Path, deck: Path, environment: dict,
                           nodeset: str = "", order=SETTINGS, accept=None) -> tuple:
    """Runs a deck under each solver setting of order in turn until one converges.

    accept, where given, reads the finished run and returns why it cannot be
    used, or None; a run it refuses counts as one that did not converge.
    """
    failures, tried = [], set()
    transient = any("\ntran " in path.read_text()
                    for path in (deck, control_of(deck)) if path is not None)
    for setting in order:
        options, step, guided = setting
        step = step if transient else None
        if (options, step, guided) in tried:
            continue
        tried.add((options, step, guided))
        (folder / "options.inc").write_text(options + "\n" + (nodeset if guided else ""))
        try:
            simulate(folder, deck, environment, step)
            problem = accept() if accept else None
            if problem is None:
                return setting
            failures.append(f"[{options}, step {step}, nodeset {guided}] {deck.name}: {problem}")
        except ConvergenceError as error:
            failures.append(f"[{options}, step {step}, nodeset {guided}] {error}")
    raise JoltError("no solver setting converged: " + " | ".join(failures))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Runs one bench for signoff.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--case", action="append",
                        help="run only this case of the bench (may be repeated); "
                             "signoff runs every case")
    args = parser.parse_args(argv)

    try:
        for name in ("dir", "header", "netlist"):
            if not getattr(args, name):
                raise JoltError(f"no --{name} given and no SIGNOFF_{name.upper()} set")
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = measure.flatten(Path(args.netlist).read_text(), args.cell)
        block = measure.read_subckt(netlist, args.cell)

        # run folder
        if Path(args.header).resolve() != (folder / "header.spice").resolve():
            shutil.copyfile(args.header, folder / "header.spice")
        (folder / "cells.spice").write_text(netlist)
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "dut.inc").write_text("\n".join(dut_lines(block, args.cell, args.bench)) + "\n")
        if args.bench == "loop":
            write_loop_files(folder, netlist, block, args.cell)
        environment = dict(os.environ, PDK="ihp-sg13g2")

        cases = dict(BENCHES[args.bench])
        if args.case:
            unknown = [case for case in args.case if case not in cases]
            if unknown:
                raise JoltError(f"the {args.bench} bench has no case {', '.join(unknown)} "
                                f"(it has {', '.join(cases)})")
            cases = {case: stem for case, stem in cases.items() if case in args.case}
        for case in cases:
            bench.check_case(block, case)
        leg_ua = tac_ua = None
        if args.bench == "startup":
            leg_ua = bench.nominal_leg_ua(args.cell)
            tac_ua = bench.nominal_tac_ua(args.cell)

        results, settings = {}, {}
        for name in CODE_RAWS.values():
            (folder / name).unlink(missing_ok=True)
        for case, stem in cases.items():
            raw = folder / f"{stem}.raw"
            raw.unlink(missing_ok=True)
            order, accept = bench.settings(case), None
            if case in bench.ZERO_CASES:
                accept = (lambda case=case, raw=raw:
                          bench.start_problem(case, measure.read_raw(raw), block))
            settings[case] = SETTINGS.index(
                simulate_with_fallback(folder, ROOT / "benches" / f"{stem}.sp", environment,
                                       hbt_nodeset(block), order, accept))
            results[case] = measure.read_raw(raw)

        figures = bench.figures(args.bench, results, block, folder, leg_ua, tac_ua)
    except (JoltError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    for case, index in settings.items():
        figures[f"{case}_setting"] = index
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
