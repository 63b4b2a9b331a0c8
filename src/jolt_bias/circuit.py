# ==============================================================================
# circuit.py    Sized block as instances and nets
# ==============================================================================

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from jolt_bias import JoltError


class CircuitError(JoltError):
    pass


PINS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13G2":      ("c", "b", "e", "s"),
    "rppd":         ("p1", "p2", "s"),
    "cap_cmim":     ("p", "m"),
}

REGIONS = ("hbt", "core", "leg")

# valid range of the sg13_hv models, in um: L by device, W per finger
MOS_L_RANGE = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
MOS_W_RANGE = (0.3, 10.0)

# parts of the block, each drawn as a schematic of its own
PARTS = {
    "ptat":    "PTAT loop",
    "ctat":    "CTAT generator",
    "sum":     "Summing node",
    "cbias":   "Cascode bias",
    "legs":    "Leg array",
    "tac":     "TAC steering",
    "startup": "Start-up",
}


# ------------------------------------------------------------------------------
# Instances and nets
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name:   str
    device: str
    params: dict
    pins:   dict
    region: str
    group:  str
    extra:  dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        item = {"name": self.name, "device": self.device, "params": self.params,
                "pins": self.pins, "region": self.region, "group": self.group}
        item.update(self.extra)
        return item


@dataclass
class Circuit:
    name:      str
    ports:     list
    instances: list = field(default_factory=list)
    part:      str  = "ptat"

    def add(self, name, device, params, pins, region, group, **extra):
        if device not in PINS:
            raise CircuitError(f"{name}: unknown device {device}")
        if tuple(pins) != PINS[device]:
            raise CircuitError(f"{name}: pins {tuple(pins)} are not {PINS[device]}")
        if region not in REGIONS:
            raise CircuitError(f"{name}: unknown region {region}")
        if any(item.name == name for item in self.instances):
            raise CircuitError(f"{name}: instance name used twice")
        if self.part not in PARTS:
            raise CircuitError(f"{name}: unknown part {self.part}")
        extra = {"part": self.part, **extra}
        self.instances.append(Instance(name, device, params, dict(pins), region, group, extra))

    def nets(self) -> set:
        return {net for item in self.instances for net in item.pins.values()}

    def group(self, name) -> list:
        return [item for item in self.instances if item.group == name]

    def check(self):
        nets = self.nets()
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise CircuitError(f"ports not on any instance: {', '.join(missing)}")
        # instances per net, so a net on two pins of one device still counts once
        counts = {}
        for item in self.instances:
            for net in set(item.pins.values()):
                counts[net] = counts.get(net, 0) + 1
        floating = sorted(net for net, count in counts.items()
                          if count < 2 and net not in self.ports)
        if floating:
            raise CircuitError(f"nets on a single instance: {', '.join(floating)}")
        self.check_ranges()

    def check_ranges(self):
        for item in self.instances:
            if item.device in MOS_L_RANGE:
                out_of_range(item.name, item.device, item.params)

    def as_dict(self) -> dict:
        return {"name": self.name, "ports": list(self.ports),
                "instances": [item.as_dict() for item in self.instances]}

    def write_json(self, path) -> Path:
        self.check()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {"generator": "jolt_bias.circuit (jolt-bias size)"}
        data.update(self.as_dict())
        path.write_text(json.dumps(data, indent=1) + "\n")
        return path


def out_of_range(name: str, device: str, params: dict):
    """Refuses a MOS device whose L or W per finger is outside its model's range."""
    try:
        length, width, fingers = float(params["l_um"]), float(params["w_um"]), params.get("ng", 1)
    except (KeyError, TypeError, ValueError):
        raise CircuitError(f"{name}: no valid w_um and l_um") from None
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CircuitError(f"{name}: ng = {fingers!r} is not a whole number of fingers")
    low, high = MOS_L_RANGE[device]
    if not low <= length <= high:
        raise CircuitError(f"{name}: L = {length:g} um is outside the {device} model's range "
                           f"of {low:g} to {high:g} um")
    low, high = MOS_W_RANGE
    if not low <= width / fingers <= high:
        raise CircuitError(f"{name}: W = {width:g} um in {fingers} finger(s) is outside the "
                           f"{device} model's range of {low:g} to {high:g} um per finger")


