# ==============================================================================
# bench.py    Bench cases, fixtures and figures shared by decks and testbenches
# ==============================================================================

import re
from pathlib import Path

from jolt_bias import JoltError, measure, spec

ROOT = Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Each bench's cases, each the stem of its signoff deck and of its control
# script in benches/ (STEM.sp and STEM.ctl)
BENCHES = {
    "dc":         {"dc": "dc"},
    "startup":    {"ramp_1u":   "startup_ramp_1u",
                   "ramp_5u":   "startup_ramp_5u",
                   "ramp_10u":  "startup_ramp_10u",
                   "ramp_100u": "startup_ramp_100u",
                   "zero":      "startup_zero",
                   "zero_dlow": "startup_zero_dlow",
                   "brown_2v0": "startup_brown_2v0",
                   "brown_0v3": "startup_brown_0v3"},
    "line":       {"line": "line"},
    "loop":       {"ctat": "loop_ctat", "ptat": "loop_ptat"},
    "temp":       {"temp": "temp"},
    "compliance": {"compliance": "compliance"},
    "mismatch":   {"mismatch": "mismatch"},
    "tac_step":   {"tac_step": "tac_step"},
    "supply_step": {"code0": "supply_step_code0", "code3": "supply_step_code3"},
}

# benches whose decks drive the TAC code inputs themselves, and those that need
# the inputs, which supply_step_code0.ctl sets by altering their sources' gains
DRIVES_CODES = ("tac_step",)
NEEDS_CODES  = ("tac_step", "supply_step")

# raw files that dc.ctl writes after its first one, by TAC code
CODE_RAWS = {0: "dc_code0.raw", 1: "dc_code1.raw", 2: "dc_code2.raw"}

# code steps of tac_step.ctl, each as (start of the edge, end of its window)
TAC_STEPS = {"up": (2e-6, 10e-6), "down": (10e-6, 18e-6)}

# supply edges of supply_step_code*.ctl, each as (start of the edge, end of its
# window): the step away from the corner's supply and the step back
SUPPLY_STEPS = {"step": (2e-6, 7e-6), "back": (7e-6, 12.2e-6)}

# loops broken for the loop bench, as (gate net, drain net) of the device whose
# gate is moved to the injection port
LOOPS = {"ctat": ("R2T", "O1M"), "ptat": ("X1", "Y2")}

# time at which the supply of each start case is valid, for a brown-out case
# once the supply is back from its dip
VALID = {"ramp_1u":   1e-6,
         "ramp_5u":   5e-6,
         "ramp_10u":  10e-6,
         "ramp_100u": 100e-6,
         "zero":      0.0,
         "zero_dlow": 0.0,
         "brown_2v0": 8e-6,
         "brown_0v3": 8e-6}

# start cases released from the zero state, and those of them that also hold
# the detector node at VSS
ZERO_CASES     = ("zero", "zero_dlow")
DETECTOR_LOW   = ("zero_dlow",)

# Solver settings tried in this order when a run does not converge, each an
# options line, a largest time step and whether the HBT nets get a .nodeset.
# Gear is used throughout, because trapezoidal ringing after the released .ic
# shows as false leg-current steps of 10 uA and more. KLU and a lower gmin
# converge operating points at corners where gmin stepping stops, and the
# npn13G2 thermal node stops some transient runs at the default step. An npn13G2
# at exactly zero dissipation gives the model NaN, which stops the zero-state
# operating point at some corners: a .nodeset of 0.3 V on the HBT nets starts
# Newton away from that point without changing the solution. The settings from
# the ninth shunt every node with 1e14 ohm (33 fA at 3.3 V) and then 1e12 ohm
# (3.3 pA), which the zero state of the extracted block needs at fast_highres
# and 27 C. The last two take gmin down to 1e-14, with and without the shunt,
# which the zero state needs at 85 C.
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
    (".options method=gear reltol=1e-4 klu gmin=1e-14 rshunt=1e14", None, False),
    (".options method=gear reltol=1e-4 klu gmin=1e-14", None, False),
)
# The zero-state cases try first the settings that held the operating point of
# the extracted block at every corner and temperature between them, then the
# rest in their own order. The held operating point fails in gmin and source
# stepping at some points under each setting alone (an npn13G2 at zero
# dissipation), and ngspice's own transient operating point then starts the run
# with the block on, which the bench refuses. Each failed setting costs 3 s to
# 10 s.
ZERO_FIRST    = (14, 13, 15)
ZERO_SETTINGS = (tuple(SETTINGS[index] for index in ZERO_FIRST)
                 + tuple(setting for index, setting in enumerate(SETTINGS)
                         if index not in ZERO_FIRST))
