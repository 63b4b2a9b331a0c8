# ==============================================================================
# report.py    Sizing report: accuracy, line, supply and random budgets
# ==============================================================================

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jolt_bias import JoltError
from jolt_bias import bench, devices, measure, sizing, views


class ReportError(JoltError):
    pass


# Pelgrom coefficients of the kit's mismatch library, V um and fraction um
AVT = {"sg13_hv_nmos": 7e-3, "sg13_hv_pmos": 4.5e-3}
ABETA = {"sg13_hv_nmos": 5e-3, "sg13_hv_pmos": 4e-3}

# Devices whose drain moves by less than this share of the supply step, or that
# carry less than this current, are left out of the line budget
LINE_SHARE    = 0.05
LINE_CURRENT  = 100e-9
REPORT_RELTOL = 1e-6

# The second detector's sink is left out too, because its current reaches no leg
LINE_SKIPPED = ("nsense",)

# Boltzmann constant over the electron charge, V/K
K_OVER_Q = 8.617333262e-5

# Points of the release with D at VSS, as (corner of the limits, temperature):
# the typical one, and slow_cold at both ends of the range, which carries the
# lowest I_P (at -40 C) and the lowest weak current (at 85 C)
START_POINTS = (("tt", 27.0), ("slow_cold", -40.0), ("slow_cold", 85.0))
START_CASE = "zero_dlow"
# the largest settling time of the startup_time row of the sign-off
# configuration, which the slowest release is set against
START_LIMIT_US = 10.0
START_FIGURES = ("d_cross_us", "after_cross_us", "settle_us")
_FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Points of the supply steps, as (corner of the limits, temperature): the typical
# one, slow_cold at -40 C, where TAC_OUT at code 0 carries least, and fast_hot
# at 85 C, where the leg cascodes have least headroom
STEP_POINTS = (("tt", 27.0), ("slow_cold", -40.0), ("fast_hot", 85.0))
# edge time, step and averaging window of the supply_step bench (s, V, s)
STEP_EDGE_S = 100e-9
STEP_V      = 0.1
# the limit of the supply_step_disturbance row of the specification (%), against
# which each output's charge is budgeted
STEP_LIMIT_PCT = 1.0
# the supply_step bench's cases, by TAC code
STEP_CASES = {"code0": 0, "code3": 3}
# diode-driven gate lines whose lag in a supply edge the report estimates by hand
STEP_LINES = ("PG", "PGP")


# ------------------------------------------------------------------------------
# Device operating points
# ------------------------------------------------------------------------------

# operating-point figures of each MOS: current, transconductance, output
# conductance, drain-source voltage, total gate capacitance, drain junction
# capacitance and gate-drain overlap capacitance
POINT_KINDS = ("ids", "gm", "gds", "vds", "cgg", "cjd", "cgdol")


def _voltage(net: str, ports) -> str:
    if net == "VSS":
        return "0"
    return f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"


def device_points(kit, circuit, corner: dict, temperature: float, folder, tag: str) -> dict:
    """Leg and supply current, and ids, gm, gds and vds of every MOS, at one point."""
    folder = Path(folder)
    netlist, data, dut = sizing.write_block(circuit, folder, tag, "jolt_bias.report")

    mos = [item for item in data["instances"] if item["device"].startswith("sg13_hv_")]
    prints = ["let v3_v = v(xdut.v3)", "print v3_v"]
    fields = ["t_c", "leg_a", "idd_a", "v3_v"]
    for item in mos:
        tag_name = item["name"].lower()
        probe = f"@n.xdut.{tag_name}.n{item['device']}"
        pins = item["pins"]
        prints += [
            f"let ids_{tag_name} = abs({probe}[ids])",
            f"let gm_{tag_name} = abs({probe}[gm])",
            f"let gds_{tag_name} = abs({probe}[gds])",
            f"let cgg_{tag_name} = abs({probe}[cgg])",
            f"let cjd_{tag_name} = abs({probe}[cjd])",
            f"let cgdol_{tag_name} = abs({probe}[cgdol])",
            f"let vds_{tag_name} = {_voltage(pins['d'], data['ports'])}"
            f" - {_voltage(pins['s'], data['ports'])}",
            f"print ids_{tag_name} gm_{tag_name} gds_{tag_name} vds_{tag_name}",
            f"print cgg_{tag_name} cjd_{tag_name} cgdol_{tag_name}",
        ]
        fields += [f"{kind}_{tag_name}" for kind in POINT_KINDS]

    # The leg moves by about 1e-4 of itself over the supply range, below ngspice's
    # default reltol of 1e-3, so these runs solve to REPORT_RELTOL.
    failures = []
    for options in sizing.OP_SETTINGS:
        run = devices.Run(
            f"{tag}", "block_devices.sp",
            {"libraries": sizing.corner_libraries(kit, corner), "netlist": str(netlist),
             "vdd": f"{corner['vdd']:g}", "dut": dut,
             "options": f"{options} reltol={REPORT_RELTOL:g}",
             "temperature": f"{temperature:g}", "prints": "\n".join(prints)},
            tuple(fields))
        try:
            rows, _ = devices._run_all(kit, [run], folder, 1)[0]
            break
        except devices.DeviceError as error:
            # a point that ngspice leaves unsolved prints nan, which is read as one that
            # did not converge, so the next setting is tried
            if not (sizing._CONVERGENCE.search(str(error))
                    or "is not a finite number" in str(error)):
                raise
            failures.append(f"[{options}] {error}")
    else:
        raise ReportError(f"operating point at {corner['name']} did not converge: "
                          + " | ".join(failures))

    row = rows[0]
    points = {}
    for item in mos:
        name = item["name"].lower()
        points[item["name"]] = {kind: row[f"{kind}_{name}"] for kind in POINT_KINDS}
        points[item["name"]]["item"] = item
    return {"leg": row["leg_a"], "idd": row["idd_a"], "v3": row["v3_v"], "mos": points}


