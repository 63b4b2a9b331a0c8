# ==============================================================================
# layout.py    Draws an interchange circuit with SG13_dev PCells
# ==============================================================================

import json
import math
import os

from jolt_bias import JoltError
from jolt_bias.circuit import PINS, REGIONS


class LayoutError(JoltError):
    """A circuit that cannot be drawn, or a kit file that cannot be read."""


# ==============================================================================
# Kit rules, layers and layout choices
# ==============================================================================

TECH_FILE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LIBRARY   = "SG13_dev"

# rule values in um, read from the kit's technology file by these keys
RULE_KEYS = {
    "activ_space":         "Act_b",
    "cont_size":           "Cnt_a",
    "cont_space":          "Cnt_b",
    "activ_over_cont":     "Cnt_c",
    "poly_over_cont":      "Cnt_d",
    "poly_cont_to_activ":  "Cnt_e",
    "metal1_width":        "M1_a",
    "metal1_space":        "M1_b",
    "metal1_cont_end":     "M1_c1",
    "metal1_area":         "M1_d",
    "metal_width":         "Mn_a",
    "metal_space":         "Mn_b",
    "metal_area":          "Mn_d",
    "via_size":            "V1_a",
    "via_space":           "V1_b",
    "via_end":             "V1_c1",
    "psd_over_activ":      "pSD_c",
    "psd_space":           "pSD_b",
    "nwell_over_tap":      "NW_e1",
    "thick_oxide_to_activ": "TGO_b",
    "thick_oxide_space":   "TGO_e",
    "latchup_reach":       "LU_a",
}

# GDS layer and datatype
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
}

# layout choices in nm, checked against the rules in check_choices
WIRE          = 300     # Metal2 stubs, Metal3 tracks, Metal4 spines
PITCH         = 600     # track and spine pitch
STACK_PAD     = 400     # pads of a lone via stack, for the minimum metal area
GATE_PAD      = 310     # Metal1 pad over a gate contact
TAP           = 600     # height of a tap strip's Activ
TAP_METAL     = 300     # height of a tap strip's Metal1
CONT_PITCH    = 1000    # contacts along a tap strip
CLEAR         = 1000    # tap Activ to any device's outline
DEVICE_GAP    = 1000    # between device outlines in a row
CHANNEL_EDGE  = 400     # channel edge to its outer tracks
MIN_TRACK     = 1000    # shortest track, for the minimum metal area
REGION_GAP    = 4000    # between the outer edges of two guard rings
SPINE_GAP     = 3000    # guard ring to the first spine
ROW_WIDTH     = 100000  # target row width of the core and leg regions
HBT_GAP       = 400     # between HBT unit outlines
SLACK         = 20      # added to a minimum space, or overlap of joined shapes
LONG_LENGTH   = 40      # um, a single-finger MOS at least this long ...
LONG_RATIO    = 10      # ... and this many times its width is drawn turned

DBU = 0.001
INNER = TAP + CLEAR     # ring's outer edge to the first device outline


def kit_root():
    """The PDK root from PDK_ROOT, or from KLAYOUT_PATH as KLayout is started."""
    if os.environ.get("PDK_ROOT"):
        return os.environ["PDK_ROOT"]
    for path in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
        marker = "/ihp-sg13g2/libs.tech/klayout"
        if path.rstrip("/").endswith(marker):
            return path.rstrip("/")[: -len(marker)]
    raise LayoutError("PDK_ROOT is not set and KLAYOUT_PATH names no ihp-sg13g2 kit")