# Every other case takes KLU first. In the start cases it gives the same
# waveforms as the default solver (legs equal to 1e-9 relative in a brown-out at
# tt and -40 C) and runs a brown-out in 5 s instead of 38 s. In the clean-clone CI
# run of b000c95, two of the 700 mismatch samples (fast_hot, sample 39 at -40 C
# and sample 20 at 27 C) stopped in source stepping under the default solver
# after 15.5 and 4.7 minutes before KLU converged each in seconds, and the
# tac_step point at tt and -40 C took 211 s of its 600 s time-out; on the
# netlist of that point KLU gave the same figures to six digits in 19 s against
# 223 s. On a mismatch sample that both converge (slow_cold, 85 C, sample 5) the
# currents of the two agree within 5e-10 relative.
KLU_FIRST_SETTINGS = (SETTINGS[1],) + SETTINGS[:1] + SETTINGS[2:]
NODESET_V = 0.3


_TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)(\s+uic)?\s*$", re.MULTILINE)

_FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|iteration limit"
                      r"|no such vector|unknown subckt|unknown model|could not find|can't open",
                      re.IGNORECASE)
_CONVERGENCE = re.compile(r"timestep too small|gmin stepping failed|source stepping failed"
                          r"|iteration limit", re.IGNORECASE)


class ConvergenceError(JoltError):
    """A run that stopped on convergence, for which the next solver setting is tried."""


def run_problem(output: str, status: int) -> JoltError | None:
    """Why an ngspice run failed, from its output and exit status, or None.

    A run that stops on convergence also ends with a non-zero status, so its
    messages are read first: they give a ConvergenceError, after which the next
    solver setting is tried, and any other failure a JoltError.
    """
    for line in output.splitlines():
        if _FAILURE.search(line):
            kind = ConvergenceError if _CONVERGENCE.search(output) else JoltError
            return kind(line.strip())
    if status != 0:
        return JoltError(f"ngspice ended with status {status}")
    return None


def with_step(texts: dict, step: str, name: str) -> dict:
    """Texts by file name with the largest step of their one tran line set to step."""
    count, changed = 0, {}
    for key, text in texts.items():
        changed[key], found = _TRAN.subn(lambda m: f"tran {m.group(1)} {m.group(2)} 0 {step}"
                                         + (m.group(3) or ""), text)
        count += found
    if count != 1:
        raise JoltError(f"{name}: expected one tran line, found {count}")
    return changed


def settings(case: str) -> tuple:
    """The solver settings of one case, in the order they are tried."""
    return ZERO_SETTINGS if case in ZERO_CASES else KLU_FIRST_SETTINGS


def check_case(block: dict, case: str) -> None:
    """Fails where the block cannot run a case."""
    if case in DETECTOR_LOW and not measure.has_net(block, measure.DETECTOR_NET):
        raise JoltError(f"case {case} holds the detector node {measure.DETECTOR_NET} at VSS, "
                        f"and the block has no net {measure.DETECTOR_NET}")


def start_problem(case: str, data: dict, block: dict) -> str | None:
    """Why the run of a zero-state case did not start from its zero state, or None."""
    if case not in ZERO_CASES:
        return None
    return measure.zero_start_problem(data, block, detector_low=case in DETECTOR_LOW)


def nominal_leg_ua(cell: str, root: Path = ROOT) -> float:
    """The design's leg current, from designs/CELL/spec.toml."""
    return spec.load(Path(root) / "designs" / cell / "spec.toml").legs.current_ua


def nominal_tac_ua(cell: str, root: Path = ROOT) -> float | None:
    """The design's TAC_OUT current at code 3, every TAC unit on, from
    designs/CELL/spec.toml, or None where the design has no TAC unit.

    A TAC unit is one unit of a leg and carries the leg current over the leg's
    unit count.
    """
    legs = spec.load(Path(root) / "designs" / cell / "spec.toml").legs
    if not legs.tac_units:
        return None
    return legs.current_ua / legs.units * legs.tac_units


