# ==============================================================================
# layout.py    Draws an interchange circuit with SG13_dev PCells
# ==============================================================================

import json
import math
import os
import re
from fractions import Fraction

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
    "salicide_block_space": "Sal_b",
    "poly_space":          "Gat_b",
    "nwell_over_tap":      "NW_e1",
    "nwell_to_pactiv":     "NW_d1",
    "nwell_to_ptap":       "NW_f1",
    "thick_oxide_to_activ": "TGO_b",
    "thick_oxide_space":   "TGO_e",
    "latchup_reach":       "LU_a",
    "substrate_tie_reach": "LU_b",
    "top_via_size":        "TV1_a",
    "metal5_over_top_via": "TV1_c",
    "top_metal_over_via":  "TV1_d",
    "top_metal_width":     "TM1_a",
}

# GDS layer and datatype
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "nSD.block":   (7, 21),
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
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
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
LIKE_GAP      = 500     # between two strips, or two MOS under the row's one thick-oxide cover
CHANNEL_EDGE  = 400     # channel edge to its outer tracks
MIN_TRACK     = 1000    # shortest track, for the minimum metal area
REGION_GAP    = 4000    # between the outer edges of two guard rings
SPINE_GAP     = 3000    # guard ring to the first spine
HBT_GAP       = 400     # between HBT unit outlines
ISLAND_GAP    = 600     # MIM bottom plate to the Metal5 island under the top plate's via
SHELF_ROW     = 7000    # channels, clearances and tap strip of a shelf row, as planned
WIDTH_STEP    = 5000    # between the row widths tried
WIDTH_LIMIT   = 400000  # widest row tried
SLACK         = 20      # added to a minimum space, or overlap of joined shapes
LONG_LENGTH   = 40      # um, a single-finger MOS at least this long ...
LONG_RATIO    = 10      # ... and this many times its width is drawn turned
SEARCH_LIMIT  = 100000  # trials of the leg array's centroid search

# leg array
ARRAY_GROUP    = "pleg"  # group of the leg array's units
NAME_PROPERTY  = 1       # GDS property that holds each device's instance name

# spine order
LOGIC_GROUPS   = ("plogic", "nlogic", "pswitch", "pswitchv")
INJECTOR_GROUP = "inj"
LOGIC_GAP      = 1       # empty tracks beside logic nets

# Empty spine places beside logic and quiet spines. A spine runs the height of
# its column, and with one place the CTAT amplifier's first-stage output O1 took
# 9 fF from the decode net beside it, so a TAC code step moved every leg by 2 %.
SPINE_LOGIC_GAP = 3

# Nets that follow VDD (the PMOS gate lines and the drains of the PMOS mirror
# devices under their cascodes) keep their tracks behind a VDD and a VSS track
# in each channel and their spines beside the VDD spine, FOLLOW_GAP spine places
# from any other spine. A supply step reaches an output or a gate line through every
# capacitance between the two kinds of net (architecture section 2.9).
FOLLOW_GAP     = 3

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
        ("LIKE_GAP",   LIKE_GAP,   max(rules["salicide_block_space"], rules["psd_space"], rules["activ_space"],
                                       rules["poly_space"], rules["metal_space"], PITCH - WIRE)),
        ("HBT_GAP",    HBT_GAP,    rules["psd_space"]),
        ("ISLAND_GAP", ISLAND_GAP, rules["metal_space"]),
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
        if instance["group"] == ARRAY_GROUP:
            need(isinstance(instance.get("member"), str) and instance["member"].strip(),
                 f"{where} of the leg array has no member")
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
    """Grid positions (column, row) of each HBT.

    The circuit's own positions ("pos": [row, column]) are used where every HBT
    carries one. Otherwise the core groups are placed in common-centroid order.
    """
    given = [inst.get("pos") for inst in instances]
    if any(pos is not None for pos in given):
        if not all(isinstance(pos, list) and len(pos) == 2 and all(type(v) is int and v >= 0 for v in pos)
                   for pos in given):
            raise LayoutError("every HBT needs a pos [row, column] of two whole numbers once one has it")
        slots = {inst["name"]: (inst["pos"][1], inst["pos"][0]) for inst in instances}
        if len(set(slots.values())) < len(slots):
            raise LayoutError("two HBTs have the same pos")
        return slots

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
# Leg array plan
# ==============================================================================

