#!/usr/bin/env python3
# ==============================================================================
# figures.py    Bench figures of one testbench run
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from jolt_bias import JoltError                 # noqa: E402
from jolt_bias import bench, measure            # noqa: E402


def run(bench_name: str, case: str, cell: str, netlist: Path, folder: Path,
        names: list[str]) -> dict:
    """The named figures of one case from the raw files in folder."""
    if bench_name not in bench.BENCHES:
        raise JoltError(f"unknown bench {bench_name}")
    if case not in bench.BENCHES[bench_name]:
        raise JoltError(f"bench {bench_name} has no case {case}")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise JoltError(f"{netlist}: cannot be read ({error.strerror})") from None
    block = measure.read_subckt(measure.flatten(text, cell), cell)
    bench.check_case(block, case)
    results = {name: measure.flat_names(data)
               for name, data in bench.read_results(bench_name, folder, [case]).items()}
    problem = bench.start_problem(case, results[case], block)
    if problem:
        raise JoltError(f"zero-state run refused: {problem}")
    leg_ua = tac_ua = None
    if bench_name == "startup":
        leg_ua = bench.nominal_leg_ua(cell, ROOT)
        tac_ua = bench.nominal_tac_ua(cell, ROOT)
    found = bench.figures(bench_name, results, block, folder, leg_ua, tac_ua)
    missing = [name for name in names if name not in found]
    if missing:
        raise JoltError(f"bench {bench_name} gives no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Figures of one testbench run.")
    parser.add_argument("bench")
    parser.add_argument("--case", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--data", required=True, help="result file, one line of values")
    parser.add_argument("--figures", required=True, nargs="+", help="figure names")
    parser.add_argument("--dir", default=".")
    args = parser.parse_args(argv)

    data = Path(args.data)
    data.unlink(missing_ok=True)
    try:
        names = args.figures
        values = run(args.bench, args.case, args.cell, Path(args.netlist), Path(args.dir), names)
    except (JoltError, OSError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    data.write_text(" ".join(f"{values[name]:.6g}" for name in names) + "\n")
    for name in names:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