def read_json(path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise CircuitError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise CircuitError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    for key in ("name", "ports", "instances"):
        if key not in data:
            raise CircuitError(f"{path}: no field {key}")
    for index, item in enumerate(data["instances"]):
        for key in ("name", "device", "params", "pins"):
            if key not in item:
                raise CircuitError(f"{path}: instance {index} has no field {key}")
        if item["device"] not in PINS:
            raise CircuitError(f"{path}: {item['name']} has unknown device {item['device']}")
        if tuple(item["pins"]) != PINS[item["device"]]:
            raise CircuitError(f"{path}: {item['name']} pins are not {PINS[item['device']]}")
    return data


# ------------------------------------------------------------------------------
# HBT array in common-centroid order
# ------------------------------------------------------------------------------

def hbt_grid(groups: list[tuple[str, int]], ring: int = 1) -> dict:
    """Assigns grid positions to unit HBTs by rotation orbits about the centre.

    groups lists (name, count) from the centre outwards; every count but a
    single centre unit must be a multiple of four. Returns {name: [(row, col)]}
    with 'dummy' for the unused inner positions and the outer dummy rings.
    """
    total = sum(count for _, count in groups)
    side = math.ceil(math.sqrt(total))
    if side % 2 == 0:
        side += 1
    centre = side // 2

    # orbits of the 90 degree rotation, nearest first
    seen, orbits = set(), []
    cells = sorted(((row, col) for row in range(side) for col in range(side)),
                   key=lambda rc: ((rc[0] - centre) ** 2 + (rc[1] - centre) ** 2, rc))
    for row, col in cells:
        if (row, col) in seen:
            continue
        orbit = []
        r, c = row - centre, col - centre
        for _ in range(4):
            position = (r + centre, c + centre)
            if position not in orbit:
                orbit.append(position)
            r, c = c, -r
        seen.update(orbit)
        orbits.append(orbit)

    placed = {}
    queue = list(orbits)
    for name, count in groups:
        taken = []
        while len(taken) < count:
            if not queue:
                raise CircuitError(f"HBT grid {side}x{side} is too small for {name}")
            orbit = queue[0]
            if len(taken) + len(orbit) > count:
                raise CircuitError(f"HBT group {name} of {count} units does not fill whole orbits")
            taken.extend(queue.pop(0))
        placed[name] = taken
    placed["dummy"] = [position for orbit in queue for position in orbit]

    # outer rings of dummies, positions shifted inwards by the ring width
    shifted = {name: [(row + ring, col + ring) for row, col in positions]
               for name, positions in placed.items()}
    full = side + 2 * ring
    for row in range(full):
        for col in range(full):
            if not (ring <= row < full - ring and ring <= col < full - ring):
                shifted["dummy"].append((row, col))
    return shifted


# ------------------------------------------------------------------------------
# dvbe_bias v0
# ------------------------------------------------------------------------------

def _mos(width, length):
    """A MOS size, drawn with as many fingers as its width needs."""
    fingers = max(1, math.ceil(round(width / MOS_W_RANGE[1], 6)))
    return {"w_um": float(width), "l_um": float(length), "ng": fingers}


def _series(add, prefix, device, size, count, top, bottom, gate, bulk, region, group, node=None):
    """A long channel as count in-range devices in series from top (drain) to bottom (source)."""
    node = node or prefix
    nodes = [top] + [f"{node}{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        add(f"X{prefix}{index + 1}", device, size,
            {"d": nodes[index], "g": gate, "s": nodes[index + 1], "b": bulk}, region, group,
            order=index + 1)


def _strips(add, prefix, count, strip, first, last, group):
    nodes = [first] + [f"{prefix}_{index}" for index in range(1, count)] + [last]
    for index in range(count):
        add(f"X{prefix}_{index + 1}", "rppd", strip,
            {"p1": nodes[index], "p2": nodes[index + 1], "s": "VSS"}, "core", group,
            order=index + 1)


def _steering(add, unit, rules):
    """Gate switches of one steered TAC unit: on puts CA at PCT and CB at VDD."""
    switch = _mos(rules.SWITCH_W_UM, rules.SWITCH_L_UM)
    weak = _mos(rules.SWITCH_VDD_W_UM, rules.SWITCH_VDD_L_UM)
    pmos = "sg13_hv_pmos"
    add(f"XSA{unit}P", pmos, switch, {"d": f"CA{unit}", "g": f"ENB{unit}", "s": "PCT", "b": "VDD"},
        "leg", "pswitch")
    add(f"XSA{unit}V", pmos, weak, {"d": f"CA{unit}", "g": f"EN{unit}", "s": "VDD", "b": "VDD"},
        "leg", "pswitchv")
    add(f"XSB{unit}P", pmos, switch, {"d": f"CB{unit}", "g": f"EN{unit}", "s": "PCT", "b": "VDD"},
        "leg", "pswitch")
    add(f"XSB{unit}V", pmos, weak, {"d": f"CB{unit}", "g": f"ENB{unit}", "s": "VDD", "b": "VDD"},
        "leg", "pswitchv")


def _decode(add, rules):
    """Thermometer decode of the code: unit 1 on from code 1, unit 2 from code 2,
    unit 3 at code 3, with inverters on both code inputs."""
    p_size = _mos(rules.LOGIC_PMOS_W_UM, rules.LOGIC_L_UM)
    n_size = _mos(rules.LOGIC_NMOS_W_UM, rules.LOGIC_L_UM)
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"

    def inverter(name, a, y):
        add(f"XI{name}P", pmos, p_size, {"d": y, "g": a, "s": "VDD", "b": "VDD"}, "leg", "plogic")
        add(f"XI{name}N", nmos, n_size, {"d": y, "g": a, "s": "VSS", "b": "VSS"}, "core", "nlogic")

    inverter("C0A", "TAC_CODE0", "C0B")
    inverter("C0B", "C0B", "C0")
    inverter("C1A", "TAC_CODE1", "C1B")
    inverter("C1B", "C1B", "C1")

    # EN1B = NOR(C0, C1)
    add("XG1P1", pmos, p_size, {"d": "G1M", "g": "C0", "s": "VDD", "b": "VDD"}, "leg", "plogic")
    add("XG1P2", pmos, p_size, {"d": "ENB1", "g": "C1", "s": "G1M", "b": "VDD"}, "leg", "plogic")
    add("XG1N1", nmos, n_size, {"d": "ENB1", "g": "C0", "s": "VSS", "b": "VSS"}, "core", "nlogic")
    add("XG1N2", nmos, n_size, {"d": "ENB1", "g": "C1", "s": "VSS", "b": "VSS"}, "core", "nlogic")
    inverter("EN1", "ENB1", "EN1")

    # EN2 follows C1
    inverter("EN2A", "C1", "ENB2")
    inverter("EN2B", "ENB2", "EN2")

    # EN3B = NAND(C0, C1)
    add("XG3P1", pmos, p_size, {"d": "ENB3", "g": "C0", "s": "VDD", "b": "VDD"}, "leg", "plogic")
    add("XG3P2", pmos, p_size, {"d": "ENB3", "g": "C1", "s": "VDD", "b": "VDD"}, "leg", "plogic")
    add("XG3N1", nmos, n_size, {"d": "ENB3", "g": "C0", "s": "G3M", "b": "VSS"}, "core", "nlogic")
    add("XG3N2", nmos, n_size, {"d": "G3M", "g": "C1", "s": "VSS", "b": "VSS"}, "core", "nlogic")
    inverter("EN3", "ENB3", "EN3")


def build(sized) -> Circuit:
    from jolt_bias import sizing as rules

    legs = [f"OUT{index + 1}" for index in range(sized.leg_count)]
    tac_ports = ["TAC_OUT", "TAC_CODE0", "TAC_CODE1"] if sized.tac_units else []
    circuit = Circuit(sized.name, ["VDD", "VSS", *legs, *tac_ports])
    add = circuit.add
    unit = _mos(sized.mirror_w_um, sized.mirror_l_um)
    cascode = _mos(sized.cascode_w_um, sized.cascode_l_um)
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"

    def pmos_pair(name, drain, gate="PGP", size=unit, cascode_size=cascode, group="pmir"):
        add(f"XM{name}", pmos, size, {"d": f"{name}_S", "g": gate, "s": "VDD", "b": "VDD"},
            "leg", group)
        add(f"XM{name}C", pmos, cascode_size,
            {"d": drain, "g": "PC", "s": f"{name}_S", "b": "VDD"}, "leg", "pcas")

    # PTAT loop, PMOS mirror with cascodes
    circuit.part = "ptat"
    pmos_pair("P1", "X1")
    pmos_pair("P2", "PGP")

    # forcing pair, MN2 cascoded
    forcing = _mos(sized.forcing_w_um, sized.forcing_l_um)
    add("XMN1", nmos, forcing, {"d": "X1", "g": "X1", "s": "A", "b": "VSS"}, "core", "nfp")
    add("XMN2", nmos, forcing, {"d": "Y2", "g": "X1", "s": "B", "b": "VSS"}, "core", "nfp")
    add("XMN2C", nmos, _mos(rules.FORCING_CASC_W_UM, rules.FORCING_CASC_L_UM),
        {"d": "PGP", "g": "NC", "s": "Y2", "b": "VSS"}, "core", "ncas")

    # R1 and R2 strips with a dummy strip at each end of the bank
    strip_1 = {"w_um": sized.r1_strip_w_um, "l_um": sized.r1_strip_l_um, "b": 0}
    strip_2 = {"w_um": sized.r1_strip_w_um, "l_um": sized.r2_strip_l_um, "b": 0}
    add("XRD1", "rppd", strip_1, {"p1": "VSS", "p2": "VSS", "s": "VSS"}, "core", "r1dummy", order=0)
    _strips(add, "R1", sized.r1_strips, strip_1, "B", "C", "r1")
    circuit.part = "ctat"
    _strips(add, "R2", sized.r2_strips, strip_2, "R2T", "VSS", "r2")
    circuit.part = "ptat"
    add("XRD2", "rppd", strip_1, {"p1": "VSS", "p2": "VSS", "s": "VSS"}, "core", "r1dummy",
        order=sized.r1_strips + sized.r2_strips + 1)

    # HBT array
    grid = hbt_grid([("q4", 1), ("q3", sized.q3_units), ("q1", sized.q1_units),
                     ("q2", sized.q2_units)])
    hbt_nets = {"q1": "A", "q2": "C", "q3": "V3", "q4": "Q4", "dummy": "VSS"}
    hbt_parts = {"q1": "ptat", "q2": "ptat", "q3": "ctat", "q4": "cbias", "dummy": "ptat"}
    for group in ("q1", "q2", "q3", "q4", "dummy"):
        net = hbt_nets[group]
        circuit.part = hbt_parts[group]
        for index, (row, col) in enumerate(sorted(grid[group])):
            add(f"XQ{group[1:].upper() if group != 'dummy' else 'D'}_{index + 1}", "npn13G2",
                {"Nx": 1}, {"c": net, "b": net, "e": "VSS", "s": "VSS"}, "hbt", group,
                pos=[row, col])

    # cascode gate NC for the forcing and summing cascodes
    circuit.part = "cbias"
    pmos_pair("P3", "NC")
    for index in range(2, rules.NC_BIAS_UNITS + 1):
        pmos_pair(f"P3_{index}", "NC")
    add("XMNB", nmos, _mos(rules.NC_DIODE_W_UM, rules.NC_DIODE_L_UM),
        {"d": "NC", "g": "NC", "s": "Q4", "b": "VSS"}, "core", "nbias")

    # detector copy of I_P, PC bias
    circuit.part = "startup"
    pmos_pair("P5", "MD")
    detector = _mos(rules.DETECTOR_W_UM, rules.DETECTOR_L_UM)
    add("XMD", nmos, detector, {"d": "MD", "g": "MD", "s": "VSS", "b": "VSS"}, "core", "nmir")
    # PC bias, and PCT, a copy of it for the steered TAC units alone, whose
    # capacitor takes the charge of the steered cascode gates
    circuit.part = "cbias"
    diode = _mos(rules.PC_DIODE_W_UM, rules.PC_DIODE_L_UM)
    add("XMB", nmos, detector, {"d": "PC", "g": "MD", "s": "VSS", "b": "VSS"}, "core", "nmir")
    _series(add, "MPB", pmos, diode, rules.PC_DIODE_COUNT, "PC", "VDD", "PC", "VDD", "leg",
            "pbias", node="PB")
    # PC decoupled to VDD, the rail of its cascodes' sources
    add("XCP", "cap_cmim", {"w_um": sized.pc_cap_w_um, "l_um": sized.pc_cap_w_um},
        {"p": "PC", "m": "VDD"}, "core", "cp")
    if sized.tac_units:
        circuit.part = "tac"
        add("XMBT", nmos, detector, {"d": "PCT", "g": "MD", "s": "VSS", "b": "VSS"}, "core",
            "nmir")
        _series(add, "MPBT", pmos, diode, rules.PC_DIODE_COUNT, "PCT", "VDD", "PCT", "VDD",
                "leg", "pbias", node="PBT")
        # tied to VDD, the rail of the steered cascodes' sources, so that PCT
        # follows a supply step (architecture section 2.9)
        add("XCT", "cap_cmim", {"w_um": sized.pct_cap_w_um, "l_um": sized.pct_cap_l_um},
            {"p": "PCT", "m": "VDD"}, "core", "ct")

    # weak current, a stack of in-range devices into a PMOS diode, mirrored onto
    # the detector node so that the stack's channel charge stays off D
    circuit.part = "startup"
    _series(add, "MW", nmos, _mos(sized.weak_w_um, sized.weak_l_um), sized.weak_count, "WG",
            "VSS", "VDD", "VSS", "core", "weak", node="W")
    weak_mirror = _mos(rules.WEAK_MIRROR_W_UM, rules.WEAK_MIRROR_L_UM)
    for index in range(1, rules.WEAK_MIRROR_RATIO + 1):
        add(f"XMWD{index}", pmos, weak_mirror, {"d": "WG", "g": "WG", "s": "VDD", "b": "VDD"},
            "leg", "pweak")
    for index in range(1, rules.DETECTOR_UNITS + 1):
        add(f"XMWM{index}", pmos, weak_mirror, {"d": "D", "g": "WG", "s": "VDD", "b": "VDD"},
            "leg", "pweak")
    # the weak current also charges NC, which I_P alone charges too slowly after a
    # brown-out
    for index in range(1, rules.NC_WEAK_UNITS + 1):
        add(f"XMWN{index}", pmos, weak_mirror, {"d": "NC", "g": "WG", "s": "VDD", "b": "VDD"},
            "leg", "pweak")

    # D follows a supply ramp through this capacitor, because the weak current
    # alone lags a ramp of 5 us to 10 us by several microseconds
    add("XCK", "cap_cmim", {"w_um": rules.KICK_CAP_W_UM, "l_um": rules.KICK_CAP_W_UM},
        {"p": "VDD", "m": "D"}, "core", "ck")
    # the detector's sink beside the injectors, to keep the wiring of D short
    for index in range(1, rules.DETECTOR_UNITS + 1):
        add(f"XMS{index}", nmos, detector, {"d": "D", "g": "MD", "s": "VSS", "b": "VSS"}, "core",
            "ndet")
    injector = _mos(rules.INJECTOR_W_UM, rules.INJECTOR_L_UM)
    add("XMI1", nmos, injector, {"d": "PGP", "g": "D", "s": "VSS", "b": "VSS"}, "core", "inj")
    add("XMI2", nmos, injector, {"d": "PC", "g": "D", "s": "VSS", "b": "VSS"}, "core", "inj")
    if sized.tac_units:
        add("XMI5", nmos, injector, {"d": "PCT", "g": "D", "s": "VSS", "b": "VSS"}, "core", "inj")

    # The CTAT amplifier's output G, the gate of the NMOS pass device, is held at
    # VSS while D is high, so that the CTAT generator stays off through the start
    # and does not pour current into the summing node before the PTAT loop runs.
    add("XMI7", nmos, injector, {"d": "G", "g": "D", "s": "VSS", "b": "VSS"}, "core", "inj")

    # Second detector: a sense unit on PG and its cascode, against a sink of
    # SENSE_FRACTION of one unit's share of the summing current. S2 falls while
    # the legs are short, and the inverter then drives D2 and its injectors. The
    # sink's cascode sits on NC, which a copy of I_P sets, so the sink draws
    # nothing while the PTAT loop is off. Without it the detector ran as a
    # relaxation oscillator with the loop off, because the leg reference cannot
    # hold PG then.
    add("XMSU", pmos, _mos(sized.leg_unit_w_um, sized.leg_unit_l_um),
        {"d": "SU_S", "g": "PG", "s": "VDD", "b": "VDD"}, "leg", "psense")
    add("XMSUC", pmos, _mos(sized.leg_cascode_w_um, sized.leg_cascode_l_um),
        {"d": "S2", "g": "PC", "s": "SU_S", "b": "VDD"}, "leg", "psense")
    sink_w = round(rules.SUM_W_UM * rules.SENSE_FRACTION / sized.leg_units, 2)
    add("XMSKC", nmos, _mos(sink_w, rules.SUM_CASCODE_L_UM),
        {"d": "S2", "g": "NC", "s": "SK_D", "b": "VSS"}, "core", "nsense")
    add("XMSK", nmos, _mos(sink_w, rules.SUM_L_UM),
        {"d": "SK_D", "g": "SUM", "s": "VSS", "b": "VSS"}, "core", "nsense")
    add("XIS2P", pmos, _mos(rules.LOGIC_PMOS_W_UM, rules.LOGIC_L_UM),
        {"d": "D2", "g": "S2", "s": "VDD", "b": "VDD"}, "leg", "plogic")
    add("XIS2N", nmos, _mos(rules.LOGIC_NMOS_W_UM, rules.LOGIC_L_UM),
        {"d": "D2", "g": "S2", "s": "VSS", "b": "VSS"}, "core", "nlogic")
    add("XMI3", nmos, injector, {"d": "PG", "g": "D2", "s": "VSS", "b": "VSS"}, "core", "inj")
    add("XMI4", nmos, injector, {"d": "PC", "g": "D2", "s": "VSS", "b": "VSS"}, "core", "inj")
    if sized.tac_units:
        add("XMI6", nmos, injector, {"d": "PCT", "g": "D2", "s": "VSS", "b": "VSS"}, "core",
            "inj")

    # CTAT generator: Q3 bias, two-stage amplifier, pass device into R2
    circuit.part = "ctat"
    pmos_pair("P6", "V3")
    pmos_pair("P7", "TA")
    pair = _mos(rules.AMP_PAIR_W_UM, rules.AMP_PAIR_L_UM)
    load = _mos(rules.AMP_LOAD_W_UM, rules.AMP_LOAD_L_UM)
    # R2T on the diode side: the NMOS pass device follows G, so the loop closes
    # through the non-inverting input
    add("XMA1", pmos, pair, {"d": "O1M", "g": "R2T", "s": "TA", "b": "VDD"}, "leg", "apair")
    add("XMA2", pmos, pair, {"d": "O1", "g": "V3", "s": "TA", "b": "VDD"}, "leg", "apair")
    add("XMA3", nmos, load, {"d": "O1M", "g": "O1M", "s": "VSS", "b": "VSS"}, "core", "aload")
    add("XMA4", nmos, load, {"d": "O1", "g": "O1M", "s": "VSS", "b": "VSS"}, "core", "aload")
    pmos_pair("P8", "G")
    for index in range(2, rules.AMP_STAGE2_UNITS + 1):
        pmos_pair(f"P8_{index}", "G")
    add("XMA5", nmos, _mos(rules.AMP_STAGE2_W_UM, rules.AMP_STAGE2_L_UM),
        {"d": "G", "g": "O1", "s": "VSS", "b": "VSS"}, "core", "astage2")
    add("XCC", "cap_cmim", {"w_um": sized.cc_w_um, "l_um": sized.cc_l_um},
        {"p": "O1", "m": "G"}, "core", "cc")
    pass_cascode = _mos(rules.PASS_CASCODE_W_UM, sized.cascode_l_um)
    # CTAT current: PMOS diode on PGC, NMOS pass device from PGC into R2
    pmos_pair("PP", "PGC", gate="PGC", size=_mos(sized.pass_w_um, sized.pass_l_um),
              cascode_size=pass_cascode, group="pctat")
    add("XMNP", nmos, _mos(sized.pass_n_w_um, sized.pass_n_l_um),
        {"d": "PGC", "g": "G", "s": "R2T", "b": "VSS"}, "core", "npass")

    # summing node: PTAT and CTAT copies into a diode, cascoded mirror into PG
    circuit.part = "sum"
    pmos_pair("PK", "SUM", gate="PGC", size=_mos(sized.ctat_copy_w_um, sized.pass_l_um),
              cascode_size=_mos(rules.PASS_CASCODE_W_UM * sized.ctat_copy_w_um / sized.pass_w_um,
                                sized.cascode_l_um), group="pctat")
    pmos_pair("P9", "SUM", size=_mos(sized.ptat_copy_w_um, sized.mirror_l_um),
              cascode_size=_mos(sized.ptat_copy_w_um, sized.cascode_l_um))
    summing = _mos(rules.SUM_W_UM, rules.SUM_L_UM)
    add("XMNS", nmos, summing, {"d": "SUM", "g": "SUM", "s": "VSS", "b": "VSS"}, "core", "nsum")
    add("XMNM", nmos, summing, {"d": "NM_D", "g": "SUM", "s": "VSS", "b": "VSS"}, "core", "nsum")
    add("XMNMC", nmos, _mos(rules.SUM_W_UM, rules.SUM_CASCODE_L_UM),
        {"d": "PG", "g": "NC", "s": "NM_D", "b": "VSS"}, "core", "ncas")

    # leg reference and output legs, units on PG with cascodes on PC
    circuit.part = "legs"
    leg_unit = _mos(sized.leg_unit_w_um, sized.leg_unit_l_um)
    leg_cascode = _mos(sized.leg_cascode_w_um, sized.leg_cascode_l_um)

    def leg_pair(name, drain, member):
        add(f"XM{name}", pmos, leg_unit, {"d": f"{name}_S", "g": "PG", "s": "VDD", "b": "VDD"},
            "leg", "pleg", member=member)
        add(f"XM{name}C", pmos, leg_cascode,
            {"d": drain, "g": "PC", "s": f"{name}_S", "b": "VDD"}, "leg", "pcas", member=member)

    for unit_index in range(1, sized.leg_units + 1):
        leg_pair(f"R_{unit_index}", "PG", "REF")
    for leg_index, port in enumerate(legs, start=1):
        for unit_index in range(1, sized.leg_units + 1):
            leg_pair(f"L{leg_index}_{unit_index}", port, port)

    # TAC leg: unit 0 always on, units 1 to 3 steered between TAC_OUT and VSS by
    # a second cascode each, so that every mirror device stays saturated
    if sized.tac_units:
        leg_pair("T_0", "TAC_OUT", "TAC_OUT")
        for unit_index in range(1, sized.tac_units):
            name = f"T_{unit_index}"
            add(f"XM{name}", pmos, leg_unit, {"d": f"{name}_S", "g": "PG", "s": "VDD", "b": "VDD"},
                "leg", "pleg", member="TAC_OUT")
            add(f"XM{name}A", pmos, leg_cascode,
                {"d": "TAC_OUT", "g": f"CA{unit_index}", "s": f"{name}_S", "b": "VDD"},
                "leg", "pcas", member="TAC_OUT")
            add(f"XM{name}B", pmos, leg_cascode,
                {"d": "VSS", "g": f"CB{unit_index}", "s": f"{name}_S", "b": "VDD"},
                "leg", "pcas", member="TAC_OUT")
            circuit.part = "tac"
            _steering(add, unit_index, rules)
            circuit.part = "legs"
        circuit.part = "tac"
        _decode(add, rules)

    # matched-group dummies
    circuit.part = "ptat"
    for index in (1, 2):
        add(f"XDP{index}", pmos, unit, {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"},
            "leg", "pmir_dummy")
    circuit.part = "legs"
    for index in range(1, rules.LEG_DUMMIES + 1):
        add(f"XDPL{index}", pmos, leg_unit, {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"},
            "leg", "pleg_dummy")
    circuit.part = "ptat"
    for index in (1, 2):
        add(f"XDPC{index}", pmos, cascode, {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"},
            "leg", "pcas_dummy")
        add(f"XDN{index}", nmos, forcing, {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"},
            "core", "nfp_dummy")

    circuit.check()
    return circuit