def bench_of(case: str) -> str:
    for bench, cases in BENCHES.items():
        if case in cases:
            return bench
    raise JoltError(f"no bench has a case {case}")


# ------------------------------------------------------------------------------
# Block instance and probes
# ------------------------------------------------------------------------------

def port_nodes(block: dict) -> dict:
    """Bench node of each port: supplies, output ammeter nodes and code inputs."""
    nodes = {"VDD": "vdd", "VSS": "0"}
    outputs = measure.output_ports(block)
    codes = code_ports(block)
    missing = [port for port in block["ports"] if port not in nodes and port not in outputs + codes]
    if missing:
        raise JoltError(f"bench cannot drive ports {', '.join(missing)}")
    return {port: nodes.get(port, port.lower()) for port in block["ports"]}


def code_ports(block: dict) -> list[str]:
    return [port for port in measure.tac_ports(block) if port in measure.TAC_CODE_PORTS]


def probe_lines(block: dict, bench: str, hierarchical: bool = False) -> list[str]:
    """Lines that a bench adds beside the drawn circuit: the TAC flag, the
    injector replicas of the dc and startup benches and the saved vectors, last.

    hierarchical names inner nets through their parts, for a bench that holds
    the hierarchical netlist that the block was read from.
    """
    ports = block["ports"]
    paths = block.get("paths") if hierarchical else None

    def node(net: str) -> str:
        return measure.probe(net, ports, paths=paths)

    def voltage(net: str) -> str:
        return measure.voltage(net, ports, paths)

    lines = []
    saves = ["i(vdd)"] + [f"i(v{port.lower()})" for port in measure.output_ports(block)]
    for collector, emitter in measure.hbt_terminals(block):
        for net in (collector, emitter):
            probe = voltage(net)
            if probe != "0" and probe not in saves:
                saves.append(probe)

    if bench == "startup":
        saves.append("v(vdd)")
        for net in measure.ZERO_HELD_NETS + measure.ZERO_LOW_NETS:
            if measure.has_net(block, net):
                saves.append(voltage(net))

        # replica of the first detector's injector into PGP, its drain held at 1 V
        if measure.has_net(block, measure.DETECTOR_NET):
            saves.append(voltage(measure.DETECTOR_NET))
            device = measure.trip_injector(block)
            tag = device["name"].lower()
            params = " ".join(f"{key}={value}" for key, value in device["params"].items())
            lines += [
                f"XTRIP_{tag} trip_d_{tag} trip_g_{tag} 0 0 {device['model']} {params}",
                f"ETRIPG_{tag} trip_g_{tag} 0 {node(measure.DETECTOR_NET)} 0 1",
                f"VTRIP_{tag} trip_d_{tag} 0 {measure.TRIP_DRAIN_V:g}",
            ]
            saves.append(f"i(vtrip_{tag})")
    if bench == "tac_step":
        saves.append("v(vdd)")
        saves += [voltage(net) for net in measure.steered_nodes(block)]
        if measure.has_net(block, measure.TAC_CASCODE_NET):
            saves.append(voltage(measure.TAC_CASCODE_NET))
    if bench == "supply_step":
        saves.append("v(vdd)")
        saves += [voltage(net) for net in measure.SUPPLY_LINES if measure.has_net(block, net)]
    if bench == "line":
        saves += ["v(vdd)", "v(vnom)"]
    if bench == "compliance":
        saves.append("v(vleg)")

    if bench == "dc":
        lines.append(f".csparam tac_codes={1 if code_ports(block) else 0}")
        for _, net in measure.detectors(block):
            saves.append(voltage(net))
            for device in measure.injectors(block, net):
                tag = device["name"].lower()
                drain = node(device["load"])
                params = " ".join(f"{key}={value}" for key, value in device["params"].items())
                lines += [
                    f"XREP_{tag} rep_d_{tag} rep_g_{tag} 0 0 {device['model']} {params}",
                    f"EREPG_{tag} rep_g_{tag} 0 {node(net)} 0 1",
                    f"VREP_{tag} rep_d_{tag} rep_x_{tag} 0",
                    f"EREPD_{tag} rep_x_{tag} 0 {drain} 0 1",
                ]
                saves.append(f"i(vrep_{tag})")
    lines.append(".save " + " ".join(saves))
    return lines


