#!/usr/bin/env python3
# ==============================================================================
# run.py    Bench runner for signoff's command benches
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from jolt_bias import JoltError                 # noqa: E402
from jolt_bias import measure                   # noqa: E402

BENCHES = {
    "dc":         {"dc": "dc.sp"},
    "startup":    {"ramp_1u":   "startup_ramp_1u.sp",
                   "ramp_5u":   "startup_ramp_5u.sp",
                   "ramp_10u":  "startup_ramp_10u.sp",
                   "ramp_100u": "startup_ramp_100u.sp",
                   "zero":      "startup_zero.sp"},
    "line":       {"line": "line.sp"},
    "loop":       {"ctat": "loop_ctat.sp", "ptat": "loop_ptat.sp"},
    "temp":       {"temp": "temp.sp"},
    "compliance": {"compliance": "compliance.sp"},
    "mismatch":   {"mismatch": "mismatch.sp"},
    "tac_step":   {"tac_step": "tac_step.sp"},
}

# raw files that dc.sp writes after its first one, by TAC code
CODE_RAWS = {0: "dc_code0.raw", 1: "dc_code1.raw", 2: "dc_code2.raw"}

# code steps of tac_step.sp, each as (start of the edge, end of its window)
TAC_STEPS = {"up": (2e-6, 14e-6), "down": (14e-6, 26e-6)}

# loops broken for the loop bench, as (gate net, drain net) of the device whose
# gate is moved to the injection port
LOOPS = {"ctat": ("R2T", "O1"), "ptat": ("X1", "Y2")}

# time at which the supply of each start case is valid
VALID = {"ramp_1u": 1e-6, "ramp_5u": 5e-6, "ramp_10u": 10e-6, "ramp_100u": 100e-6, "zero": 0.0}

# Solver settings tried in this order when a run does not converge, each an
# options line, a largest time step and whether the HBT nets get a .nodeset.
# Gear is used throughout, because trapezoidal ringing after the released .ic
# shows as false leg-current steps of 10 uA and more. KLU and a lower gmin
# converge operating points at corners where gmin stepping stops, and the
# npn13G2 thermal node stops some transient runs at the default step. An npn13G2
# at exactly zero dissipation gives the model NaN, which stops the zero-state
# operating point at some corners: a .nodeset of 0.3 V on the HBT nets starts
# Newton away from that point without changing the solution. The last settings
# shunt every node with 1e14 ohm (33 fA at 3.3 V) and then 1e12 ohm (3.3 pA),
# which the zero state of the extracted block needs at fast_highres and 27 C.
SETTINGS = (
    (".options method=gear reltol=1e-4", None, False),
    (".options method=gear reltol=1e-4 klu", None, False),
    (".options method=gear reltol=1e-4 klu gmin=1e-13", None, False),
    (".options method=gear reltol=1e-4 klu", "1n", False),
    (".options method=gear reltol=1e-4 klu", "0.2n", False),
    (".options method=gear reltol=1e-4", None, True),
    (".options method=gear reltol=1e-4 klu", None, True),
    (".options method=gear reltol=1e-4", "1n", True),
    (".options method=gear reltol=1e-4 rshunt=1e14", None, False),
    (".options method=gear reltol=1e-4 klu rshunt=1e14", None, False),
    (".options method=gear reltol=1e-4 klu rshunt=1e14", "1n", False),
    (".options method=gear reltol=1e-4 rshunt=1e14", None, True),
    (".options method=gear reltol=1e-4 klu rshunt=1e14", None, True),
    (".options method=gear reltol=1e-4 klu rshunt=1e12", None, False),
)
# The zero-state case tries the shunted settings first. Without a shunt the
# held operating point fails at -40 C at every corner, and ngspice's own
# transient operating point then starts the run with the block on, which the
# bench refuses; each refused run costs about a minute.
ZERO_SETTINGS = (tuple(setting for setting in SETTINGS if "rshunt" in setting[0])
                 + tuple(setting for setting in SETTINGS if "rshunt" not in setting[0]))
