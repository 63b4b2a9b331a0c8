# ==============================================================================
# cli.py    Command line of jolt-bias
# ==============================================================================

import argparse
import importlib
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from jolt_bias import JoltError, kit, spec

PACKAGE_DIR  = Path(__file__).resolve().parent
LAYOUT_MAIN  = PACKAGE_DIR / "layout_main.py"
MAX_WORKERS  = 3


def _module(name: str):
    """Imports a sibling module, reporting an absent one as a JoltError."""
    full_name = f"jolt_bias.{name}"
    try:
        return importlib.import_module(full_name)
    except ModuleNotFoundError as error:
        if error.name != full_name:
            raise
        raise JoltError(f"module {full_name} is not part of this installation") from None


# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------

def run_size(arguments) -> int:
    design = spec.load(arguments.spec)
    process_kit = kit.find(design.block.kit)
    out = Path(arguments.out or design.path.parent / "sized.toml")
    circuit_path = Path(arguments.circuit or Path("build") / design.block.name / "circuit.json")

    result = _module("sizing").run(design, process_kit)

    out.parent.mkdir(parents=True, exist_ok=True)
    circuit_path.parent.mkdir(parents=True, exist_ok=True)
    result.write_toml(out)
    circuit = result.circuit
    circuit.write_json(circuit_path)
    report = Path(arguments.report or out.parent / "sizing_report.md")
    _module("report").write(design, process_kit, result, circuit, report)
    return 0


def run_circuit(arguments) -> int:
    sized = _module("sizing").read_toml(arguments.sized)
    circuit_path = Path(arguments.circuit or Path("build") / sized.name / "circuit.json")
    circuit_path.parent.mkdir(parents=True, exist_ok=True)
    sized.circuit.write_json(circuit_path)
    return 0


def run_views(arguments) -> int:
    circuit_path = Path(arguments.circuit)
    if not circuit_path.is_file():
        raise JoltError(f"{circuit_path}: file not found")
    block = circuit_path.parent.name
    if not (arguments.spice or block):
        raise JoltError(f"{circuit_path}: give --spice, no block name follows from the path")
    spice_path = Path(arguments.spice or Path("netlist") / f"{block}.spice")
    limits = Path(arguments.limits or Path("signoff") / f"{block}.limits.toml")
    # xschem runs in a folder of its own beside the schematics it netlists
    run_dir = (Path(arguments.xschem).resolve().parent / "xschem_run" if arguments.xschem
               else Path("build") / "xschem_run")
    _module("views").write_all(circuit_path, spice_path, arguments.xschem or "xschem",
                               arguments.cace or "cace", limits, run_dir)
    return 0


def run_layout(arguments) -> int:
    circuit_path = Path(arguments.circuit)
    gds_path = Path(arguments.gds)
    if not circuit_path.is_file():
        raise JoltError(f"{circuit_path}: file not found")
    if not LAYOUT_MAIN.is_file():
        raise JoltError(f"{LAYOUT_MAIN} is missing")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise JoltError("klayout is not on PATH")
    process_kit = kit.find(arguments.kit)

    # A stale GDS is removed first, so that a run which writes none cannot pass.
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    if gds_path.exists():
        gds_path.unlink()
    command = [
        klayout, "-zz",
        "-r",  str(LAYOUT_MAIN),
        "-rd", f"circuit={circuit_path.resolve()}",
        "-rd", f"gds={gds_path.resolve()}",
    ]
    # The kit's PCell library writes each preprocessed module to one fixed name in
    # the temporary folder and deletes it after loading, so two KLayout runs that
    # start together take each other's file. Each run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="jolt-bias-klayout-") as private:
        environment = dict(process_kit.klayout_env(), TMPDIR=private)
        status = subprocess.run(command, env=environment).returncode
    if status != 0:
        print(f"jolt-bias: klayout exited with status {status}", file=sys.stderr)
        return status
    if not gds_path.is_file():
        raise JoltError(f"klayout exited normally but wrote no {gds_path}")
    return 0