def natural(name):
    """Sort key that puts OUT2 before OUT10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def array_shape(unit_count, rows):
    """Units in each row of the leg array, mirrored rows equal where the count allows."""
    base, extra = divmod(unit_count, rows)
    counts = [base] * rows
    middle = rows // 2
    if rows % 2 and extra % 2:
        counts[middle] += 1
        extra -= 1
    for row in sorted(range(rows // 2), reverse=True):
        if extra >= 2:
            counts[row] += 1
            counts[rows - 1 - row] += 1
            extra -= 2
    counts[middle] += extra
    return counts


def array_slots(units, dummies):
    """Grid places (row, column) of the leg array's units and dummies.

    Each row holds its share of the units between two dummies, and shorter rows
    are centred, so a column may be a half. A member's units are placed so that
    their sum about the centre is zero: even counts in point-symmetric pairs,
    one odd member on the centre, and the other odd members in pairs of
    mirrored triples found by a bounded search. Units that find no such place
    take, in turn, the free place that keeps their member's sum least, and swaps
    between members follow while they bring the centroids nearer.
    """
    if not units:
        return {}
    members = {}
    for unit in units:
        member = unit.get("member")
        if not (isinstance(member, str) and member.strip()):
            raise LayoutError(f"leg unit {unit.get('name')} has no member")
        members.setdefault(member, []).append(unit["name"])
    if not dummies or len(dummies) % 2:
        raise LayoutError(f"the leg array needs two dummies for each row, the circuit has {len(dummies)}")
    rows = len(dummies) // 2
    counts = array_shape(len(units), rows)

    # doubled coordinates about the centre
    points = [(2 * k - (count - 1), 2 * row - (rows - 1)) for row, count in enumerate(counts) for k in range(count)]

    def rank(point):
        return (-(point[0] ** 2 + point[1] ** 2), point[1], point[0])

    def opposite(point):
        return (-point[0], -point[1])

    def orbit(point):
        return min(point, opposite(point), key=rank)

    free = set(points)
    names = sorted(members, key=natural)
    chosen = {member: [] for member in names}
    odd = [member for member in names if len(members[member]) % 2]
    settled = {member for member in names if member not in odd}

    # the centre
    if (0, 0) in free and odd:
        settled.add(odd[0])
        chosen[odd.pop(0)].append((0, 0))
        free.discard((0, 0))

    # mirrored triples for odd pairs
    couples = list(zip(odd[0::2], odd[1::2]))
    orbits = sorted({orbit(p) for p in free if opposite(p) in free and p != (0, 0)}, key=rank)
    trials = 0

    # Orbits are decided farthest first. The first open one joins a triple or is kept for a pair.
    def search(depth, open_orbits, spare):
        nonlocal trials
        if depth == len(couples):
            return []
        trials += 1
        if trials > SEARCH_LIMIT or not open_orbits:
            return None
        p, rest = open_orbits[0], open_orbits[1:]
        for i, q_orbit in enumerate(rest):
            for q in (q_orbit, opposite(q_orbit)):
                r = (-p[0] - q[0], -p[1] - q[1])
                if orbit(r) not in rest[i + 1:]:
                    continue
                found = search(depth + 1, [o for o in rest if o not in (q_orbit, orbit(r))], spare)
                if found is not None:
                    return [(p, q, r)] + found
                if trials > SEARCH_LIMIT:
                    return None
        return search(depth, rest, spare - 1) if spare > 0 else None

    spare = len(orbits) - 3 * len(couples)
    for (first, second), triple in zip(couples, search(0, orbits, spare) or []):
        chosen[first] += list(triple)
        chosen[second] += [opposite(p) for p in triple]
        free -= set(triple) | {opposite(p) for p in triple}
        settled |= {first, second}

    # point-symmetric pairs
    needs = {member: len(members[member]) - len(chosen[member]) for member in names}
    for point in sorted({orbit(p) for p in free if opposite(p) in free and p != (0, 0)}, key=rank):
        wanting = [member for member in names if member in settled and needs[member] >= 2]
        if not wanting:
            break
        member = max(wanting, key=lambda m: (needs[m], -names.index(m)))
        chosen[member] += [point, opposite(point)]
        free -= {point, opposite(point)}
        needs[member] -= 2

    # the rest in turn
    def pull(member, point):
        total = (sum(p[0] for p in chosen[member]), sum(p[1] for p in chosen[member]))
        return (total[0] + point[0]) ** 2 + (total[1] + point[1]) ** 2

    while any(len(chosen[member]) < len(members[member]) for member in names):
        for member in names:
            if len(chosen[member]) < len(members[member]):
                point = min(free, key=lambda p: (pull(member, p), rank(p)))
                chosen[member].append(point)
                free.discard(point)

    # swaps while they help
    def cost(member, places):
        n = len(places)
        return (sum(p[0] for p in places) ** 2 + sum(p[1] for p in places) ** 2) / (n * n)

    for _ in range(len(points)):
        better = False
        for a, b in ((a, b) for i, a in enumerate(names) for b in names[i + 1:]):
            for i, p in enumerate(chosen[a]):
                for j, q in enumerate(chosen[b]):
                    moved_a = chosen[a][:i] + [q] + chosen[a][i + 1:]
                    moved_b = chosen[b][:j] + [p] + chosen[b][j + 1:]
                    before = cost(a, chosen[a]) + cost(b, chosen[b])
                    if cost(a, moved_a) + cost(b, moved_b) < before - 1e-9:
                        chosen[a], chosen[b] = moved_a, moved_b
                        p, better = q, True
        if not better:
            break

    # rows and columns
    widest = max(counts) + 2
    slots = {}
    for member in names:
        places = sorted(chosen[member], key=lambda p: (p[1], p[0]))
        for name, (x, y) in zip(sorted(members[member], key=natural), places):
            row = (y + rows - 1) // 2
            slots[name] = (row, Fraction(x + widest - 1, 2))
    ordered = sorted((dummy["name"] for dummy in dummies), key=natural)
    for row, count in enumerate(counts):
        left = Fraction(widest - count - 2, 2)
        slots[ordered[2 * row]] = (row, left)
        slots[ordered[2 * row + 1]] = (row, left + count + 1)
    return slots


def guard_band(rules):
    """Inner ring to the outer edge of the p+ ring around an NWell region."""
    space = max(rules["nwell_to_pactiv"], rules["nwell_to_ptap"])
    return rules["nwell_over_tap"] + space + SLACK + TAP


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
R90, R180, M0 = 1, 2, 4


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

    def __init__(self, instance, cell, outline, shapes, terminals, kind, n_active=()):
        self.instance = instance
        self.cell = cell
        self.outline = outline      # (x1, y1, x2, y2)
        self.shapes = shapes        # [(layer, (x1, y1, x2, y2))]
        self.terminals = terminals
        self.kind = kind
        self.n_active = list(n_active)  # boxes of N+ Activ, which a p+ tie must reach
        self.turn = 0

    def transform(self, turn):
        """Turns or mirrors the device about its origin by a KLayout code."""
        self.outline = turned_box(turn, self.outline)
        self.shapes = [(layer, turned_box(turn, box)) for layer, box in self.shapes]
        self.n_active = [turned_box(turn, box) for box in self.n_active]
        for terminal in self.terminals:
            terminal.x, terminal.y = apply(turn, terminal.x, terminal.y)
        self.turn = compose(turn, self.turn)

    def mirror(self):
        """Mirrors the device about the x axis, so its terminals change sides."""
        self.transform(M0)
        for terminal in self.terminals:
            terminal.side = "up" if terminal.side == "down" else "down"

    def turn_over(self):
        """Turns the device by 180 degrees about its origin, so its terminals change sides."""
        self.transform(R180)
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

    def n_active(self, cell):
        """Boxes of the cell's N+ Activ: Activ under neither pSD nor the nSD block."""
        def region(layer):
            return self.db.Region(cell.begin_shapes_rec(self.layer_index[layer]))

        pieces = region("Activ") - region("pSD") - region("nSD.block")
        return sorted((box.left, box.bottom, box.right, box.top) for box in (piece.bbox() for piece in pieces.each()))

    # ---- device kinds ----

    def device(self, instance):
        kind = instance["device"]
        if kind in ("sg13_hv_nmos", "sg13_hv_pmos"):
            return self.mos(instance)
        if kind == "npn13G2":
            return self.npn(instance)
        if kind == "cap_cmim":
            return self.cmim(instance)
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
        device = Device(instance, cell, outline, shapes, terminals, instance["device"], self.n_active(cell))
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
        return Device(instance, cell, outline, shapes, terminals, "npn13G2", self.n_active(cell))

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
        return Device(instance, cell, self.outline(cell), [], terminals, "rppd", self.n_active(cell))

    def stack(self, x, y):
        """Shapes of a via stack from Metal5 down to Metal2, pads centred on (x, y)."""
        shapes = []
        for metal, cut in (("Metal5", "Via4"), ("Metal4", "Via3"), ("Metal3", "Via2")):
            shapes.append((metal, centred(x, y, STACK_PAD)))
            shapes.append((cut, centred(x, y, self.rules["via_size"])))
        shapes.append(("Metal2", centred(x, y, STACK_PAD)))
        return shapes

    def cmim(self, instance):
        rules = self.rules
        params, pins = instance["params"], instance["pins"]
        cell = self.pcell("cmim", {"w": um(params["w_um"]), "l": um(params["l_um"])})
        plate = self.boxes(cell, "Metal5")
        top = self.boxes(cell, "TopMetal1")
        if len(plate) != 1 or len(top) != 1:
            raise LayoutError(f"{instance['name']}: the PCell drew {len(plate)} bottom and {len(top)} top plates")
        plate, top = plate[0], top[0]
        x = (top[0] + top[2]) // 2
        via = rules["top_via_size"]
        shapes = []

        # top plate down to Metal2
        island_low = plate[3] + ISLAND_GAP
        via_y = island_low + rules["metal5_over_top_via"] + via // 2 + SLACK
        half = max(rules["top_metal_width"], via + 2 * rules["top_metal_over_via"]) // 2 + SLACK
        stack_y = via_y + via // 2 + rules["metal_space"] + STACK_PAD // 2
        island = (x - via // 2 - rules["metal5_over_top_via"] - SLACK, island_low,
                  x + via // 2 + rules["metal5_over_top_via"] + SLACK, stack_y + STACK_PAD // 2)
        # The kit's PCell draws a small cap's top plate narrower than TopMetal1 may be, so the tab covers it whole.
        tab_low = top[1] if top[2] - top[0] < 2 * half else top[3] - half
        tab_high = via_y + via // 2 + rules["top_metal_over_via"] + SLACK
        shapes.append(("TopMetal1", (x - half, tab_low, x + half, tab_high)))
        shapes.append(("TopVia1", centred(x, via_y, via)))
        shapes.append(("Metal5", island))
        shapes += self.stack(x, stack_y)
        terminals = [Terminal(pins["p"], x, stack_y, "up", "Metal2", "p")]

        # bottom plate down to Metal2
        low_y = plate[1] - rules["metal_space"] - STACK_PAD // 2
        shapes.append(("Metal5", (x - STACK_PAD // 2, low_y, x + STACK_PAD // 2, plate[1] + SLACK)))
        shapes += self.stack(x, low_y)
        terminals.append(Terminal(pins["m"], x, low_y, "down", "Metal2", "m"))

        outline = union(self.outline(cell), *[box for _, box in shapes])
        return Device(instance, cell, outline, shapes, terminals, "cap_cmim", self.n_active(cell))


# ==============================================================================
# Rows and regions
# ==============================================================================

class Row:
    """Devices side by side, with a channel of tracks below and above.

    A row may carry a shelf, a region of shorter rows right of its devices and
    between its two channels.
    """

    def __init__(self, placed):
        self.placed = placed              # [(device, x of the outline's left edge)]
        self.width = max(x + device.width for device, x in placed) if placed else 0
        self.device_width = self.width
        self.height = max(device.height for device, _ in placed) if placed else 0
        self.channels = {"down": None, "up": None}
        self.shelf = None
        self.joined = False               # its up channel is the next row's down channel, no tap strip between
        self.base = 0

    def n_boxes(self):
        """Each N+ Activ box of the row's devices, from the left of its first outline and from its base."""
        return [(x + box[0] - device.outline[0], box[1] - device.outline[1],
                 x + box[2] - device.outline[0], box[3] - device.outline[1])
                for device, x in self.placed for box in device.n_active]


class Channel:
    """Horizontal Metal3 tracks that the stubs of one side of a row reach."""

    def __init__(self, stubs):
        self.stubs = stubs                # [(net, x, terminal, device)]
        self.tracks = {}                  # net -> track index
        self.spans = {}
        self.count = 0
        self.y = 0
        self.name = ""

    @property
    def height(self):
        return 2 * CHANNEL_EDGE + self.count * PITCH if self.stubs else 0

    def track_y(self, net):
        return self.y + CHANNEL_EDGE + self.tracks[net] * PITCH + PITCH // 2


class Region:
    """Rows inside one guard ring, tied to one net.

    A nested region is a shelf. Its strips end at the outer ring's right side,
    which it shares. An NWell region with a guard net has a second, p+ ring
    around its NWell, band wide, tied to that net. In a region with a reach,
    every N+ Activ lies within reach of a tap strip.
    """

    def __init__(self, name, rows, tie, well, width=None, nested=False, guard=None, band=0, period=0, reach=0):
        self.name = name
        self.rows = rows
        self.tie = tie
        self.well = well                  # "pwell" or "nwell"
        self.width = max((row.width for row in rows), default=0) if width is None else width
        self.nested = nested
        self.guard = guard
        self.band = band if guard else 0
        self.period = period              # rows this far apart get channels of one height
        self.reach = reach                # nm from any N+ Activ to a tap strip at most, or 0
        self.channel_strips = set()       # strips laid inside a channel, tied through the ring's sides
        self.x0 = 0                       # left edge of the outermost ring
        self.strips = []                  # bottom of each tap strip
        self.top = 0                      # top of the inner ring

    @property
    def inner(self):
        return self.band + INNER

    @property
    def ring_width(self):
        return self.width + 2 * self.inner

    def place(self, x0):
        """Sets the ring's left edge, and those of the shelves inside."""
        self.x0 = x0
        for row in self.rows:
            if row.shelf:
                row.shelf.place(x0 + self.inner + row.device_width + CLEAR)

    def all_rows(self):
        """(region, number, row) for every row, shelves included."""
        for number, row in enumerate(self.rows):
            yield self, number, row
            if row.shelf:
                yield from row.shelf.all_rows()


def gap(left, right):
    """Space between two neighbours in a row."""
    like = left.kind == right.kind and left.kind in ("rppd", "sg13_hv_nmos", "sg13_hv_pmos")
    return LIKE_GAP if like else DEVICE_GAP


def pack(sequence, width):
    """Devices in order into rows no wider than width, or one device where it is wider."""
    rows, current, x = [], [], 0
    for device in sequence:
        if current:
            x += gap(current[-1][0], device)
            if x + device.width > width:
                rows.append(Row(current))
                current, x = [], 0
        current.append((device, x))
        x += device.width
    if current:
        rows.append(Row(current))
    return rows


def dummy_owners(groups):
    """Each dummy group ("Gdummy" or "G_dummy") with the group G that it serves."""
    owners = {}
    for name in groups:
        for suffix in ("dummy", "_dummy"):
            if name.endswith(suffix) and name[: -len(suffix)] in groups:
                owners[name] = name[: -len(suffix)]
    return owners


def by_group(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device.instance["group"], []).append(device)
    return groups


def in_order(members):
    return sorted(members, key=lambda device: device.instance.get("order", 0))


def matched_blocks(devices):
    """Devices in group order, each group's dummies split between its two ends."""
    groups = by_group(devices)
    owners = dummy_owners(groups)
    sequence = []
    for name, members in groups.items():
        if name in owners:
            continue
        dummies = [device for other, owner in owners.items() if owner == name for device in groups[other]]
        half = len(dummies) // 2
        sequence += dummies[:half] + in_order(members) + dummies[half:]
    for name, owner in owners.items():
        if owner not in groups:
            sequence += groups[name]
    return sequence


def paired(sequence, devices):
    """The sequence with each device followed by the devices that it alone shares a net with.

    A net on exactly two devices of the whole circuit (a mirror device and its
    cascode, for example) then stays within one short stretch of a channel.
    """
    users = {}
    for device in devices:
        for net in set(device.instance["pins"].values()):
            users.setdefault(net, []).append(device)
    members = {id(device) for device in sequence}
    result, placed = [], set()

    def add(device):
        result.append(device)
        placed.add(id(device))
        for net in sorted(set(device.instance["pins"].values())):
            for partner in users[net]:
                if len(users[net]) == 2 and id(partner) in members and id(partner) not in placed:
                    add(partner)

    for device in sequence:
        if id(device) not in placed:
            add(device)
    return result


def strip_banks(strips):
    """Strips in banks of one width, groups interleaved evenly, their dummies at the two ends of the bank.

    Member i of a group of n sits at (2i + 1) / 2n along the bank, so every group
    keeps its centroid at the middle of the bank. Members at one place go larger
    group first in the first half and last in the second half, so the bank stays
    mirror-symmetric.
    """
    groups = by_group(strips)
    owners = dummy_owners(groups)
    banks = {}
    for name, members in groups.items():
        if name not in owners:
            banks.setdefault(members[0].instance["params"]["w_um"], []).append(name)
    sequence = []
    for names in banks.values():
        spread = []
        for rank, name in enumerate(names):
            members = in_order(groups[name])
            for index, device in enumerate(members):
                place = Fraction(2 * index + 1, 2 * len(members))
                side = -1 if place <= Fraction(1, 2) else 1
                spread.append((place, side * len(members), side * rank, device))
        spread.sort(key=lambda item: item[:3])
        dummies = [device for other, owner in owners.items() if owner in names for device in groups[other]]
        half = len(dummies) // 2
        sequence += dummies[:half] + [item[3] for item in spread] + dummies[half:]
    for name, owner in owners.items():
        if owner not in groups:
            sequence += groups[name]
    return sequence


def chain(sequence):
    """Mirrors devices so that each net shared with an earlier device is reached from the same channel.

    Each device follows the earlier device that it shares most with, the nearest
    on a tie. A net counts less the more terminals it has, so a chain's links
    outweigh a supply, and a strip of an interleaved bank follows the last strip
    of its own chain.
    """
    counts = {}
    for device in sequence:
        for terminal in device.terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1

    def shared(left, right):
        return sum(1 / counts[net] for net in {t.net for t in left.terminals} & {t.net for t in right.terminals})

    def agreement(left, right):
        common = {t.net for t in left.terminals} & {t.net for t in right.terminals}
        return sum(1 / counts[net] for net in common if left.side_of(net) & right.side_of(net))

    for index, right in enumerate(sequence[1:], 1):
        weights = [(shared(left, right), position) for position, left in enumerate(sequence[:index])]
        weight, position = max(weights)
        if weight == 0:
            continue
        left = sequence[position]
        kept = agreement(left, right)
        right.mirror()
        if agreement(left, right) <= kept:
            right.mirror()
    return sequence


def shelved_rows(tall, short, width, region):
    """Rows of tall devices, the last with a shelf of short rows beside it, then the short rows left over.

    A short row is counted as its height and SHELF_ROW more while the shelf is
    filled. The shelf takes rows while they fit beside the tall devices, and
    stops at a device wider than itself.
    """
    rows = pack(tall, width)
    if not rows:
        return pack(short, width)
    row = rows[-1]
    shelf_width = width - row.width - CLEAR - INNER
    taken, height = [], TAP
    if shelf_width > 0:
        for candidate in pack(short, shelf_width):
            height += candidate.height + SHELF_ROW
            if height > row.height or candidate.width > shelf_width:
                break
            taken.append(candidate)
    if taken:
        row.shelf = Region(f"{region.name} shelf", taken, region.tie, region.well, shelf_width, nested=True,
                           reach=region.reach)
        row.width = width
        used = {id(device) for shelf_row in taken for device, _ in shelf_row.placed}
        short = [device for device in short if id(device) not in used]
    return rows + pack(short, width)


def hbt_placements(devices):
    """The unit array as rows of (device, x), columns aligned.

    Rows go in pairs that face one shared channel where their stubs do not
    clash. Call this once, because it turns the devices of the lower rows.
    Returns the rows and the indices of the lower rows of the pairs.
    """
    if not devices:
        return [], []
    slots = hbt_slots([device.instance for device in devices])
    pitch = max(device.width for device in devices) + HBT_GAP
    by_name = {device.instance["name"]: device for device in devices}
    rows = {}
    for name, (column, row) in slots.items():
        rows.setdefault(row, []).append((by_name[name], column * pitch))
    placements = [sorted(rows[row], key=lambda item: item[1]) for row in sorted(rows)]

    # The lower row of a pair is turned by 180 degrees, so that its stubs fall between those of the upper row.
    joined = []
    index = 0
    while index < len(placements) - 1:
        lower, upper = placements[index], placements[index + 1]
        for device, _ in lower:
            device.turn_over()
        stubs = [(t.net, x - device.outline[0] + t.x, t, device)
                 for device, x in lower + upper for t in device.terminals]
        try:
            check_stubs(Channel(stubs), "")
        except LayoutError:
            for device, _ in lower:
                device.turn_over()
            index += 1
            continue
        joined.append(index)
        index += 2
    return placements, joined


def placed_rows(plan):
    """Rows of fixed placements, each listed lower row joined to the row above."""
    placements, joined = plan
    rows = [Row(placed) for placed in placements]
    for index in joined:
        rows[index].joined = True
    return rows


def array_placements(units, dummies, devices):
    """The leg array as rows of (device, x), each unit below its cascodes.

    A unit's cascodes are the other devices on its drain net. Units and dummies
    are mirrored, so that their sources and drains share one channel with the
    cascodes above. Call this once, because it mirrors the devices. Returns the
    rows and the indices of the unit rows, which are joined to the row above.
    """
    if not units:
        return [], []
    slots = array_slots([unit.instance for unit in units], [dummy.instance for dummy in dummies])
    users = {}
    for device in devices:
        for net in set(device.instance["pins"].values()):
            users.setdefault(net, []).append(device)

    def offset(device, net):
        return next(t.x for t in device.terminals if t.net == net and t.pin != "g") - device.outline[0]

    # cascodes of each unit, and the span of a unit with its cascodes
    for device in units + dummies:
        device.mirror()
    stacks, claimed, span = {}, set(), 0
    for device in units:
        name = device.instance["name"]
        drain = device.instance["pins"]["d"]
        cascodes = sorted((other for other in users[drain] if other is not device),
                          key=lambda other: natural(other.instance["name"]))
        if not cascodes:
            raise LayoutError(f"leg unit {name} has no cascode on its drain net {drain}")
        for cascode in cascodes:
            if cascode.kind != device.kind or cascode.instance["pins"]["s"] != drain or id(cascode) in claimed:
                raise LayoutError(f"{cascode.instance['name']} on the drain net {drain} of leg unit {name} "
                                  f"is not a cascode of that unit alone")
            claimed.add(id(cascode))
        shift = offset(device, drain) - offset(cascodes[0], drain)
        stack = sum(cascode.width for cascode in cascodes) + LIKE_GAP * (len(cascodes) - 1)
        stacks[name] = (cascodes, shift)
        span = max(span, max(device.width, shift + stack) - min(0, shift))

    # The pitch covers the widest unit or cascode stack, rounded up to 20 nm so
    # that the half-pitch shift of a short row stays on grid.
    pitch = max([span] + [device.width for device in units + dummies]) + LIKE_GAP
    pitch += -pitch % 20
    count = max(row for row, _ in slots.values()) + 1
    placements = [[] for _ in range(2 * count)]

    for device in units + dummies:
        name = device.instance["name"]
        row, column = slots[name]
        x = int(column * pitch)
        placements[2 * row].append((device, x))
        if device not in units:
            continue

        # cascodes over the unit
        cascodes, shift = stacks[name]
        x += shift
        for cascode in cascodes:
            placements[2 * row + 1].append((cascode, x))
            x += cascode.width + LIKE_GAP
    placements = [sorted(placed, key=lambda item: item[1]) for placed in placements]
    for placed in placements:
        for (left, x1), (right, x2) in zip(placed, placed[1:]):
            if x2 < x1 + left.width + LIKE_GAP:
                raise LayoutError(f"{left.instance['name']} and {right.instance['name']} overlap in the leg array")
    return placements, list(range(0, 2 * count, 2))


# ==============================================================================
# Drawing
# ==============================================================================

class Drawing:
    """The top cell and its shapes, mirrored to mirror - x where mirror is given."""

    def __init__(self, builder, top, mirror=None):
        self.builder = builder
        self.top = top
        self.mirror = mirror

    def box(self, layer, box):
        x1, y1, x2, y2 = box
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box {box}")
        if self.mirror is not None:
            x1, x2 = self.mirror - x2, self.mirror - x1
        self.top.shapes(self.builder.layer_index[layer]).insert(self.builder.db.Box(x1, y1, x2, y2))

    def place(self, cell, turn, x, y, name):
        db = self.builder.db
        trans = db.Trans(turn % 4, turn >= 4, x, y)
        if self.mirror is not None:
            trans = db.Trans(2, True, self.mirror, 0) * trans
        properties = self.builder.layout.properties_id([[NAME_PROPERTY, name]])
        self.top.insert(db.CellInstArray(cell.cell_index(), trans), properties)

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


def assign_tracks(channel, spine_x, logic=(), follow=(), shields=(), kicked=()):
    """Left-edge assignment: nets whose spans do not overlap share a track.

    The nets in logic get tracks of their own beyond the others, LOGIC_GAP empty
    tracks away, so that a switched net never runs beside an analog one. The nets
    in follow get the first tracks. Where the channel holds other nets too, a
    track of each net of shields (VDD beside the nets that follow it, then VSS
    beside the others), each with a spine in spine_x, runs across the channel
    between the two kinds, so that no net that follows VDD runs beside one that
    does not. The nets of follow that are also in kicked (a line that a switch
    charges, PCT) lie between the VDD and VSS tracks, away from the other lines.
    """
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
    shields = [net for net in shields if net in spine_x]
    following = {net for net in spans if net in follow and net not in logic}
    others = [net for net in spans if net not in following and net not in shields]
    walls = shields if following and others else []
    if walls:
        # each from the channel's first stub to its own spine, where it ends; a
        # track that runs on to a spine further out is not walled beyond it
        first_x = min(low for low, _ in spans.values())
        for net in walls:
            spans[net] = (first_x, max(spans.get(net, (0, spine_x[net]))[1], spine_x[net]))
    lines = {net for net in following if net not in kicked}
    struck = following - lines
    if walls:
        groups = [lines, {walls[0]}, struck] + [{net} for net in walls[1:]]
    else:
        groups = [lines, struck]
    groups += [{net for net in spans if net not in following and net not in logic
                and net not in walls},
               {net for net in spans if net in logic and net not in following}]
    ends, first = [], 0
    for number, members in enumerate(groups):
        chosen = sorted((item for item in spans.items() if item[0] in members),
                        key=lambda item: (item[1][0], item[0]))
        if number == len(groups) - 1 and chosen and ends:
            ends += [None] * LOGIC_GAP
        if number and chosen:
            # each group starts on a track of its own
            first = len(ends)
        for net, (low, high) in chosen:
            for index in range(first, len(ends)):
                if ends[index] is not None and ends[index] + WIRE + PITCH <= low:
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


# ==============================================================================
# Floorplan
# ==============================================================================

class Contents:
    """The devices of each region in drawing order, ready to be packed at any row width."""

    def __init__(self, devices, substrate, nwell, band=0, reach=0):
        self.substrate = substrate
        self.nwell = nwell
        self.band = band
        self.reach = reach
        kinds = {}
        for device in devices:
            kinds.setdefault(device.kind, []).append(device)
        nmos, pmos = kinds.get("sg13_hv_nmos", []), kinds.get("sg13_hv_pmos", [])
        self.hbts = kinds.get("npn13G2", [])
        self.hbt_placements = hbt_placements(self.hbts)

        # leg array devices
        owners = dummy_owners(by_group(pmos))
        units = [d for d in pmos if d.instance["group"] == ARRAY_GROUP]
        dummies = [d for d in pmos if units and owners.get(d.instance["group"]) == ARRAY_GROUP]
        self.array_placements = array_placements(units, dummies, devices)
        placed = {id(device) for row in self.array_placements[0] for device, _ in row}
        pmos = [d for d in pmos if id(d) not in placed]
        self.core_tall = chain(matched_blocks([d for d in nmos if is_long(d.instance)]))
        self.core_short = logic_last(
            chain(strip_banks(kinds.get("rppd", [])) + matched_blocks(kinds.get("cap_cmim", [])))
            + paired(matched_blocks([d for d in nmos if not is_long(d.instance)]), devices))
        self.leg_tall = chain(matched_blocks([d for d in pmos if is_long(d.instance)]))
        self.leg_short = logic_last(
            paired(matched_blocks([d for d in pmos if not is_long(d.instance)]), devices))
        self.names = [name for name, present in (("hbt", self.hbts), ("core", self.core_tall + self.core_short),
                                                 ("leg", self.leg_tall + self.leg_short), ("array", placed)) if present]
        self.logic, self.quiet = spine_classes(devices)
        self.follow = follow_nets(devices, nwell, self.logic) - self.quiet if nwell else set()
        self.kicked = self.follow & switched_nets(devices)
        self.hbt_width = max((row.width for row in placed_rows(self.hbt_placements)), default=0)
        self.array_width = max((row.width for row in placed_rows(self.array_placements)), default=0)
        self.widest = max((d.width for d in devices if d.kind != "npn13G2" and id(d) not in placed), default=0)

    def region(self, name, width):
        if name == "hbt":
            return Region("hbt", placed_rows(self.hbt_placements), self.substrate, "pwell", reach=self.reach)
        if name == "array":
            return Region("array", placed_rows(self.array_placements), self.nwell, "nwell",
                          guard=self.substrate, band=self.band, period=2)
        if name == "core":
            region = Region("core", [], self.substrate, "pwell", reach=self.reach)
            region.rows = shelved_rows(self.core_tall, self.core_short, width, region)
        else:
            region = Region("leg", [], self.nwell, "nwell", guard=self.substrate, band=self.band)
            region.rows = shelved_rows(self.leg_tall, self.leg_short, width, region)
        region.width = max(row.width for row in region.rows)
        return region


def logic_last(sequence):
    """The sequence with the logic devices moved to its end, which lies next to the
    spines, so that their tracks are short and cross few analog stubs."""
    return ([d for d in sequence if d.instance["group"] not in LOGIC_GROUPS]
            + [d for d in sequence if d.instance["group"] in LOGIC_GROUPS])


def follow_nets(devices, nwell, logic=()):
    """Nets that follow the PMOS supply nwell: the gates of the PMOS devices whose
    source is nwell, and the drains of those devices that feed the source of
    another PMOS (a mirror device under its cascode), other than logic."""
    pmos = [device for device in devices if device.kind == "sg13_hv_pmos"
            and device.instance["group"] not in LOGIC_GROUPS]
    sources = {device.instance["pins"]["s"] for device in pmos}
    found = set()
    for device in pmos:
        pins = device.instance["pins"]
        if pins["s"] == nwell:
            found.add(pins["g"])
            if pins["d"] in sources and pins["d"] != nwell:
                found.add(pins["d"])
    return found - set(logic) - {nwell}


def switched_nets(devices):
    """Every net on a pin of a logic device or switch."""
    return {net for device in devices if device.instance["group"] in LOGIC_GROUPS
            for net in device.instance["pins"].values()}


def spine_classes(devices):
    """Nets that logic drives or that drive logic from outside, and the sensitive nets:
    the detector nets on the injector gates and the inputs of logic gates that an
    analog node drives.

    A detector or sense net next to a switched wire picks up a swing of a volt or
    more through the wire capacitance, so spines and tracks keep them apart.
    """
    driven = {device.instance["pins"]["d"] for device in devices
              if device.instance["group"] in LOGIC_GROUPS}
    inputs = {device.instance["pins"]["g"] for device in devices
              if device.instance["group"] in LOGIC_GROUPS}
    analog = {net for device in devices if device.instance["group"] not in LOGIC_GROUPS
              for net in device.instance["pins"].values()}
    gates = {device.instance["pins"]["g"] for device in devices
             if device.instance["group"] == INJECTOR_GROUP}
    sensed = {net for net in inputs - driven if net in analog}
    quiet = gates | sensed
    logic = (driven | inputs) - quiet - {"VDD", "VSS"}
    return logic, quiet


def spine_order(nets, logic, quiet, supplies, follow=(), first=None, kicked=()):
    """nets with the logic nets first and the quiet nets last, or next to the supplies
    where the group holds them, and the nets that follow VDD beside the supplies
    (first says whether the supplies lead the group), else at the group's start,
    those of them in kicked last."""
    ahead = [net for net in nets if net in follow and net not in supplies]
    ahead = sorted(ahead, key=lambda net: net in kicked)
    nets = [net for net in nets if net not in ahead]
    if any(net in supplies for net in nets):
        ties = [net for net in nets if net in supplies]
        rest = [net for net in nets if net not in supplies and net not in quiet]
        calm = [net for net in nets if net in quiet]
        lead = nets[0] in supplies if first is None else first
        return ties + ahead + calm + rest if lead else rest + calm + ahead + ties
    return (ahead + [net for net in nets if net in logic]
            + [net for net in nets if net not in logic and net not in quiet]
            + [net for net in nets if net in quiet])


class Column:
    """Regions stacked from the bottom up, each row routed to spines at the column's right."""

    def __init__(self, regions, nwell_edge):
        self.regions = regions
        self.width = max((region.ring_width for region in regions), default=0) + nwell_edge
        self.spines = []
        self.spine_x = {}
        self.points = {}
        self.top = 0

    def rows(self):
        for region in self.regions:
            yield from region.all_rows()

    def channels(self):
        found = {}
        for _, _, row in self.rows():
            for channel in row.channels.values():
                found.setdefault(id(channel), channel)
        return list(found.values())


class Plan:
    """Two columns with their spines between them, the right-hand column drawn mirrored.

    The right-hand column's local x becomes mirror - x. Its spines lie right of
    those of the left-hand column, and a net that both columns reach shares one
    spine in the middle, unless it is listed in jumpers. Such a net has a spine
    on each side and a Metal3 jumper between them above both columns.
    """

    def __init__(self, columns, ports, jumpers, mirror, right_edge):
        self.columns = columns
        self.ports = ports
        self.jumpers = jumpers
        self.mirror = mirror
        self.width = right_edge
        self.top = max(column.top for column in columns)
        self.height = self.top + (len(jumpers) + 1) * PITCH if jumpers else self.top
        self.area = self.width * self.height

    def spine(self, column, net):
        """The global x of a column's spine."""
        x = column.spine_x[net]
        return x if column is self.columns[0] else self.mirror - x

    def clashes(self):
        """Nets of the left-hand column whose tracks run into a track of the right-hand column."""
        left, right = self.columns
        shared = set(left.spine_x) & set(right.spine_x)
        tracks = []
        for column in (left, right):
            tracks.append([(channel.track_y(net), self.spine(column, net), net)
                           for channel in column.channels() for net in channel.tracks if net in shared])
        found = set()
        for y1, x1, net1 in tracks[0]:
            for y2, x2, net2 in tracks[1]:
                # Two tracks of one net meet at their spine, where only an exact overlap is clean.
                if net1 == net2 and (y1 == y2 or x2 != x1):
                    continue
                if abs(y1 - y2) < PITCH and x2 - x1 < PITCH:
                    found.add(net1)
        return found


def plan(contents, left_names, right_names, left_width, right_width, ports, nwell_edge, jumpers=()):
    """Packs, routes and stacks the regions of both columns, without drawing."""
    columns = []
    for names, width in ((left_names, left_width), (right_names, right_width)):
        regions = [contents.region(name, width) for name in names]
        for region in regions:
            region.place(0)
        columns.append(Column(regions, nwell_edge))
    left, right = columns

    # channels and the places where each net is reached
    seen = {}
    for column in columns:
        previous = {}
        for owner, number, row in column.rows():
            content = owner.x0 + owner.inner
            for side in ("down", "up"):
                stubs = [(t.net, content + x - device.outline[0] + t.x, t, device)
                         for device, x in row.placed for t in device.terminals if t.side == side]
                below = previous.get(id(owner))
                if side == "down" and below and below.joined:
                    channel = below.channels["up"]
                    channel.stubs += stubs
                else:
                    channel = Channel(stubs)
                    channel.name = f"{owner.name} row {number} {side}"
                row.channels[side] = channel
                for net, *_ in stubs:
                    seen.setdefault(net, set()).add(channel.name)
            previous[id(owner)] = row
        for channel in column.channels():
            check_stubs(channel, channel.name)

    # spines for supplies, ports and nets reached in more than one place
    needed = []
    for net in [contents.substrate, contents.nwell] + list(ports):
        if net and net not in needed:
            needed.append(net)
    needed += sorted(net for net, places in seen.items() if len(places) > 1 and net not in needed)
    used = []
    for column in columns:
        used.append({net for channel in column.channels() for net, *_ in channel.stubs})
        used[-1] |= {region.tie for region in column.regions}
        used[-1] |= {region.guard for region in column.regions if region.guard}
    for port in ports:
        if not any(port in nets for nets in used):
            used[0].add(port)

    # spines left, shared, then right
    # A tie never shares a spine, so the Metal1 from its strips stays on its own side.
    ties = {net for column in columns for region in column.regions for net in (region.tie, region.guard) if net}
    both = [net for net in needed if net in used[0] and net in used[1]]
    middle = [net for net in both if net not in ties and net not in jumpers]
    jumpers = [net for net in both if net not in middle]
    supplies = {contents.substrate, contents.nwell}
    left_only = [net for net in needed if net in used[0] and net not in middle]
    right_only = [net for net in reversed(needed) if net in used[1] and net not in middle]
    follow = contents.follow
    kicked = contents.kicked
    order = (spine_order(left_only, contents.logic, contents.quiet, supplies, follow, True, kicked)
             + spine_order(middle, contents.logic, contents.quiet, set(), follow, None, kicked)
             + spine_order(right_only, contents.logic, contents.quiet, supplies, follow, False,
                           kicked))

    # SPINE_LOGIC_GAP empty places on each side of every run of logic spines and
    # beside every quiet spine, and FOLLOW_GAP places between a spine that follows
    # VDD (or VDD itself), a kicked one and any other
    def following(net):
        return net in follow or net == contents.nwell

    def kind(net):
        return "kicked" if net in contents.kicked else ("follow" if following(net) else "other")

    spaced = []
    for net in order:
        switched = net in contents.logic
        if spaced and spaced[-1] is not None:
            if kind(net) != kind(spaced[-1]):
                spaced += [None] * FOLLOW_GAP
            elif ((spaced[-1] in contents.logic) != switched
                  or net in contents.quiet or spaced[-1] in contents.quiet):
                spaced += [None] * SPINE_LOGIC_GAP
        spaced.append(net)
    x = {}
    for index, net in enumerate(spaced):
        if net is not None:
            x.setdefault(net, []).append(left.width + SPINE_GAP + index * PITCH + WIRE // 2)
    order = spaced
    last = left.width + SPINE_GAP + (len(order) - 1) * PITCH + WIRE // 2
    left.spines = [net for net in needed if net in used[0]]
    left.spine_x = {net: x[net][0] for net in left.spines}
    if right.regions:
        mirror = last + WIRE // 2 + SPINE_GAP + right.width
        right.spines = [net for net in needed if net in used[1]]
        right.spine_x = {net: mirror - x[net][-1] for net in right.spines}
        right_edge = mirror + right.width - max(region.ring_width for region in right.regions)
    else:
        mirror, right_edge = None, last + WIRE // 2

    # tracks, then rows and regions from the bottom up
    for column in columns:
        for channel in column.channels():
            assign_tracks(channel, column.spine_x, contents.logic, follow,
                          (contents.nwell, contents.substrate), contents.kicked)
        for region in column.regions:
            even_channels(region)
        y = 0
        for region in column.regions:
            y = stack_rows(region, y) + REGION_GAP
        column.top = y - REGION_GAP if column.regions else 0
    # jumpers of logic nets above the others, LOGIC_GAP places apart
    analog = [net for net in jumpers if net not in contents.logic]
    switched = [net for net in jumpers if net in contents.logic]
    jumpers = analog + ([None] * LOGIC_GAP if analog and switched else []) + switched
    return Plan(columns, ports, jumpers, mirror, right_edge)


def choose_plan(contents, ports, nwell_edge):
    """The plan of least area over row widths and the regions' sides.

    The HBT array stays on the left, and the regions beside it on that side are
    packed at its width. A single column is tried as well. Where tracks of the
    two columns clash in the middle, the left-hand net is given a jumper and the
    plan is made again.
    """
    first = max(WIDTH_STEP, math.ceil(contents.widest / WIDTH_STEP) * WIDTH_STEP)
    widths = list(range(first, WIDTH_LIMIT + 1, WIDTH_STEP))
    names = contents.names
    options = [(names, [], width, 0) for width in sorted({max(width, contents.hbt_width) for width in widths})]
    if "hbt" in names and len(names) > 1:
        others = [name for name in names if name != "hbt"]
        for mask in range(1, 2 ** len(others)):
            right = [name for index, name in enumerate(others) if mask >> index & 1]
            left = ["hbt"] + [name for name in others if name not in right]
            left_width = max(contents.hbt_width, contents.widest, contents.array_width if "array" in left else 0)
            options += [(left, right, left_width, width) for width in widths]
    plans = []
    for option in options:
        jumpers = set()
        while True:
            candidate = plan(contents, *option, ports, nwell_edge, jumpers)
            clashes = candidate.clashes() - jumpers
            if not clashes:
                break
            jumpers |= clashes
        plans.append(candidate)
    return least(plans)


def least(plans):
    """The plan of least area, then the one nearest to square, then the first."""
    return min(enumerate(plans), key=lambda item: (item[1].area, abs(item[1].width - item[1].height), item[0]))[1]


def even_channels(region):
    """Gives the channels of rows a period apart the same count of tracks, so those rows keep one pitch."""
    for phase in range(region.period):
        rows = region.rows[phase::region.period]
        for side in ("down", "up"):
            most = max(row.channels[side].count for row in rows)
            for row in rows:
                row.channels[side].count = most


def bays(rows):
    """Runs of rows between two tap strips: a row joined to the next shares its run."""
    runs, current = [], []
    for row in rows:
        current.append(row)
        if not row.joined:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def stack_bay(rows, y):
    """Places a run of rows above a strip whose top is y; returns the bottom of the strip that closes it."""
    for index, row in enumerate(rows):
        down, up = row.channels["down"], row.channels["up"]
        if index:
            row.base = down.y + down.height + CHANNEL_EDGE
        else:
            down.y = y + CLEAR
            row.base = max(y + CLEAR, down.y + down.height + CHANNEL_EDGE) if down.stubs else y + CLEAR
        top = row.base + row.height
        if row.shelf:
            top = max(top, stack_rows(row.shelf, down.y + down.height))
        up.y = top + CHANNEL_EDGE
    up = rows[-1].channels["up"]
    top = up.y - CHANNEL_EDGE
    return max(top + CLEAR, up.y + up.height + CHANNEL_EDGE) if up.stubs else top + CLEAR


def channel_strips(rows, under, over):
    """Bottoms of the strips laid in a run's outer channels, or None where not laid.

    With under, a strip lies in the first row's down channel CLEAR below the
    row, and with over, one in the last row's up channel CLEAR above it, where
    those channels have tracks. A channel with tracks is at least 1400 nm high,
    so the strip stays clear of the strip below or above the channel, and no
    row or track moves.
    """
    first, last = rows[0], rows[-1]
    under_y = first.base - CLEAR - TAP if under and first.channels["down"].stubs else None
    over_y = last.channels["up"].y - CHANNEL_EDGE + CLEAR if over and last.channels["up"].stubs else None
    return under_y, over_y


def far_rows(region, rows, low, high):
    """Rows of a run with N+ Activ further than the region's reach from every tap of its ring.

    The strip below has its top at low and the one above its bottom at high.
    Both span the ring's width and its sides span the height between them, so
    a point inside is further than the reach from all four only inside the
    ring's inner box shrunk by the reach on each side. Taps of other rings
    are not counted.
    """
    reach = region.reach
    left = region.band + TAP + reach - region.inner
    right = region.ring_width - region.band - TAP - reach - region.inner
    return [row for row in rows
            if any(x2 > left and x1 < right and row.base + y2 > low + reach and row.base + y1 < high - reach
                   for x1, y1, x2, y2 in row.n_boxes())]


def stack_rows(region, y0):
    """Places the channels, rows, shelves and tap strips of a region from y0 up; returns its top.

    In a region with a reach, a run of rows whose N+ Activ would lie further
    than that from every tap of its ring gets a strip in the channel under its
    first row, over its last row, or both, the first of these that brings
    every N+ Activ within reach.
    """
    y0 += region.band
    strips = [y0]
    region.channel_strips = set()
    y = y0 + TAP
    options = ((False, False), (True, False), (False, True), (True, True)) if region.reach else ((False, False),)
    for rows in bays(region.rows):
        closing = stack_bay(rows, y)
        for under, over in options:
            under_y, over_y = channel_strips(rows, under, over)
            low = y if under_y is None else under_y + TAP
            high = closing if over_y is None else over_y
            far = far_rows(region, rows, low, high) if region.reach else []
            if not far:
                break
        else:
            names = ", ".join(device.instance["name"] for device, _ in far[0].placed[:3])
            raise LayoutError(f"{region.name}: the N+ Activ of the row of {names} lies further than "
                              f"{region.reach / 1000:g} um from every tap strip")
        laid = [strip for strip in (under_y, over_y) if strip is not None]
        region.channel_strips.update(laid)
        strips += laid + [closing]
        y = closing + TAP
    region.strips = strips
    region.top = y
    return y + region.band


# ==============================================================================
# Build
# ==============================================================================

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

    devices = [builder.device(instance) for instance in circuit["instances"]]
    contents = Contents(devices, substrate, nwell, guard_band(rules), rules["substrate_tie_reach"])
    if "core" in contents.names and substrate is None:
        raise LayoutError(f"{circuit_path}: no NMOS, rppd or HBT names the substrate net of the core region")
    if "array" in contents.names and substrate is None:
        raise LayoutError(f"{circuit_path}: no NMOS, rppd or HBT names the substrate net of the leg array's p+ ring")
    chosen = choose_plan(contents, circuit["ports"], rules["nwell_over_tap"])
    draw_plan(builder, top, chosen, rules)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    directory = os.path.dirname(os.path.abspath(gds_path))
    os.makedirs(directory, exist_ok=True)
    layout.write(gds_path, options)
    return gds_path


def array_centroids(gds_path, circuit_path):
    """Centroid offset in um (x, y) of each member of the leg array in a drawn GDS.

    Devices are found by the instance name that each carries as a property.
    Offsets are taken from the middle of the box around all units and dummies.
    """
    import klayout.db as db

    circuit = read_circuit(circuit_path)
    instances = circuit["instances"]
    owners = dummy_owners({instance["group"]: None for instance in instances})
    members = {inst["name"]: inst["member"] for inst in instances if inst["group"] == ARRAY_GROUP}
    dummies = {inst["name"] for inst in instances if owners.get(inst["group"]) == ARRAY_GROUP}
    if not members:
        raise LayoutError(f"{circuit_path}: the circuit has no leg array")
    if not os.path.isfile(gds_path):
        raise LayoutError(f"{gds_path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LayoutError(f"{gds_path}: cannot read the GDS ({error})") from None
    top = layout.top_cell()
    boxes = {}
    for instance in top.each_inst() if top else []:
        name = instance.property(NAME_PROPERTY)
        if name in members or name in dummies:
            boxes[name] = instance.bbox()
    missing = sorted((set(members) | dummies) - set(boxes), key=natural)
    if missing:
        raise LayoutError(f"{gds_path}: no drawn device for {', '.join(missing[:5])}")

    whole = db.Box()
    for box in boxes.values():
        whole += box
    centre = whole.center()
    offsets = {}
    for member in sorted(set(members.values()), key=natural):
        points = [boxes[name].center() for name, owner in members.items() if owner == member]
        offsets[member] = (layout.dbu * (sum(p.x for p in points) / len(points) - centre.x),
                           layout.dbu * (sum(p.y for p in points) / len(points) - centre.y))
    return offsets


def centroid_table(offsets):
    """Lines of a table of centroid offsets."""
    lines = [f"{'member':<10} {'dx (um)':>9} {'dy (um)':>9}"]
    lines += [f"{member:<10} {dx:9.3f} {dy:9.3f}" for member, (dx, dy) in offsets.items()]
    return lines


def draw_plan(builder, top, chosen, rules):
    """Draws both columns, then the spines, jumpers and port labels."""
    left, right = chosen.columns
    for column, mirror in ((left, None), (right, chosen.mirror)):
        drawing = Drawing(builder, top, mirror)
        column.points = {net: [] for net in column.spines}
        for region in column.regions:
            draw_region(drawing, region, column.spine_x, column.points, rules)

    # jumpers above both columns
    drawing = Drawing(builder, top)
    jumper_y = {}
    for index, net in enumerate(chosen.jumpers):
        if net is None:
            continue
        y = chosen.top + (index + 1) * PITCH
        jumper_y[net] = y
        x1, x2 = chosen.spine(left, net), chosen.spine(right, net)
        drawing.box("Metal3", (x1 - WIRE // 2, y - WIRE // 2, x2 + WIRE // 2, y + WIRE // 2))
        drawing.via("Metal3", "Via3", "Metal4", x1, y)
        drawing.via("Metal3", "Via3", "Metal4", x2, y)

    # spines, one for a net that both columns share
    spines = {}
    for column in (left, right):
        for net in column.spines:
            points = spines.setdefault((net, chosen.spine(column, net)), [])
            points += column.points[net] + ([jumper_y[net]] if net in jumper_y else [])

    # each port labelled once, at the top of its leftmost spine
    labelled = set()
    for (net, x), points in sorted(spines.items(), key=lambda item: item[0][1]):
        low = min(points, default=0) - WIRE // 2
        high = max(points, default=0) + WIRE // 2
        if high - low < 4 * PITCH:
            high = low + 4 * PITCH
        drawing.box("Metal4", (x - WIRE // 2, low, x + WIRE // 2, high))
        if net in chosen.ports and net not in labelled:
            labelled.add(net)
            drawing.box("Metal4.pin", (x - WIRE // 2, high - 2 * PITCH, x + WIRE // 2, high))
            drawing.text("Metal4.pin", net, x, high - PITCH)


def draw_region(drawing, region, spine_x, spine_points, rules):
    """Draws the rows, shelves, tap strips and ring of a region placed by stack_rows."""
    origins = {}
    for row in region.rows:
        origins.update(draw_row(drawing, row, region.x0 + region.inner))
        if row.shelf:
            draw_region(drawing, row.shelf, spine_x, spine_points, rules)
    channels = {}
    for row in region.rows:
        for channel in row.channels.values():
            channels.setdefault(id(channel), channel)
    for channel in channels.values():
        draw_channel(drawing, channel, origins, spine_x, spine_points)

    # guard ring and tap strips, the sides cut between the strips
    left, right = region.x0 + region.band, region.x0 + region.ring_width - region.band
    strips = region.strips
    for strip in strips:
        drawing.tap(left, strip, right - TAP if region.nested else right, strip + TAP, region.well)
    for low, high in zip(strips, strips[1:]):
        drawing.tap(left, low + TAP, left + TAP, high, region.well, TAP // 2)
        if not region.nested:
            drawing.tap(right - TAP, low + TAP, right, high, region.well, TAP // 2)
    if region.well == "nwell" and not region.nested:
        edge = rules["nwell_over_tap"]
        drawing.box("NWell", (left - edge, strips[0] - edge, right + edge, region.top + edge))

    # every strip to its tie spine
    # A strip inside a channel is tied through the ring's sides alone, since a
    # via stack at its spine would meet the channel's tracks that cross there.
    x = spine_x[region.tie]
    for strip in strips:
        if strip in region.channel_strips:
            continue
        middle = strip + TAP // 2
        # A p+ ring lies between the strips and the spine, so they cross it on Metal2.
        if region.guard:
            drawing.via("Metal1", "Via1", "Metal2", right - TAP // 2, middle)
            drawing.box("Metal2", (right - TAP // 2 - WIRE // 2, middle - WIRE // 2, x + STACK_PAD // 2, middle + WIRE // 2))
        else:
            drawing.box("Metal1", (right - TAP, middle - TAP_METAL // 2, x + STACK_PAD // 2, middle + TAP_METAL // 2))
            drawing.via("Metal1", "Via1", "Metal2", x, middle, STACK_PAD)
        drawing.via("Metal2", "Via2", "Metal3", x, middle, STACK_PAD)
        drawing.via("Metal3", "Via3", "Metal4", x, middle, STACK_PAD)
        spine_points[region.tie].append(middle)
    if region.guard:
        draw_guard(drawing, region, spine_x[region.guard], spine_points[region.guard])


def draw_guard(drawing, region, x, points):
    """The p+ ring around a region's NWell, tied to its spine at x at the bottom and the top."""
    left, right = region.x0, region.x0 + region.ring_width
    bottom, top = region.strips[0] - region.band, region.top + region.band
    drawing.tap(left, bottom, right, bottom + TAP, "pwell")
    drawing.tap(left, top - TAP, right, top, "pwell")
    drawing.tap(left, bottom + TAP, left + TAP, top - TAP, "pwell", TAP // 2)
    drawing.tap(right - TAP, bottom + TAP, right, top - TAP, "pwell", TAP // 2)
    for middle in (bottom + TAP // 2, top - TAP // 2):
        drawing.box("Metal1", (right - TAP, middle - TAP_METAL // 2, x + STACK_PAD // 2, middle + TAP_METAL // 2))
        drawing.via("Metal1", "Via1", "Metal2", x, middle, STACK_PAD)
        drawing.via("Metal2", "Via2", "Metal3", x, middle, STACK_PAD)
        drawing.via("Metal3", "Via3", "Metal4", x, middle, STACK_PAD)
        points.append(middle)


def draw_row(drawing, row, content_x):
    """Places a row's devices with their outlines' bottoms at its base; returns their origins by name."""
    origins = {}
    for device, x in row.placed:
        ox, oy = content_x + x - device.outline[0], row.base - device.outline[1]
        origins[device.instance["name"]] = (ox, oy)
        drawing.place(device.cell, device.turn, ox, oy, device.instance["name"])
        for layer, (x1, y1, x2, y2) in device.shapes:
            drawing.box(layer, (x1 + ox, y1 + oy, x2 + ox, y2 + oy))

    # one thick-oxide cover over a row of MOS devices
    mos = [(device, x) for device, x in row.placed if device.kind.startswith("sg13_hv_")]
    if mos:
        left = content_x + min(x for _, x in mos)
        right = content_x + max(x + device.width for device, x in mos)
        drawing.box("ThickGateOx", (left, row.base, right, row.base + max(device.height for device, _ in mos)))
    return origins


def draw_channel(drawing, channel, origins, spine_x, spine_points):
    """Stubs from the device vias to their tracks, the tracks, and their vias to the spines."""
    for net, x, terminal, device in channel.stubs:
        y_via = origins[device.instance["name"]][1] + terminal.y
        y_track = channel.track_y(net)
        if terminal.level == "Metal1":
            drawing.via("Metal1", "Via1", "Metal2", x, y_via)
        low, high = sorted((y_via, y_track))
        drawing.box("Metal2", (x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2))
        drawing.via("Metal2", "Via2", "Metal3", x, y_track)
    for net in channel.tracks:
        low, high = channel.spans[net]
        y_track = channel.track_y(net)
        drawing.box("Metal3", (low - WIRE // 2, y_track - WIRE // 2, high + WIRE // 2, y_track + WIRE // 2))
        if net in spine_x:
            drawing.via("Metal3", "Via3", "Metal4", spine_x[net], y_track)
            spine_points[net].append(y_track)