NODESET_V = 0.3
_TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)(\s+uic)?\s*$", re.MULTILINE)

_FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|iteration limit"
                      r"|no such vector|unknown subckt|unknown model|could not find|can't open",
                      re.IGNORECASE)
_CONVERGENCE = re.compile(r"timestep too small|gmin stepping failed|source stepping failed"
                          r"|iteration limit", re.IGNORECASE)


class ConvergenceError(JoltError):
    pass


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


def dut_lines(block: dict, cell: str, bench: str) -> list[str]:
    """Block instance, output ammeters, code inputs, saved vectors and injector replicas."""
    ports = block["ports"]
    nodes = {"VDD": "vdd", "VSS": "0"}
    outputs = measure.output_ports(block)
    codes = [port for port in measure.tac_ports(block) if port in measure.TAC_CODE_PORTS]
    missing = [port for port in ports if port not in nodes and port not in outputs + codes]
    if missing:
        raise JoltError(f"bench cannot drive ports {', '.join(missing)}")
    if bench == "tac_step" and not codes:
        raise JoltError(f"the tac_step bench needs a block with {measure.TAC_PORT}")
    lines = ["* written by benches/run.py from the block's netlist",
             f"XDUT {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell}"]
    saves = ["i(vdd)"]
    for port in outputs:
        lines.append(f"V{port} {port.lower()} vleg 0")
        saves.append(f"i(v{port.lower()})")

    # Each code input follows the supply at gain 1 (code 3), so a high input
    # tracks the line sweep and the start-up ramps. dc.sp alters the gains to
    # reach the other codes, and tac_step.sp drives the inputs itself.
    if bench != "tac_step":
        for port in codes:
            lines.append(f"E{port} {port.lower()} 0 vdd 0 1")
    for collector, emitter in measure.hbt_terminals(block):
        for net in (collector, emitter):
            probe = measure.voltage(net, ports)
            if probe != "0" and probe not in saves:
                saves.append(probe)

    if bench == "startup":
        saves.append("v(vdd)")
        for net in measure.ZERO_HELD_NETS:
            if measure.has_net(block, net):
                saves.append(measure.voltage(net, ports))
    if bench == "line":
        saves += ["v(vdd)", "v(vnom)"]
    if bench == "compliance":
        saves.append("v(vleg)")

    if bench == "dc":
        lines.append(f".csparam tac_codes={1 if codes else 0}")
        for _, net in measure.detectors(block):
            saves.append(measure.voltage(net, ports))
            for device in measure.injectors(block, net):
                tag = device["name"].lower()
                drain = measure.probe(device["load"], ports)
                params = " ".join(f"{key}={value}" for key, value in device["params"].items())
                lines += [
                    f"XREP_{tag} rep_d_{tag} rep_g_{tag} 0 0 {device['model']} {params}",
                    f"EREPG_{tag} rep_g_{tag} 0 {measure.probe(net, ports)} 0 1",
                    f"VREP_{tag} rep_d_{tag} rep_x_{tag} 0",
                    f"EREPD_{tag} rep_x_{tag} 0 {drain} 0 1",
                ]
                saves.append(f"i(vrep_{tag})")
    lines.append(".save " + " ".join(saves))
    return lines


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


def simulate(folder: Path, deck: Path, environment: dict, step: str | None = None) -> None:
    text = deck.read_text()
    if step is not None:
        text, count = _TRAN.subn(lambda m: f"tran {m.group(1)} {m.group(2)} 0 {step}"
                                 + (m.group(3) or ""), text)
        if count != 1:
            raise JoltError(f"{deck.name}: expected one tran line, found {count}")
    (folder / deck.name).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise JoltError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise JoltError(f"{deck.name}: ngspice ended with status {result.returncode}")
    for line in output.splitlines():
        if _FAILURE.search(line):
            kind = ConvergenceError if _CONVERGENCE.search(output) else JoltError
            raise kind(f"{deck.name}: {line.strip()}")