def run_datasheet(arguments) -> int:
    sheet = Path(arguments.datasheet)
    temperatures = [int(value) for value in arguments.temperature] if arguments.temperature else None
    rows, report = _module("datasheet").run(sheet, arguments.engine, arguments.out, arguments.jobs,
                                            arguments.parameter, arguments.corner, temperatures,
                                            arguments.samples)
    failed = [row for row in rows if row["status"] == "fail"]
    missing = sorted({row["parameter"] for row in rows if row["status"] == "not run"})
    print(f"jolt-bias: {len(rows)} bounds, {len(failed)} failed, report {report}")
    if missing:
        print(f"jolt-bias: no result for {', '.join(missing)}, see the report", file=sys.stderr)
        return 1
    return 0


def run_characterise(arguments) -> int:
    if not 1 <= arguments.workers <= MAX_WORKERS:
        raise JoltError(f"--workers must be between 1 and {MAX_WORKERS} (got {arguments.workers})")
    process_kit = kit.find(arguments.kit)
    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    _module("devices").characterise(process_kit, out_dir, arguments.workers)
    return 0


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="jolt-bias", description="Sizing tool for current references.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    size = commands.add_parser("size", help="size a block from its specification")
    size.add_argument("spec", metavar="SPEC")
    size.add_argument("--out", help="sized result (default: sized.toml beside SPEC)")
    size.add_argument("--circuit", help="circuit file (default: build/BLOCK/circuit.json)")
    size.add_argument("--report", help="sizing report (default: sizing_report.md beside the result)")
    size.set_defaults(handler=run_size)

    circuit = commands.add_parser("circuit", help="write the circuit of a sized result without simulating")
    circuit.add_argument("sized", metavar="SIZED")
    circuit.add_argument("--circuit", help="circuit file (default: build/BLOCK/circuit.json)")
    circuit.set_defaults(handler=run_circuit)

    views = commands.add_parser("views", help="write the schematics, netlist, testbenches and "
                                              "CACE datasheet of a sized circuit")
    views.add_argument("circuit", metavar="CIRCUIT")
    views.add_argument("--spice", help="netlist (default: netlist/BLOCK.spice, BLOCK the folder of CIRCUIT)")
    views.add_argument("--xschem", help="schematics and testbenches (default: xschem/)")
    views.add_argument("--cace", help="CACE datasheet and corner files (default: cace/)")
    views.add_argument("--limits", help="specification (default: signoff/BLOCK.limits.toml)")
    views.set_defaults(handler=run_views)

    layout = commands.add_parser("layout", help="draw the layout of a sized circuit with KLayout")
    layout.add_argument("circuit", metavar="CIRCUIT")
    layout.add_argument("--gds", required=True, metavar="PATH")
    layout.add_argument("--kit", default=kit.DEFAULT_KIT)
    layout.set_defaults(handler=run_layout)

    datasheet = commands.add_parser("datasheet", help="run the CACE datasheet's testbenches")
    datasheet.add_argument("datasheet", nargs="?", default="cace/dvbe_bias.yaml", metavar="DATASHEET")
    datasheet.add_argument("--engine", default="cace", choices=("cace", "ngspice"))
    datasheet.add_argument("--out", default="build/datasheet")
    datasheet.add_argument("--jobs", type=int, default=MAX_WORKERS)
    datasheet.add_argument("--parameter", nargs="+", help="only these parameters")
    datasheet.add_argument("--corner", nargs="+", help="only these corners")
    datasheet.add_argument("--temperature", nargs="+", help="only these temperatures (C)")
    datasheet.add_argument("--samples", type=int, help="at most this many Monte Carlo samples")
    datasheet.set_defaults(handler=run_datasheet)

    characterise = commands.add_parser("characterise", help="build the device tables in ngspice")
    characterise.add_argument("--out", default="tables/")
    characterise.add_argument("--workers", type=int, default=MAX_WORKERS)
    characterise.add_argument("--kit", default=kit.DEFAULT_KIT)
    characterise.set_defaults(handler=run_characterise)

    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except JoltError as error:
        print(f"jolt-bias: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