# ------------------------------------------------------------------------------
# Release with D at VSS
# ------------------------------------------------------------------------------

def wired_netlist(data: dict, source: str) -> str:
    """The block's netlist with D's and NC's wiring of the extracted block as
    capacitors to VSS, which only the sizing runs carry."""
    text = views.spice_text(data, source)
    wiring = [f"CWIRE_D {measure.DETECTOR_NET} VSS {sizing.D_WIRE_F:g}",
              f"CWIRE_NC NC VSS {sizing.NC_WIRE_F:g}"]
    head, tail = text.rsplit(".ends", 1)
    return head + "\n".join(wiring) + "\n.ends" + tail


def start_figures(output: str) -> dict:
    """The D-low case's figures from the startup bench runner's output."""
    printed = {name: value for name, value in _FIGURE_LINE.findall(output)}
    found = {}
    for figure in START_FIGURES:
        name = f"{START_CASE}_{figure}"
        if name not in printed:
            raise ReportError(f"the startup bench printed no {name}")
        try:
            found[figure] = float(printed[name])
        except ValueError:
            raise ReportError(f"the startup bench printed {name} = {printed[name]}, "
                              "not a number") from None
        if not math.isfinite(found[figure]) or found[figure] < 0:
            raise ReportError(f"the startup bench printed {name} = {printed[name]}")
    return found


def start_point(kit, circuit, corner: dict, temperature: float, folder) -> dict:
    """D crossing, the time from there to the 1 % settling and the whole settling
    of the release with D at VSS, from the startup bench's runner on the sized
    block with D's and NC's wiring, at one corner and temperature."""
    folder = Path(folder) / f"start_{corner['name']}_{temperature:g}"
    folder.mkdir(parents=True, exist_ok=True)
    data = circuit.as_dict()
    netlist = folder / f"{data['name']}.spice"
    netlist.write_text(wired_netlist(data, "jolt_bias.report"))
    where = f"{corner['name']}, {temperature:g} C"
    output = run_bench(kit, "startup", data["name"], folder,
                       point_header(kit, corner, temperature, folder), netlist,
                       f"release with D at VSS at {where}", case=START_CASE)
    try:
        return start_figures(output)
    except ReportError as error:
        raise ReportError(f"release with D at VSS at {where}: {error}") from None


def point_header(kit, corner: dict, temperature: float, folder: Path) -> Path:
    """The models, temperature and supply of one corner, as the runner's header."""
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner['name']} temp={temperature:g}",
                                  sizing.corner_libraries(kit, corner),
                                  f".temp {temperature:g}",
                                  f".param vdd={corner['vdd']:g}", ""]))
    return header


def run_bench(kit, name: str, cell: str, folder: Path, header: Path, netlist: Path,
              what: str, case: str | None = None) -> str:
    """What a bench's runner prints for the block of netlist in folder; what names
    the run in a failure."""
    command = [sys.executable, str(bench.ROOT / "benches" / "run.py"), name,
               "--cell", cell, *(["--case", case] if case else []), "--dir", str(folder),
               "--header", str(header), "--netlist", str(netlist)]
    try:
        result = subprocess.run(command, env=kit.ngspice_env(), capture_output=True, text=True)
    except OSError as error:
        raise ReportError(f"the {name} bench runner did not start ({error})") from None
    if result.returncode != 0:
        raise ReportError(f"{what}: "
                          + (result.stderr.strip() or f"exit status {result.returncode}"))
    return result.stdout


# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def step_point(kit, circuit, corner: dict, temperature: float, folder) -> dict:
    """The supply_step bench's figures on the sized block at one corner and
    temperature, and each output's charge over the step as a capacitance.

    Each output's capacitance is the largest change of its 100 ns average over
    the step, times 100 ns, over the step of the supply: the charge that a
    capacitor of that size to VDD would put on the output. Its budget is the same
    charge at the limit of the row, 1 % of the output's current for 100 ns.
    """
    folder = Path(folder) / f"step_{corner['name']}_{temperature:g}"
    folder.mkdir(parents=True, exist_ok=True)
    data = circuit.as_dict()
    netlist = folder / f"{data['name']}.spice"
    netlist.write_text(views.spice_text(data, "jolt_bias.report"))
    where = f"{corner['name']}, {temperature:g} C"
    output = run_bench(kit, "supply_step", data["name"], folder,
                       point_header(kit, corner, temperature, folder), netlist,
                       f"supply steps at {where}")
    figures = {}
    for name, value in _FIGURE_LINE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReportError(f"supply steps at {where}: {name} = {value} is not a number") \
                from None
    if "leg_disturb_pct" not in figures:
        raise ReportError(f"supply steps at {where}: the bench printed no leg_disturb_pct")
    block = measure.read_subckt(measure.flatten(netlist.read_text(), data["name"]), data["name"])
    outputs = {}
    for case in STEP_CASES:
        raw = measure.read_raw(folder / f"{bench.BENCHES['supply_step'][case]}.raw")
        outputs[case] = output_charges(raw, block)
    return {"figures": figures, "outputs": outputs, "where": where}


def output_charges(data: dict, block: dict) -> dict:
    """Each output's current before the first step (A), its largest disturbance
    over both steps (%), that disturbance as a capacitance and its budget (F)."""
    times = measure.vector(data, "time")
    found = {}
    for port in measure.output_ports(block):
        current = measure.vector(data, f"i(v{port.lower()})")
        moved = measure.disturbance_pct(times, {port: current}, bench.SUPPLY_STEPS)
        start = min(start for start, _ in bench.SUPPLY_STEPS.values())
        before = abs(measure.value_at(times, current, start))
        pct = max(moved.values())
        found[port] = {"current": before, "pct": pct,
                       "cap": step_capacitance(pct, before),
                       "budget": step_capacitance(STEP_LIMIT_PCT, before)}
    return found


def step_capacitance(pct: float, current: float, step_v: float = STEP_V,
                     window_s: float = measure.DISTURB_WINDOW) -> float:
    """The capacitance to VDD whose charge over a step of step_v moves a current
    by pct of itself as a window_s average (F)."""
    if not (math.isfinite(pct) and math.isfinite(current)) or current <= 0 or step_v <= 0:
        raise ReportError(f"no capacitance for {pct!r} % of {current!r} A")
    return pct / 100 * current * window_s / step_v


def line_budget(point: dict, net: str) -> dict:
    """Capacitance of a PMOS gate line to VDD and to VSS (F) and the conductance of
    its diode (S), by hand from the operating point of every MOS: the gate
    capacitance of each PMOS whose gate is on the line and whose source is on VDD
    follows VDD, the drain junction and the gate overlap of each NMOS with its drain
    on the line sit on the substrate and on a gate referred to VSS, and the diode is
    each PMOS whose gate is on the line and whose drain, or whose cascode's drain,
    is the line. Wiring is not counted."""
    mos = point["mos"]
    c_vdd = c_vss = g = 0.0
    for device in mos.values():
        pins, model = device["item"]["pins"], device["item"]["device"]
        if model == "sg13_hv_pmos" and pins["g"] == net and pins["s"] == "VDD":
            c_vdd += device["cgg"]
            cascoded = any(other["item"]["pins"]["s"] == pins["d"]
                           and other["item"]["pins"]["d"] == net for other in mos.values())
            if pins["d"] == net or cascoded:
                g += device["gm"]
        if model == "sg13_hv_nmos" and pins["d"] == net:
            c_vss += device["cjd"] + device["cgdol"]
    if g <= 0 or c_vdd <= 0:
        raise ReportError(f"{net} has no PMOS diode or no gate capacitance to VDD")
    return {"g": g, "c_vdd": c_vdd, "c_vss": c_vss, "c_total": c_vdd + c_vss}


def line_lag(line: dict, step_v: float = STEP_V, edge_s: float = STEP_EDGE_S) -> float:
    """Largest change of VDD minus a diode-driven gate line during a supply edge of
    step_v in edge_s (V): the line's capacitance to VSS draws C_vss dV/dt from its
    diode of conductance g, and the line answers with its time constant C/g, so
    the error at the end of the edge is C_vss (dV/dt) / g (1 - exp(-T/tau))."""
    g, total, to_vss = line["g"], line["c_total"], line["c_vss"]
    if not all(math.isfinite(value) for value in (g, total, to_vss)) or g <= 0 or total <= 0:
        raise ReportError(f"line admittance {line!r} is not usable")
    tau = total / g
    return abs(to_vss) * step_v / edge_s / g * (1 - math.exp(-edge_s / tau))


def step_terms(kit, circuit, corners: list[dict], folder, points=STEP_POINTS) -> list[dict]:
    """step_point at each of points, run side by side."""
    return side_by_side(step_point, kit, circuit, corners, folder, points, "the supply steps")