def simulate_with_fallback(folder: Path, deck: Path, environment: dict,
                           nodeset: str = "", order=SETTINGS, accept=None) -> tuple:
    """Runs a deck under each solver setting of order in turn until one converges.

    accept, where given, reads the finished run and returns why it cannot be
    used, or None; a run it refuses counts as one that did not converge.
    """
    failures, tried = [], set()
    transient = "\ntran " in deck.read_text()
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


def hbt_nodeset(block: dict) -> str:
    """A .nodeset line that starts every HBT collector net at NODESET_V."""
    nets = []
    for collector, _ in measure.hbt_terminals(block):
        probe = measure.voltage(collector, block["ports"])
        if probe != "0" and probe not in nets:
            nets.append(probe)
    return ".nodeset " + " ".join(f"{net}={NODESET_V:g}" for net in nets) + "\n"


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
    args = parser.parse_args(argv)

    try:
        for name in ("dir", "header", "netlist"):
            if not getattr(args, name):
                raise JoltError(f"no --{name} given and no SIGNOFF_{name.upper()} set")
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = Path(args.netlist).read_text()
        block = measure.read_subckt(netlist, args.cell)

        # run folder
        if Path(args.header).resolve() != (folder / "header.spice").resolve():
            shutil.copyfile(args.header, folder / "header.spice")
        if Path(args.netlist).resolve() != (folder / "cells.spice").resolve():
            shutil.copyfile(args.netlist, folder / "cells.spice")
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "dut.inc").write_text("\n".join(dut_lines(block, args.cell, args.bench)) + "\n")
        if args.bench == "loop":
            write_loop_files(folder, netlist, block, args.cell)
        environment = dict(os.environ, PDK="ihp-sg13g2")

        results, settings = {}, {}
        for name in CODE_RAWS.values():
            (folder / name).unlink(missing_ok=True)
        for case, deck in BENCHES[args.bench].items():
            raw = folder / (Path(deck).stem + ".raw")
            raw.unlink(missing_ok=True)
            order, accept = SETTINGS, None
            if case == "zero":
                order = ZERO_SETTINGS
                accept = lambda raw=raw: measure.zero_start_problem(measure.read_raw(raw), block)
            settings[case] = SETTINGS.index(
                simulate_with_fallback(folder, ROOT / "benches" / deck, environment,
                                       hbt_nodeset(block), order, accept))
            results[case] = measure.read_raw(raw)

        if args.bench == "dc":
            figures = measure.dc_figures(results["dc"], block)
            if measure.tac_ports(block):
                codes = {code: measure.read_raw(folder / name)
                         for code, name in CODE_RAWS.items()}
                figures.update(measure.tac_figures({**codes, 3: results["dc"]}))
        elif args.bench == "compliance":
            figures = measure.compliance_figures(results["compliance"], block)
        elif args.bench == "mismatch":
            figures = measure.mismatch_figures(results["mismatch"], block)
        elif args.bench == "tac_step":
            figures = measure.tac_step_figures(results["tac_step"], block, TAC_STEPS)
        elif args.bench == "loop":
            figures = {}
            for case, data in results.items():
                figures.update(measure.loop_figures(data, case))
        elif args.bench == "line":
            figures = measure.line_figures(results["line"], block)
        elif args.bench == "temp":
            figures = measure.temp_figures(results["temp"], block)
        else:
            cases = {case: measure.startup_case(data, block, VALID[case])
                     for case, data in results.items()}
            figures = measure.startup_figures(cases)
            for case, result in cases.items():
                for leg, (at_10, _) in result["legs"].items():
                    figures[f"{case}_{leg.lower()}_ua"] = at_10
                figures[f"{case}_settle_us"] = result["settle_us"]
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