def load_rules(path=None):
    """Rule values in nm (areas in nm2) from the kit's technology file."""
    path = path or os.path.join(kit_root(), TECH_FILE)
    try:
        with open(path) as handle:
            params = json.load(handle)["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"{path}: cannot read the kit's rules ({error})") from None
    rules = {}
    for name, key in RULE_KEYS.items():
        if key not in params:
            raise LayoutError(f"{path}: rule {key} is missing")
        scale = 1e6 if name.endswith("_area") else 1e3
        rules[name] = round(float(params[key]) * scale)
    check_choices(rules)
    return rules


def check_choices(rules):
    """Fails when a layout choice breaks a rule of this kit."""
    pad = rules["via_size"] + 2 * rules["via_end"]
    needs = [
        ("WIRE",       WIRE,       max(pad, rules["metal_width"])),
        ("PITCH",      PITCH,      max(WIRE + rules["metal_space"], rules["via_size"] + rules["via_space"])),
        ("GATE_PAD",   GATE_PAD,   max(pad, math.ceil(math.sqrt(rules["metal1_area"])))),
        ("STACK_PAD",  STACK_PAD,  max(pad, math.ceil(math.sqrt(rules["metal_area"])))),
        ("TAP",        TAP,        rules["cont_size"] + 2 * rules["activ_over_cont"]),
        ("TAP_METAL",  TAP_METAL,  max(rules["metal1_width"], rules["cont_size"] + 2 * rules["metal1_cont_end"])),
        ("CONT_PITCH", CONT_PITCH, rules["cont_size"] + rules["cont_space"]),
        ("CLEAR",      CLEAR,      rules["thick_oxide_to_activ"] + rules["psd_over_activ"] + rules["psd_space"]),
        ("DEVICE_GAP", DEVICE_GAP, max(rules["thick_oxide_space"], rules["activ_space"])),
        ("HBT_GAP",    HBT_GAP,    rules["psd_space"]),
    ]
    for name, value, least in needs:
        if value < least:
            raise LayoutError(f"layout choice {name} = {value} nm is under the kit's {least} nm")
    if CONT_PITCH / 2 > rules["latchup_reach"]:
        raise LayoutError("tap contacts are further apart than the latch-up reach")


# ==============================================================================
# Circuit
# ==============================================================================



def read_circuit(path):
    """The circuit of an interchange file, checked for what drawing needs."""
    try:
        with open(path) as handle:
            circuit = json.load(handle)
    except OSError as error:
        raise LayoutError(f"{path}: cannot read the circuit ({error.strerror})") from None
    except ValueError as error:
        raise LayoutError(f"{path}: not JSON ({error})") from None

    def need(condition, message):
        if not condition:
            raise LayoutError(f"{path}: {message}")

    need(isinstance(circuit, dict), "the top level is not an object")
    need(isinstance(circuit.get("name"), str) and circuit["name"], "name is missing")
    need(isinstance(circuit.get("ports"), list) and circuit["ports"], "ports is missing")
    need(all(isinstance(port, str) and port for port in circuit["ports"]), "a port is not a name")
    need(isinstance(circuit.get("instances"), list) and circuit["instances"], "instances is missing")
    names = set()
    for index, instance in enumerate(circuit["instances"]):
        where = f"instance {index}"
        need(isinstance(instance, dict), f"{where} is not an object")
        where = f"instance {instance.get('name', index)}"
        need(isinstance(instance.get("name"), str) and instance["name"], f"{where} has no name")
        need(instance["name"] not in names, f"{where} appears twice")
        names.add(instance["name"])
        need(instance.get("device") in PINS, f"{where} has unknown device {instance.get('device')!r}")
        pins = instance.get("pins")
        need(isinstance(pins, dict) and set(pins) == set(PINS[instance["device"]]),
             f"{where} needs exactly the pins {', '.join(PINS[instance['device']])}")
        need(all(isinstance(net, str) and net for net in pins.values()), f"{where} has a pin with no net")
        need(instance.get("region") in REGIONS, f"{where} has region {instance.get('region')!r}")
        need(isinstance(instance.get("group"), str) and instance["group"], f"{where} has no group")
        need(isinstance(instance.get("params"), dict), f"{where} has no params")
        params = instance["params"]
        if instance["device"] == "npn13G2":
            need(params.get("Nx", 1) == 1, f"{where}: only unit HBTs (Nx = 1) are drawn")
        else:
            for key in ("w_um", "l_um"):
                need(isinstance(params.get(key), (int, float)) and params[key] > 0,
                     f"{where} needs a positive {key}")
        if instance["device"].startswith("sg13_hv_"):
            need(isinstance(params.get("ng", 1), int) and params.get("ng", 1) >= 1,
                 f"{where} has a bad ng")
        if instance["device"] == "rppd":
            need(params.get("b", 0) == 0, f"{where}: only straight strips (b = 0) are drawn")
    return circuit


def supply_nets(circuit, path):
    """The substrate net and the NWell net that the devices' bulk pins name."""
    substrate = {inst["pins"]["b"] for inst in circuit["instances"] if inst["device"] == "sg13_hv_nmos"}
    substrate |= {inst["pins"]["s"] for inst in circuit["instances"] if inst["device"] in ("npn13G2", "rppd")}
    nwell = {inst["pins"]["b"] for inst in circuit["instances"] if inst["device"] == "sg13_hv_pmos"}
    if len(substrate) > 1:
        raise LayoutError(f"{path}: devices name more than one substrate net ({', '.join(sorted(substrate))})")
    if len(nwell) > 1:
        raise LayoutError(f"{path}: PMOS devices name more than one NWell net ({', '.join(sorted(nwell))})")
    substrate = substrate.pop() if substrate else None
    nwell = nwell.pop() if nwell else None
    if nwell is not None and nwell == substrate:
        raise LayoutError(f"{path}: the NWell net is the substrate net {substrate}")
    return substrate, nwell


# ==============================================================================
# HBT array plan
# ==============================================================================

def hbt_plan(core_count):
    """Columns, rows and dummy count of the unit array for core_count units.

    The core is a near-square grid, its empty slots hold dummies, and one ring
    of dummies surrounds it.
    """
    columns = max(1, math.ceil(math.sqrt(core_count)))
    rows = max(1, math.ceil(core_count / columns))
    dummies = columns * rows - core_count + 2 * (columns + rows) + 4
    return columns, rows, dummies


def hbt_slots(instances):
    """Grid positions (column, row) of each HBT, core groups in common-centroid order."""
    dummies = [inst for inst in instances if "dummy" in inst["group"]]
    core = [inst for inst in instances if "dummy" not in inst["group"]]
    columns, rows, needed = hbt_plan(len(core))
    if len(dummies) < needed:
        raise LayoutError(f"the HBT array of {len(core)} units needs {needed} dummies, the circuit has {len(dummies)}")

    centre = ((columns - 1) / 2, (rows - 1) / 2)

    # point-symmetric pairs follow each other, so an even group keeps its centroid at the centre
    def rank(slot):
        dx, dy = slot[0] - centre[0], slot[1] - centre[1]
        angle = math.atan2(dy, dx)
        return (round(dx * dx + dy * dy, 6), round(angle % math.pi, 6), round(angle, 6))

    core_slots = sorted(((c + 1, r + 1) for r in range(rows) for c in range(columns)), key=lambda s: rank((s[0] - 1, s[1] - 1)))
    groups = {}
    for inst in core:
        groups.setdefault(inst["group"], []).append(inst)
    ordered = sorted(groups.values(), key=lambda members: (len(members), members[0]["group"]))
    placed = {}
    slots = iter(core_slots)

    # smallest groups nearest the centre
    for members in ordered:
        for inst in members:
            placed[inst["name"]] = next(slots)

    # core remainder, then the ring, then extra rows on top
    ring = [(c, r) for r in range(rows + 2) for c in range(columns + 2)
            if c in (0, columns + 1) or r in (0, rows + 1)]
    spare = list(slots) + ring
    extra_row = rows + 2
    for index, inst in enumerate(dummies):
        if index < len(spare):
            placed[inst["name"]] = spare[index]
        else:
            offset = index - len(spare)
            placed[inst["name"]] = (offset % (columns + 2), extra_row + offset // (columns + 2))
    return placed


# ==============================================================================
# Devices
# ==============================================================================

class Terminal:
    """One wire out of a device: a via at (x, y) to a stub going up or down."""

    def __init__(self, net, x, y, side, level, pin=""):
        self.net = net
        self.pin = pin
        self.x = x
        self.y = y
        self.side = side      # "down" or "up"
        self.level = level    # "Metal1": needs a Via1, "Metal2": the stub starts on the device's own Metal2


# KLayout's fixed transformation codes (rotation + 4 when mirrored first) and their matrices
TURNS = {
    0: ((1, 0), (0, 1)),      # R0
    1: ((0, -1), (1, 0)),     # R90
    2: ((-1, 0), (0, -1)),    # R180
    3: ((0, 1), (-1, 0)),     # R270
    4: ((1, 0), (0, -1)),     # M0
    5: ((0, 1), (1, 0)),      # M45
    6: ((-1, 0), (0, 1)),     # M90
    7: ((0, -1), (-1, 0)),    # M135
}
R90, M0 = 1, 4


def apply(turn, x, y):
    (a, b), (c, d) = TURNS[turn]
    return a * x + b * y, c * x + d * y


def compose(outer, inner):
    """The code of turning by inner, then by outer."""
    (a, b), (c, d) = TURNS[outer]
    (e, f), (g, h) = TURNS[inner]
    product = ((a * e + b * g, a * f + b * h), (c * e + d * g, c * f + d * h))
    return next(code for code, matrix in TURNS.items() if matrix == product)


def turned_box(turn, box):
    x1, y1 = apply(turn, box[0], box[1])
    x2, y2 = apply(turn, box[2], box[3])
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Device:
    """A kit cell with its extra shapes, outline and terminals, relative to its origin."""

    def __init__(self, instance, cell, outline, shapes, terminals, kind):
        self.instance = instance
        self.cell = cell
        self.outline = outline      # (x1, y1, x2, y2)
        self.shapes = shapes        # [(layer, (x1, y1, x2, y2))]
        self.terminals = terminals
        self.kind = kind
        self.turn = 0

    def transform(self, turn):
        """Turns or mirrors the device about its origin by a KLayout code."""
        self.outline = turned_box(turn, self.outline)
        self.shapes = [(layer, turned_box(turn, box)) for layer, box in self.shapes]
        for terminal in self.terminals:
            terminal.x, terminal.y = apply(turn, terminal.x, terminal.y)
        self.turn = compose(turn, self.turn)

    def mirror(self):
        """Mirrors the device about the x axis, so its terminals change sides."""
        self.transform(M0)
        for terminal in self.terminals:
            terminal.side = "up" if terminal.side == "down" else "down"

    def side_of(self, net):
        return {terminal.side for terminal in self.terminals if terminal.net == net}

    @property
    def width(self):
        return self.outline[2] - self.outline[0]

    @property
    def height(self):
        return self.outline[3] - self.outline[1]


def is_long(instance):
    """A single-finger MOS long enough to be drawn turned, its channel upright."""
    params = instance["params"]
    return (instance["device"].startswith("sg13_hv_") and params.get("ng", 1) == 1
            and params["l_um"] >= LONG_LENGTH and params["l_um"] >= LONG_RATIO * params["w_um"])


def um(value):
    return f"{value:g}u"


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centred(x, y, width, height=None):
    height = width if height is None else height
    return (x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Builder:
    """Kit cells and the shapes read from them."""

    def __init__(self, layout, rules):
        import klayout.db as db
        self.db = db
        self.layout = layout
        self.rules = rules
        self.cells = {}
        self.layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"the kit library {LIBRARY} has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def boxes(self, cell, layer):
        index = self.layer_index[layer]
        found = []
        for it in cell.begin_shapes_rec(index):
            if it.shape().is_box() or it.shape().is_polygon() or it.shape().is_path():
                box = it.shape().bbox().transformed(it.trans())
                found.append((box.left, box.bottom, box.right, box.top))
        return sorted(found)

    def outline(self, cell):
        box = cell.bbox()
        return (box.left, box.bottom, box.right, box.top)

    # ---- device kinds ----

    def device(self, instance):
        kind = instance["device"]
        if kind in ("sg13_hv_nmos", "sg13_hv_pmos"):
            return self.mos(instance)
        if kind == "npn13G2":
            return self.npn(instance)
        return self.rppd(instance)

    def mos(self, instance):
        rules = self.rules
        params, pins = instance["params"], instance["pins"]
        name = "nmosHV" if instance["device"] == "sg13_hv_nmos" else "pmosHV"
        cell = self.pcell(name, {"w": um(params["w_um"]), "l": um(params["l_um"]), "ng": str(params.get("ng", 1))})
        columns = self.boxes(cell, "Metal1")
        fingers = self.boxes(cell, "GatPoly")
        activ_top = max(box[3] for box in self.boxes(cell, "Activ"))
        if len(columns) != len(fingers) + 1:
            raise LayoutError(f"{instance['name']}: the PCell drew {len(columns)} contact columns for {len(fingers)} gates")
        shapes, terminals = [], []

        # source and drain columns, alternating, out at the bottom
        for index, column in enumerate(columns):
            x = (column[0] + column[2]) // 2
            y = column[1] + WIRE // 2
            shapes.append(("Metal1", centred(x, y, WIRE)))
            terminals.append(Terminal(pins["s"] if index % 2 == 0 else pins["d"], x, y, "down", "Metal1"))

        # gate contacts above the channel, out at the top, their vias clear of the source and drain vias
        cont_bottom = activ_top + max(rules["poly_cont_to_activ"], rules["metal1_space"] + (GATE_PAD - rules["cont_size"]) // 2)
        lowest = min(column[1] for column in columns) + WIRE + rules["metal_space"] + WIRE // 2
        for finger in fingers:
            x = (finger[0] + finger[2]) // 2
            y = max(cont_bottom + rules["cont_size"] // 2, lowest)
            reach = rules["cont_size"] // 2 + rules["poly_over_cont"]
            shapes.append(("GatPoly", (min(finger[0], x - reach), finger[3] - SLACK, max(finger[2], x + reach), y + reach)))
            shapes.append(("Cont", centred(x, y, rules["cont_size"])))
            shapes.append(("Metal1", centred(x, y, GATE_PAD)))
            terminals.append(Terminal(pins["g"], x, y, "up", "Metal1", "g"))

        outline = union(self.outline(cell), *[box for _, box in shapes])
        device = Device(instance, cell, outline, shapes, terminals, instance["device"])
        if is_long(instance):
            device.transform(R90)
            middle = (device.outline[1] + device.outline[3]) // 2
            for terminal in device.terminals:
                terminal.side = "up" if terminal.pin != "g" and terminal.y > middle else "down"
        return device

    def npn(self, instance):
        rules = self.rules
        pins = instance["pins"]
        cell = self.pcell("npn13G2", {"Nx": 1})
        bars = self.boxes(cell, "Metal1")
        collector = max(bars, key=lambda box: box[3])
        base = min(bars, key=lambda box: box[1])
        emitter = self.boxes(cell, "Metal2")[0]
        shapes, terminals = [], []

        # collector strap down the right side, below the base bar
        left = max(collector[2], base[2]) + rules["metal1_space"] + SLACK
        via_y = base[1] - rules["metal1_space"] - SLACK - WIRE // 2
        shapes.append(("Metal1", (left, via_y - WIRE // 2, left + WIRE, collector[3])))
        shapes.append(("Metal1", (collector[2] - WIRE, collector[1], left + WIRE, collector[3])))
        terminals.append(Terminal(pins["c"], left + WIRE // 2, via_y, "down", "Metal1"))

        # base via left of the emitter stub, emitter stub from its Metal2
        base_x = emitter[0] + WIRE // 2 + SLACK
        base_y = (base[1] + base[3]) // 2 - SLACK
        if emitter[1] - (base_y + WIRE // 2) < rules["metal_space"]:
            base_y = emitter[1] - rules["metal_space"] - WIRE // 2
        shapes.append(("Metal1", centred(base_x, base_y, WIRE)))
        terminals.append(Terminal(pins["b"], base_x, base_y, "down", "Metal1"))
        terminals.append(Terminal(pins["e"], (emitter[0] + emitter[2]) // 2, emitter[1], "down", "Metal2"))

        outline = union(self.outline(cell), *[box for _, box in shapes])
        return Device(instance, cell, outline, shapes, terminals, "npn13G2")

    def rppd(self, instance):
        params, pins = instance["params"], instance["pins"]
        cell = self.pcell("rppd", {"w": um(params["w_um"]), "l": um(params["l_um"]), "b": "0"})
        pads = self.boxes(cell, "Metal1")
        low = min(pads, key=lambda box: box[1])
        high = max(pads, key=lambda box: box[3])
        terminals = [
            Terminal(pins["p1"], (low[0] + low[2]) // 2, (low[1] + low[3]) // 2, "down", "Metal1"),
            Terminal(pins["p2"], (high[0] + high[2]) // 2, (high[1] + high[3]) // 2, "up", "Metal1"),
        ]
        return Device(instance, cell, self.outline(cell), [], terminals, "rppd")


# ==============================================================================
# Rows and regions
# ==============================================================================

class Row:
    """Devices side by side, with a channel of tracks below and above."""

    def __init__(self, placed):
        self.placed = placed              # [(device, x of the outline's left edge)]
        self.width = max(x + device.width for device, x in placed) if placed else 0
        self.height = max(device.height for device, _ in placed) if placed else 0
        self.channels = {"down": None, "up": None}


class Channel:
    """Horizontal Metal3 tracks that the stubs of one side of a row reach."""

    def __init__(self, stubs):
        self.stubs = stubs                # [(net, x, terminal, device)]
        self.tracks = {}                  # net -> track index
        self.count = 0
        self.y = 0

    @property
    def height(self):
        return 2 * CHANNEL_EDGE + self.count * PITCH if self.stubs else 0

    def track_y(self, net):
        return self.y + CHANNEL_EDGE + self.tracks[net] * PITCH + PITCH // 2


class Region:
    """Rows inside one guard ring, tied to one net."""

    def __init__(self, name, rows, tie, well):
        self.name = name
        self.rows = rows
        self.tie = tie
        self.well = well                  # "pwell" or "nwell"
        self.width = max((row.width for row in rows), default=0)


def pack(sequence, width):
    """Devices in order into rows no wider than width, or one device where it is wider."""
    rows, current, x = [], [], 0
    for device in sequence:
        if current and x + device.width > width:
            rows.append(Row(current))
            current, x = [], 0
        current.append((device, x))
        x += device.width + DEVICE_GAP
    if current:
        rows.append(Row(current))
    return rows


def matched_blocks(devices):
    """Devices in group order, each group's dummies split between its two ends."""
    groups = {}
    for device in devices:
        groups.setdefault(device.instance["group"], []).append(device)
    owners = {}
    for name in groups:
        for suffix in ("dummy", "_dummy"):
            if name.endswith(suffix) and name[: -len(suffix)] in groups:
                owners[name] = name[: -len(suffix)]
    sequence = []
    for name, members in groups.items():
        if name in owners:
            continue
        members = sorted(members, key=lambda device: device.instance.get("order", 0))
        dummies = [device for other, owner in owners.items() if owner == name for device in groups[other]]
        half = len(dummies) // 2
        sequence += dummies[:half] + members + dummies[half:]
    for name, owner in owners.items():
        if owner not in groups:
            sequence += groups[name]
    return sequence


def chain(sequence):
    """Mirrors devices so that nets shared with the left neighbour are reached from the same channel.

    A net counts less the more terminals it has, so a chain's links outweigh a supply.
    """
    counts = {}
    for device in sequence:
        for terminal in device.terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1

    def agreement(left, right):
        shared = {t.net for t in left.terminals} & {t.net for t in right.terminals}
        return sum(1 / counts[net] for net in shared if left.side_of(net) & right.side_of(net))

    for left, right in zip(sequence, sequence[1:]):
        kept = agreement(left, right)
        right.mirror()
        if agreement(left, right) <= kept:
            right.mirror()
    return sequence


def upright_rows(resistors, mos, width):
    """Rows of resistor strips and turned long MOS, chained by their shared nets, then rows of flat MOS."""
    flat = [device for device in mos if not is_long(device.instance)]
    long = [device for device in mos if is_long(device.instance)]
    upright = chain(matched_blocks(resistors) + matched_blocks(long))
    return pack(upright, width) + pack(matched_blocks(flat), width)


def hbt_rows(devices):
    """The unit array, one row of slots each, with columns aligned."""
    if not devices:
        return []
    slots = hbt_slots([device.instance for device in devices])
    pitch = max(device.width for device in devices) + HBT_GAP
    by_name = {device.instance["name"]: device for device in devices}
    rows = {}
    for name, (column, row) in slots.items():
        rows.setdefault(row, []).append((by_name[name], column * pitch))
    return [Row(sorted(rows[row], key=lambda item: item[1])) for row in sorted(rows)]


# ==============================================================================
# Drawing
# ==============================================================================

class Drawing:
    """The top cell and its shapes."""

    def __init__(self, builder, top):
        self.builder = builder
        self.top = top

    def box(self, layer, box):
        x1, y1, x2, y2 = box
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box {box}")
        self.top.shapes(self.builder.layer_index[layer]).insert(self.builder.db.Box(x1, y1, x2, y2))

    def text(self, layer, string, x, y):
        self.top.shapes(self.builder.layer_index[layer]).insert(self.builder.db.Text(string, self.builder.db.Trans(x, y)))

    def via(self, lower, cut, upper, x, y, pad=WIRE):
        size = self.builder.rules["via_size"]
        self.box(lower, centred(x, y, pad))
        self.box(cut, centred(x, y, size))
        self.box(upper, centred(x, y, pad))

    def tap(self, x1, y1, x2, y2, well, reach=0):
        """A tap strip, Activ with contacts under Metal1, implanted for its well.

        reach lengthens a vertical strip's Metal1 at both ends, into the strips it abuts.
        """
        rules = self.builder.rules
        self.box("Activ", (x1, y1, x2, y2))
        if well == "pwell":
            margin = rules["psd_over_activ"]
            self.box("pSD", (x1 - margin, y1 - margin, x2 + margin, y2 + margin))
        horizontal = (x2 - x1) >= (y2 - y1)
        size = rules["cont_size"]
        if horizontal:
            middle = (y1 + y2) // 2
            self.box("Metal1", (x1, middle - TAP_METAL // 2, x2, middle + TAP_METAL // 2))
            for x in contact_positions(x1, x2, rules):
                self.box("Cont", centred(x, middle, size))
        else:
            middle = (x1 + x2) // 2
            self.box("Metal1", (middle - TAP_METAL // 2, y1 - reach, middle + TAP_METAL // 2, y2 + reach))
            for y in contact_positions(y1, y2, rules):
                self.box("Cont", centred(middle, y, size))


def contact_positions(start, end, rules):
    """Contact centres along a strip, evenly spread at CONT_PITCH at most."""
    margin = rules["activ_over_cont"] + rules["cont_size"] // 2 + 100
    span = end - start - 2 * margin
    count = max(1, span // CONT_PITCH + 1)
    if count == 1:
        return [(start + end) // 2]
    step = span / (count - 1)
    return [start + margin + round(i * step / 5) * 5 for i in range(count)]


def assign_tracks(channel, spine_x):
    """Left-edge assignment: nets whose spans do not overlap share a track."""
    spans = {}
    for net, x, *_ in channel.stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        low, high = spans[net]
        if net in spine_x:
            high = max(high, spine_x[net])
        if high - low < MIN_TRACK:
            high = low + MIN_TRACK
        spans[net] = (low, high)
    ends = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + WIRE + PITCH <= low:
                channel.tracks[net] = index
                ends[index] = high
                break
        else:
            channel.tracks[net] = len(ends)
            ends.append(high)
    channel.count = len(ends)
    channel.spans = spans


def check_stubs(channel, name):
    """Fails when two stubs of one channel are closer than a wire and a space."""
    xs = sorted((x, net) for net, x, *_ in channel.stubs)
    for (x1, net1), (x2, net2) in zip(xs, xs[1:]):
        if x2 - x1 < PITCH - 90 and not (x1 == x2 and net1 == net2):
            raise LayoutError(f"{name}: stubs of {net1} and {net2} are {x2 - x1} nm apart")


def build(circuit_path, gds_path):
    """Draws the circuit of circuit_path and writes the GDS to gds_path."""
    import klayout.db as db

    # a failed run leaves no GDS behind
    if os.path.exists(gds_path):
        os.remove(gds_path)

    circuit = read_circuit(circuit_path)
    substrate, nwell = supply_nets(circuit, circuit_path)
    rules = load_rules()

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    top = layout.create_cell(circuit["name"])
    builder = Builder(layout, rules)
    drawing = Drawing(builder, top)

    devices = [builder.device(instance) for instance in circuit["instances"]]

    # regions, bottom to top
    hbts = [d for d in devices if d.kind == "npn13G2"]
    resistors = [d for d in devices if d.kind == "rppd"]
    nmos = [d for d in devices if d.kind == "sg13_hv_nmos"]
    pmos = [d for d in devices if d.kind == "sg13_hv_pmos"]
    array = hbt_rows(hbts)
    width = max([ROW_WIDTH] + [row.width for row in array] + [d.width for d in devices])
    regions = []
    if array:
        regions.append(Region("hbt", array, substrate, "pwell"))
    core = upright_rows(resistors, nmos, width)
    if core:
        regions.append(Region("core", core, substrate, "pwell"))
    if pmos:
        regions.append(Region("leg", upright_rows([], pmos, width), nwell, "nwell"))

    # channels and the nets that need a spine
    seen = {}
    for region in regions:
        for number, row in enumerate(region.rows):
            for side in ("down", "up"):
                stubs = [(t.net, INNER + x - device.outline[0] + t.x, t, device)
                         for device, x in row.placed for t in device.terminals if t.side == side]
                row.channels[side] = Channel(stubs)
                check_stubs(row.channels[side], f"{region.name} row {number} {side}")
                for net, *_ in stubs:
                    seen.setdefault(net, set()).add((region.name, number, side))
    nwell_edge = rules["nwell_over_tap"]
    spine_left = max(region.width for region in regions) + 2 * INNER + nwell_edge + SPINE_GAP
    spine_nets = []
    for net in [substrate, nwell] + list(circuit["ports"]):
        if net and net not in spine_nets:
            spine_nets.append(net)
    spine_nets += sorted(net for net, places in seen.items() if len(places) > 1 and net not in spine_nets)
    spine_x = {net: spine_left + index * PITCH + WIRE // 2 for index, net in enumerate(spine_nets)}
    for region in regions:
        for row in region.rows:
            for side in ("down", "up"):
                assign_tracks(row.channels[side], spine_x)

    # vertical placement and drawing, region by region
    spine_points = {net: [] for net in spine_nets}
    y = 0
    for region in regions:
        y = draw_region(drawing, region, y, region.width + 2 * INNER, spine_x, spine_points, rules) + REGION_GAP

    # spines and port labels
    for net in spine_nets:
        points = spine_points[net]
        x = spine_x[net]
        low = min(points, default=0) - WIRE // 2
        high = max(points, default=0) + WIRE // 2
        if high - low < 4 * PITCH:
            high = low + 4 * PITCH
        drawing.box("Metal4", (x - WIRE // 2, low, x + WIRE // 2, high))
        if net in circuit["ports"]:
            drawing.box("Metal4.pin", (x - WIRE // 2, high - 2 * PITCH, x + WIRE // 2, high))
            drawing.text("Metal4.pin", net, x, high - PITCH)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    directory = os.path.dirname(os.path.abspath(gds_path))
    os.makedirs(directory, exist_ok=True)
    layout.write(gds_path, options)
    return gds_path


def draw_region(drawing, region, y0, ring_width, spine_x, spine_points, rules):
    """Draws one region from y0 upwards and returns the top of its ring."""
    strips = [y0]
    y = y0 + TAP
    for row in region.rows:
        down, up = row.channels["down"], row.channels["up"]
        down.y = y + CLEAR
        base = max(y + CLEAR, down.y + down.height + CHANNEL_EDGE) if down.stubs else y + CLEAR
        top = base + row.height
        up.y = top + CHANNEL_EDGE
        y = max(top + CLEAR, up.y + up.height + CHANNEL_EDGE) if up.stubs else top + CLEAR
        strips.append(y)
        y += TAP
        draw_row(drawing, row, base, spine_x, spine_points)
    ring_top = y

    # guard ring and tap strips, the sides cut between the strips
    for strip in strips:
        drawing.tap(0, strip, ring_width, strip + TAP, region.well)
    for low, high in zip(strips, strips[1:]):
        drawing.tap(0, low + TAP, TAP, high, region.well, TAP // 2)
        drawing.tap(ring_width - TAP, low + TAP, ring_width, high, region.well, TAP // 2)
    if region.well == "nwell":
        edge = rules["nwell_over_tap"]
        drawing.box("NWell", (-edge, y0 - edge, ring_width + edge, ring_top + edge))

    # ring to its tie spine at every strip
    x = spine_x[region.tie]
    for strip in strips:
        middle = strip + TAP // 2
        drawing.box("Metal1", (ring_width - TAP, middle - TAP_METAL // 2, x + STACK_PAD // 2, middle + TAP_METAL // 2))
        drawing.via("Metal1", "Via1", "Metal2", x, middle, STACK_PAD)
        drawing.via("Metal2", "Via2", "Metal3", x, middle, STACK_PAD)
        drawing.via("Metal3", "Via3", "Metal4", x, middle, STACK_PAD)
        spine_points[region.tie].append(middle)
    return ring_top


def draw_row(drawing, row, base, spine_x, spine_points):
    """Places a row's devices with their outlines' bottoms at base, then draws its stubs and tracks."""
    import klayout.db as db
    origins = {}
    for device, x in row.placed:
        ox, oy = INNER + x - device.outline[0], base - device.outline[1]
        origins[device.instance["name"]] = (ox, oy)
        drawing.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(device.turn % 4, device.turn >= 4, ox, oy)))
        for layer, (x1, y1, x2, y2) in device.shapes:
            drawing.box(layer, (x1 + ox, y1 + oy, x2 + ox, y2 + oy))

    # one thick-oxide cover over a row of MOS devices
    mos = [(device, x) for device, x in row.placed if device.kind.startswith("sg13_hv_")]
    if mos:
        left = INNER + min(x for _, x in mos)
        right = INNER + max(x + device.width for device, x in mos)
        drawing.box("ThickGateOx", (left, base, right, base + max(device.height for device, _ in mos)))

    # stubs from the device vias to their own tracks
    for side in ("down", "up"):
        channel = row.channels[side]
        for net, x, terminal, device in channel.stubs:
            y_via = origins[device.instance["name"]][1] + terminal.y
            y_track = channel.track_y(net)
            if terminal.level == "Metal1":
                drawing.via("Metal1", "Via1", "Metal2", x, y_via)
                low, high = sorted((y_via, y_track))
                drawing.box("Metal2", (x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2))
            else:
                drawing.box("Metal2", (x - WIRE // 2, y_track - WIRE // 2, x + WIRE // 2, y_via + WIRE // 2))
            drawing.via("Metal2", "Via2", "Metal3", x, y_track)
        for net in channel.tracks:
            low, high = channel.spans[net]
            y_track = channel.track_y(net)
            drawing.box("Metal3", (low - WIRE // 2, y_track - WIRE // 2, high + WIRE // 2, y_track + WIRE // 2))
            if net in spine_x:
                drawing.via("Metal3", "Via3", "Metal4", spine_x[net], y_track)
                spine_points[net].append(y_track)