def side_by_side(function, kit, circuit, corners: list[dict], folder, points,
                 purpose: str) -> list:
    """function at each (corner name, temperature) of points, run side by side, in
    the order of points; purpose names the runs where a corner is missing."""
    by_name = {corner["name"]: corner for corner in corners}
    missing = [name for name, _ in points if name not in by_name]
    if missing:
        raise ReportError(f"the limits have no corner {', '.join(sorted(set(missing)))} "
                          f"for {purpose}")
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        futures = [pool.submit(function, kit, circuit, by_name[name], temperature, folder)
                   for name, temperature in points]
        return [future.result() for future in futures]


def slowest_start(rows: list[dict]) -> dict:
    """The release that settles last."""
    if not rows:
        raise ReportError("no release with D at VSS was run")
    return max(rows, key=lambda row: row["settle_us"])


def start_terms(kit, circuit, corners: list[dict], folder, points=START_POINTS) -> list[dict]:
    """start_point at each of points, run side by side, each with its place."""
    found = side_by_side(start_point, kit, circuit, corners, folder, points,
                         "the release with D at VSS")
    return [dict(figures, where=f"{name}, {temperature:g} C")
            for (name, temperature), figures in zip(points, found)]


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

def line_terms(low: dict, high: dict, supply_step: float) -> list[dict]:
    """gds/ID x dVds/dVDD of every current-setting MOS (source on a supply rail)
    whose drain moves with the supply, in %/V."""
    if supply_step <= 0:
        raise ReportError(f"supply step {supply_step:g} V is not positive")
    terms = []
    for name, point in high["mos"].items():
        if name not in low["mos"]:
            raise ReportError(f"device {name} missing from the low-supply point")
        if point["item"]["pins"]["s"] not in ("VDD", "VSS") or point["item"].get("group") in LINE_SKIPPED:
            continue
        share = (point["vds"] - low["mos"][name]["vds"]) / supply_step
        if abs(share) < LINE_SHARE or point["ids"] < LINE_CURRENT:
            continue
        gds_id = point["gds"] / point["ids"]
        terms.append({"name": name, "share": share, "gds_id": gds_id,
                      "term": abs(gds_id * share) * 100})
    return sorted(terms, key=lambda term: (-term["term"], term["name"]))


def supply_branches(point: dict) -> list[dict]:
    """Current of every MOS with a terminal on VDD other than its gate, largest first."""
    branches = []
    for name, device in point["mos"].items():
        pins = device["item"]["pins"]
        if device["item"]["device"] == "sg13_hv_pmos" and pins["s"] == "VDD" and pins["d"] != "VDD":
            branches.append({"name": name, "current": device["ids"]})
        elif device["item"]["device"] == "sg13_hv_nmos" and pins["d"] == "VDD" and pins["s"] != "VDD":
            branches.append({"name": name, "current": device["ids"]})
    return sorted(branches, key=lambda branch: (-branch["current"], branch["name"]))


def pair_sigma(gm_id: float, device: str, area_a: float, area_b: float) -> float:
    """Relative sigma of the current ratio of two devices at one gate voltage."""
    if area_a <= 0 or area_b <= 0:
        raise ReportError("device area must be positive")
    inverse = 1 / area_a + 1 / area_b
    return math.sqrt((gm_id * AVT[device]) ** 2 * inverse + ABETA[device] ** 2 * inverse)


def _area(item: dict) -> float:
    return item["params"]["w_um"] * item["params"]["l_um"]


def random_terms(sized, point: dict) -> list[dict]:
    """Terms of the random error common to all legs, as fractions of the leg."""
    mos = point["mos"]
    ptat = mos["XMP9"]["ids"]
    ctat = mos["XMPK"]["ids"]
    share_p = ptat / (ptat + ctat)
    share_c = 1 - share_p

    def gm_id(name):
        return mos[name]["gm"] / mos[name]["ids"]

    def item(name):
        return mos[name]["item"]

    vt = K_OVER_Q * 300.15
    vbe3 = sizing_vbe(point)
    pair = item("XMA1")
    terms = [
        ("dVbe of the Q1 and Q2 arrays", sized.dvbe_sigma * share_p),
        ("forcing pair offset", sized.forcing_sigma * share_p),
        ("PTAT copy against the loop mirror",
         pair_sigma(gm_id("XMP9"), "sg13_hv_pmos", _area(item("XMP9")), _area(item("XMP2")))
         * share_p),
        ("CTAT copy against its diode",
         pair_sigma(gm_id("XMPK"), "sg13_hv_pmos", _area(item("XMPK")), _area(item("XMPP")))
         * share_c),
        ("Q3 spread", vt * sizing.HBT_AREA_SPREAD / math.sqrt(sized.q3_units) / vbe3 * share_c),
        ("amplifier input pair offset",
         math.sqrt(2) * AVT["sg13_hv_pmos"] / math.sqrt(_area(pair)) / vbe3 * share_c),
        ("amplifier load offset over the pair's gain",
         math.sqrt(2) * AVT["sg13_hv_nmos"] / math.sqrt(_area(item("XMA3")))
         * gm_id("XMA3") / gm_id("XMA1") / vbe3 * share_c),
        ("summing mirror",
         pair_sigma(gm_id("XMNS"), "sg13_hv_nmos", _area(item("XMNS")), _area(item("XMNM")))),
        ("leg reference against the mean of the legs",
         pair_sigma(gm_id("XMR_1"), "sg13_hv_pmos",
                    sized.leg_units * _area(item("XMR_1")),
                    sized.leg_count * sized.leg_units * _area(item("XMR_1")))),
    ]
    return [{"name": name, "sigma": value} for name, value in terms]