def dut_lines(block: dict, cell: str, bench: str) -> list[str]:
    """Block instance, output ammeters, code inputs, saved vectors and injector replicas."""
    nodes = port_nodes(block)
    codes = code_ports(block)
    if bench in NEEDS_CODES and not codes:
        raise JoltError(f"the {bench} bench needs a block with {measure.TAC_PORT}")
    lines = ["* written by benches/run.py from the block's netlist",
             f"XDUT {' '.join(nodes[port] for port in block['ports'])} {cell}"]
    for port in measure.output_ports(block):
        lines.append(f"V{port} {port.lower()} vleg 0")

    # Each code input follows the supply at gain 1 (code 3), so a high input
    # tracks the line sweep, the start-up ramps and the supply steps. dc.ctl and
    # supply_step_code0.ctl alter the gains to reach the other codes, and the decks
    # of DRIVES_CODES drive the inputs themselves.
    if bench not in DRIVES_CODES:
        for port in codes:
            lines.append(f"E{port} {port.lower()} 0 vdd 0 1")
    return lines + probe_lines(block, bench)


def hbt_nodeset(block: dict) -> str:
    """A .nodeset line that starts every HBT collector net at NODESET_V."""
    nets = []
    for collector, _ in measure.hbt_terminals(block):
        probe = measure.voltage(collector, block["ports"])
        if probe != "0" and probe not in nets:
            nets.append(probe)
    return ".nodeset " + " ".join(f"{net}={NODESET_V:g}" for net in nets) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_results(bench: str, folder: Path, cases=None) -> dict:
    """The raw results of a bench's cases in a run folder, by case."""
    folder = Path(folder)
    cases = cases or list(BENCHES[bench])
    return {case: measure.read_raw(folder / f"{BENCHES[bench][case]}.raw") for case in cases}


def figures(bench: str, results: dict, block: dict, folder: Path,
            leg_ua: float | None = None, tac_ua: float | None = None) -> dict:
    """Every figure of a bench from its raw results, by case.

    leg_ua, the design's nominal leg current, is needed by the startup bench,
    and so is tac_ua, the nominal TAC_OUT current at code 3, for a block with
    TAC_OUT.
    """
    folder = Path(folder)
    if bench == "dc":
        found = measure.dc_figures(results["dc"], block)
        if measure.tac_ports(block):
            codes = {code: measure.read_raw(folder / name) for code, name in CODE_RAWS.items()}
            found.update(measure.tac_figures({**codes, 3: results["dc"]}))
    elif bench == "compliance":
        found = measure.compliance_figures(results["compliance"], block)
    elif bench == "mismatch":
        found = measure.mismatch_figures(results["mismatch"], block)
    elif bench == "tac_step":
        found = measure.tac_step_figures(results["tac_step"], block, TAC_STEPS)
    elif bench == "supply_step":
        found = measure.supply_step_figures(results, block, SUPPLY_STEPS)
    elif bench == "loop":
        found = {}
        for case, data in results.items():
            found.update(measure.loop_figures(data, case))
    elif bench == "line":
        found = measure.line_figures(results["line"], block)
    elif bench == "temp":
        found = measure.temp_figures(results["temp"], block)
    elif bench == "startup":
        if leg_ua is None:
            raise JoltError("the startup bench needs the nominal leg current")
        cases = {case: measure.startup_case(data, block, VALID[case], leg_ua, tac_ua)
                 for case, data in results.items()}
        found = measure.startup_figures(cases)
        for case, result in cases.items():
            for leg, (at_10, _) in result["legs"].items():
                found[f"{case}_{leg.lower()}_ua"] = at_10
            found[f"{case}_settle_us"] = result["settle_us"]
            if "tac" in result:
                found[f"{case}_{measure.TAC_PORT.lower()}_ua"] = result["tac"][0]
                found[f"{case}_tac_settle_us"] = result["tac_settle_us"]
        for case in results:
            if case in DETECTOR_LOW:
                crossing = measure.detector_crossing(results[case], block, VALID[case]) * 1e6
                found[f"{case}_d_cross_us"] = crossing
                found[f"{case}_after_cross_us"] = cases[case]["settle_us"] - crossing
    else:
        raise JoltError(f"unknown bench {bench}")
    return found