def sizing_vbe(point: dict) -> float:
    return point["v3"]


def root_sum(values) -> float:
    return math.sqrt(sum(value ** 2 for value in values))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _corner(base: dict, **changes) -> dict:
    corner = dict(base)
    corner.update(changes)
    return corner


def accuracy_terms(kit, sized, circuit, typical: dict, supply, centre_ua: float,
                   folder) -> list[dict]:
    """Leg change at 27 C from one corner factor at a time, in percent of tt."""
    low, high = supply
    cases = [
        ("rppd sheet resistance, res bcs and wcs", {"res": "bcs"}, {"res": "wcs"}),
        ("HBT corners, hbt bcs and wcs", {"hbt": "bcs"}, {"hbt": "wcs"}),
        ("MOS corners, ff and ss", {"process": "ff"}, {"process": "ss"}),
        (f"supply, {high:g} V and {low:g} V", {"vdd": high}, {"vdd": low}),
    ]
    corners = [_corner(typical, name="base")]
    for index, (_, first, second) in enumerate(cases):
        corners.append(_corner(typical, name=f"case{index}a", **first))
        corners.append(_corner(typical, name=f"case{index}b", **second))
    rows = sizing.block_currents(kit, circuit, corners, (typical["temp"],), folder, "accuracy")
    temp = float(typical["temp"])
    base = rows[("base", temp)]["leg_a"]
    terms = []
    for index, (name, _, _) in enumerate(cases):
        values = [rows[(f"case{index}{side}", temp)]["leg_a"] / base - 1 for side in "ab"]
        terms.append({"name": name, "high": max(values) * 100, "low": min(values) * 100})
    legs = list(sized.leg_tt_ua.values())
    curvature = (max(legs) - min(legs)) / sized.leg_tt_ua["27"] * 100
    terms.append({"name": "temperature, -40 C to 85 C at tt", "high": 0.0, "low": -curvature})
    centring = (base / (centre_ua * 1e-6) - 1) * 100
    terms.append({"name": f"centring against {centre_ua:g} uA",
                  "high": centring, "low": centring})
    return terms


def write(spec, kit, sized, circuit, path, build_dir="build/sizing/report") -> Path:
    corners = sizing.limits_corners(sizing._limits_path(spec))
    typical = next(corner for corner in corners if corner["name"] == "tt")
    folder = Path(build_dir)
    low, high = spec.supply.vdd_min, spec.supply.vdd_max

    nominal = device_points(kit, circuit, typical, typical["temp"], folder, "nominal")
    at_low = device_points(kit, circuit, _corner(typical, vdd=low), typical["temp"], folder, "low")
    at_high = device_points(kit, circuit, _corner(typical, vdd=high), typical["temp"], folder, "high")
    name, temp = sized.extras["idd_corner_max_at"].split(", ")
    worst_corner = next(corner for corner in corners if corner["name"] == name)
    worst = device_points(kit, circuit, worst_corner, float(temp.split()[0]), folder, "worst")

    accuracy = accuracy_terms(kit, sized, circuit, typical, (low, high), spec.mix.centre_ua,
                              folder)
    bounds = sizing.leg_bounds(sizing._limits_path(spec))
    line = line_terms(at_low, at_high, high - low)
    line_sim = (at_high["leg"] - at_low["leg"]) / nominal["leg"] / (high - low) * 100
    branches = supply_branches(worst)
    random = random_terms(sized, nominal)
    starts = start_terms(kit, circuit, corners, folder)
    slowest = slowest_start(starts)
    steps = step_terms(kit, circuit, corners, folder)
    lines = {net: line_budget(nominal, net) for net in STEP_LINES}

    out = []
    add = out.append
    add(f"<!-- generated by jolt_bias.report (jolt-bias size) from {spec.path.as_posix()}; "
        "do not edit -->")
    add("")
    add(f"# {sized.name} sizing report")
    add("")
    add("Every figure below comes from ngspice runs of the sized schematic made by "
        "`jolt-bias size`, at 27 C on the typical corner unless a row says otherwise.")
    add("")
    add("## 1 Sized values")
    add("")
    add("The main sized values are listed below.")
    add("")
    add("| Value | Figure |")
    add("|---|---|")
    for label, value in (
        ("R1", f"{sized.r1_ohm / 1e3:.1f} kOhm, {sized.r1_strips} strips of {sized.r1_strip_l_um:g} um"),
        ("R2", f"{sized.r2_ohm / 1e3:.1f} kOhm, {sized.r2_strips} strips of {sized.r2_strip_l_um:g} um"),
        ("Q1, Q2, Q3 units", f"{sized.q1_units}, {sized.q2_units}, {sized.q3_units}"),
        ("PTAT copy width", f"{sized.ptat_copy_w_um:g} um against {sized.mirror_w_um:g} um units"),
        ("Mix passes", f"{sized.mix_passes}"),
        ("Leg at tt, -40/27/85 C", ", ".join(f"{value:.4f}" for value in sized.leg_tt_ua.values()) + " uA"),
        ("Leg over corners", f"{sized.leg_corner_min_ua:.4f} to {sized.leg_corner_max_ua:.4f} uA"),
    ):
        add(f"| {label} | {value} |")
    add("")
    add("## 2 Accuracy terms")
    add("")
    add("Each term changes one factor of the typical corner and gives the change of the leg "
        "current at 27 C, except the temperature term, which is the box spread of the leg "
        "at tt from the sizing passes.")
    add("")
    add("| Source | High side (%) | Low side (%) |")
    add("|---|---|---|")
    for term in accuracy:
        add(f"| {term['name']} | {term['high']:+.2f} | {term['low']:+.2f} |")
    high_sum = sum(max(term["high"], 0) for term in accuracy)
    low_sum = sum(min(term["low"], 0) for term in accuracy)
    add(f"| Sum | {high_sum:+.2f} | {low_sum:+.2f} |")
    add(f"| Limit against {spec.mix.centre_ua:g} uA | "
        f"{(bounds[1] / spec.mix.centre_ua - 1) * 100:+.2f} | "
        f"{(bounds[0] / spec.mix.centre_ua - 1) * 100:+.2f} |")
    add("")
    add("## 3 Line budget")
    add("")
    add(f"Each device with its source on a supply rail, at least {LINE_CURRENT * 1e9:.0f} nA "
        f"and a drain that moves by at least {LINE_SHARE:.0%} of a supply step from {low:g} V "
        f"to {high:g} V is listed with its gds/ID, the share of the step across it and the "
        "product, except the second detector's sink, whose current reaches no leg. "
        "The terms take no credit for the loops that hold the CTAT amplifier's output "
        "and the cascode gates, so their sum is an upper bound. The same two runs give the "
        f"leg's line sensitivity as {line_sim:+.4f} %/V.")
    add("")
    add("| Device | dVds/dVDD | gds/ID (1/V) | Term (%/V) |")
    add("|---|---|---|---|")
    for term in line:
        add(f"| {term['name']} | {term['share']:+.3f} | {term['gds_id']:.4f} | {term['term']:.4f} |")
    add(f"| Sum | | | {sum(term['term'] for term in line):.4f} |")
    add("")
    add("## 4 Supply current")
    add("")
    add(f"The branches below carry the supply current at {sized.extras['idd_corner_max_at']}, "
        f"the corner of the highest supply current ({worst['idd'] * 1e6:.3f} uA in all).")
    add("")
    add("| Device | Current (uA) |")
    add("|---|---|")
    for branch in branches:
        add(f"| {branch['name']} | {branch['current'] * 1e6:.3f} |")
    add(f"| Sum | {sum(branch['current'] for branch in branches) * 1e6:.3f} |")
    add("")
    add("## 5 Random error common to the legs")
    add("")
    add("Each term is a Pelgrom estimate from the kit's mismatch coefficients and the simulated "
        "gm/ID, weighted by the PTAT or CTAT share of the leg where it acts on one of them.")
    add("")
    add("| Source | Sigma (% of the leg) |")
    add("|---|---|")
    for term in random:
        add(f"| {term['name']} | {term['sigma'] * 100:.3f} |")
    add(f"| Root sum | {root_sum(term['sigma'] for term in random) * 100:.3f} |")
    add("")
    add("## 6 Start-up")
    add("")
    add(f"The weak current is a stack of {sized.weak_count} sg13_hv_nmos of "
        f"{sized.weak_w_um:g}/{sized.weak_l_um:g} um with their gates at VDD, into a diode of "
        f"{sizing.WEAK_MIRROR_RATIO} PMOS units, so that the stack's channel charge stays off "
        f"the detector node D. {sizing.DETECTOR_UNITS} output units of that mirror charge D, "
        f"and {sizing.DETECTOR_UNITS} units of the detector copy of I_P hold it low, so the "
        "trip ratio is that of one unit. D also carries the injector gates, the clamp of the "
        "CTAT amplifier's output G and a MIM capacitor to VDD that lifts D with a "
        f"supply ramp, and the deck adds {sizing.D_WIRE_F * 1e15:.0f} fF for D's wiring in the "
        "extracted block. Its capacitance is the charge that the mirrored current puts on D "
        "from VSS until the injectors reach their threshold (100 nA per square), over D's "
        "voltage then, from a release of D at VSS with the loop off. NC, the gate of the "
        "forcing and summing cascodes and of the second detector's sink cascode, is charged "
        "from VSS in the same way by its bias copies, with the cascodes' channel ends held "
        f"where they sit in operation and {sizing.NC_WIRE_F * 1e15:.0f} fF for its wiring. Its "
        f"capacitance is the charge up to {sizing.NC_HALF_V:g} V, where its diode does not yet "
        f"conduct, over that voltage. The {sizing.NC_WEAK_UNITS} weak-mirror units that also "
        "charge NC are not in that run, so its rise times are upper bounds. The sink of the second detector draws nothing until NC "
        "is up, so NC's rise sets the earliest release of that detector. The second "
        "detector's trip point is read from the block's operating points at every corner and "
        "temperature, as the sense unit's current over a leg unit's, because the sense unit "
        "carries what the saturated sink takes. The release with D at VSS is run by the "
        "startup bench's runner (its case zero_dlow) on the sized block with D's and NC's "
        "wiring as capacitors to VSS, at tt and at slow_cold at both ends of the temperature "
        "range, where I_P and the weak current are least. Its first term is D's rise to the "
        "injector threshold, its second the generator's own start from there to the 1 % "
        "settling of every leg. The wiring of the other nets is not in these "
        "runs; the same case on the extracted block is judged by the start-up rows.")
    add("")
    add("| Figure | Value |")
    add("|---|---|")
    for label, value in (
        ("Weak current at tt, 27 C, " f"{spec.supply.vdd_nom:g} V", f"{sized.weak_typ_na:.2f} nA"),
        ("Highest weak current", f"{sized.weak_max_na:.2f} nA ({sized.extras['weak_max_at']})"),
        ("Lowest weak current", f"{sized.weak_min_na:.2f} nA ({sized.extras['weak_min_at']})"),
        ("Lowest I_P over its trip ratio", f"{sized.ip_min_ua:.4f} uA, {sized.trip_ratio:.3f} "
         f"against at least {sized.trip_margin:g}"),
        ("Capacitance of D", f"{sized.d_cap_ff:.2f} fF"),
        ("Second detector's trip point, sense unit over a leg unit",
         f"{sized.extras['sense_trip_min']:.3f} ({sized.extras['sense_trip_min_at']}) to "
         f"{sized.extras['sense_trip_max']:.3f} ({sized.extras['sense_trip_max_at']}) against "
         f"{sizing.SENSE_FRACTION:g}"),
        ("Capacitance of NC, with its wiring", f"{sized.extras['nc_cap_ff']:.2f} fF"),
        (f"NC to 90 % of its {sized.extras['nc_v']:.3f} V at tt on its {sizing.NC_BIAS_UNITS} "
         "bias copies", f"{sized.extras['nc_rise_typ_us']:.3f} us"),
        ("NC to 90 % at the lowest I_P",
         f"{sized.extras['nc_rise_max_us']:.3f} us ({sized.extras['nc_rise_max_at']})"),
        ("D to the injector threshold at tt", f"{sized.d_cross_typ_us:.3f} us"),
        ("D to the injector threshold at the lowest weak current",
         f"{sized.d_cross_max_us:.3f} us, "
         + (f"within the budget of {sizing.D_CROSS_BUDGET_US:g} us"
            if sizing.crossing_margin(sized.d_cross_max_us * 1e-6) >= 0 else
            f"over the budget of {sizing.D_CROSS_BUDGET_US:g} us")),
        *((f"Release with D at VSS, {row['where']}: D crossing, then to the 1 % settling",
           f"{row['d_cross_us']:.3f} us + {row['after_cross_us']:.3f} us = "
           f"{row['settle_us']:.3f} us") for row in starts),
        ("Slowest release with D at VSS",
         f"{slowest['settle_us']:.3f} us ({slowest['where']}), "
         + ("within" if slowest["settle_us"] <= START_LIMIT_US else "over")
         + f" the {START_LIMIT_US:g} us of the start-up rows"),
    ):
        add(f"| {label} | {value} |")
    add("")
    if sized.tac_units > 1:
        steered = sized.tac_units - 1
        cap_pf = sizing.mim_capacitance(sized.pct_cap_w_um) * 1e12
        add("## 7 Cascode line of the steered TAC units")
        add("")
        add("The steered units' cascode gates are switched between their own cascode line PCT "
            "and VDD. The charge that one unit moves onto PCT when it is switched on is "
            "simulated on a 10 pF test capacitor at every corner and temperature of the "
            f"limits, with {sizing.STEERED_WIRE_F * 1e15:.0f} fF of wiring on each switched "
            "gate net, and the largest is taken. PCT's MIM capacitor is sized for a lift below "
            f"{sizing.PCT_LIFT_V * 1e3:g} mV when all {steered} steered units switch at once.")
        add("")
        add("| Figure | Value |")
        add("|---|---|")
        add(f"| Charge of one steered unit | {sized.steered_charge_fc:.2f} fC |")
        add(f"| MIM capacitor on PCT | {sized.pct_cap_w_um:g} x {sized.pct_cap_l_um:g} um, "
            f"{cap_pf:.3f} pF |")
        add(f"| Lift of PCT, {steered} units over the MIM capacitor | {sized.pct_lift_mv:.2f} mV |")
        add("")

    add("## 8 Supply steps")
    add("")
    add(f"The supply_step bench's runner steps the supply of the sized block by "
        f"{STEP_V * 1e3:g} mV with {STEP_EDGE_S * 1e9:g} ns edges and back, every output at "
        "2.5 V, at TAC codes 0 and 3, at the points below. A PMOS gate line holds its "
        "devices' currents only while it follows VDD, so each line's response is the largest "
        "move of VDD minus the line over both steps. Each output's charge is the largest "
        "change of its 100 ns average times 100 ns, given as the capacitance to VDD that "
        f"would move that charge in a {STEP_V * 1e3:g} mV step: it holds the output's own "
        "capacitance to VDD-following nodes (cascode drains in the n-well, overlap to the "
        "cascode gates) and the lag of the lines behind it. Its budget is the same charge at "
        f"the row's limit, {STEP_LIMIT_PCT:g} % of the output's current for 100 ns. The "
        "wiring of the extracted block is not in these runs; the sign-off run of the bench "
        "on the extracted block is judged by the row.")
    add("")
    add("| Point | Line | VDD - line moves by (mV) |")
    add("|---|---|---|")
    for step in steps:
        figures = step["figures"]
        for net in measure.SUPPLY_LINES:
            moves = [value for name, value in figures.items()
                     if name.startswith(("code0_", "code3_")) and f"_vsg_{net.lower()}_" in name]
            if moves:
                add(f"| {step['where']} | {net} | {max(moves):.3f} |")
    add("")
    add("| Point | Output | Code | Current (uA) | Largest change (%) | As a capacitance (fF) "
        "| Budget (fF) |")
    add("|---|---|---|---|---|---|---|")
    for step in steps:
        for case, code in STEP_CASES.items():
            charges = step["outputs"][case]
            legs = {port: value for port, value in charges.items() if port != measure.TAC_PORT}
            worst = max(legs, key=lambda port: (legs[port]["pct"], port))
            rows = [(f"{worst} (worst leg)", legs[worst])]
            if measure.TAC_PORT in charges:
                rows.append((measure.TAC_PORT, charges[measure.TAC_PORT]))
            for label, row in rows:
                add(f"| {step['where']} | {label} | {code} | {row['current'] * 1e6:.3f} | "
                    f"{row['pct']:.3f} | {row['cap'] * 1e15:.2f} | {row['budget'] * 1e15:.2f} |")
    worst_step = max(steps, key=lambda step: step["figures"]["leg_disturb_pct"])
    add("")
    add(f"The largest change of any output is {worst_step['figures']['leg_disturb_pct']:.3f} % "
        f"({worst_step['where']}), against the row's {STEP_LIMIT_PCT:g} %.")
    add("")
    add("The leg line PG and the PTAT line PGP are each driven by a PMOS diode. Each "
        "line's capacitance to VDD is the gate capacitance of the PMOS devices on it, its "
        "capacitance to VSS the drain junctions and gate overlaps of the NMOS devices that "
        "pull it, and g the "
        "transconductance of its diode, all from the operating point at "
        f"{typical['name']} and {typical['temp']:g} C with the legs at 1.0 V, without wiring. "
        "The line's capacitance to VSS draws C_vss dV/dt from the diode through an edge, so "
        "the line lags VDD by C_vss (dV/dt) / g (1 - exp(-T/tau)) at its end, with T = "
        f"{STEP_EDGE_S * 1e9:g} ns and tau = C/g. The table sets that estimate beside the "
        "move simulated at tt (code 3, the step up). The estimate leaves out the change of "
        "the current that the line's sink draws while the other lines lag.")
    add("")
    add("| Line | C to VDD (pF) | C to VSS (fF) | g (uS) | tau (ns) | Estimate (mV) "
        "| Simulated (mV) |")
    add("|---|---|---|---|---|---|---|")
    tt_step = next(step for step in steps if step["where"].startswith(f"{typical['name']},"))
    for net, line in lines.items():
        simulated = tt_step["figures"].get(f"code3_vsg_{net.lower()}_step_mv")
        add(f"| {net} | {line['c_vdd'] * 1e12:.3f} | {line['c_vss'] * 1e15:.2f} | "
            f"{line['g'] * 1e6:.2f} | {line['c_total'] / line['g'] * 1e9:.1f} | "
            f"{line_lag(line) * 1e3:.3f} | "
            + (f"{simulated:.3f} |" if simulated is not None else "not printed |"))
    add("")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path
