# ==============================================================================
# rings.py    Guard-ring and substrate-tie check of a drawn block
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from jolt_bias import JoltError, kit
from jolt_bias.layout import LayoutError, load_rules, read_circuit as read_layout_circuit


class RingError(JoltError):
    """A GDS or circuit that the check cannot read, or files that do not match."""


# ==============================================================================
# Layers and regions
# ==============================================================================

# GDS layer and datatype
LAYERS = {
    "Activ":   (1, 0),
    "pSD":     (14, 0),
    "nSD.block": (7, 21),
    "NWell":   (31, 0),
    "PWell.block": (46, 21),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "Via3":    (49, 0),
    "Metal4":  (50, 0),
}
LABEL_LAYERS  = ((50, 2), (50, 25))     # Metal4.pin and Metal4.text
LABEL_METAL   = "Metal4"
CONDUCTORS    = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
NAME_PROPERTY = 1                       # GDS property that holds each device's instance name

ARRAY_GROUPS    = ("pleg", "pleg_dummy")

# The reach of a p+ tie is taken as a polygon of this many corners on the
# circle of the kit's LU.b distance, which lies inside the circle, so that no
# part further than that distance is counted as reached.
DISC_CORNERS    = 64
FAR_SHOWN       = 3         # far parts named in a failure


def in_hbt_array(instance):
    return instance["region"] == "hbt"


def in_core(instance):
    return instance["region"] == "core"


def in_leg_array(instance):
    return instance["region"] == "leg" and (instance["group"] in ARRAY_GROUPS or bool(instance.get("member")))


def in_other_pmos(instance):
    return instance["region"] == "leg" and not in_leg_array(instance)


# rings of each region, innermost first, as (tap, supply label)
REGIONS = (
    # region         devices          rings
    ("HBT array",   in_hbt_array,    (("p+", "VSS"),)),
    ("core",        in_core,         (("p+", "VSS"),)),
    ("leg array",   in_leg_array,    (("n+", "VDD"), ("p+", "VSS"))),
    ("other PMOS",  in_other_pmos,   (("n+", "VDD"), ("p+", "VSS"))),
)


# ==============================================================================
# Inputs
# ==============================================================================

def one_line(text):
    return " ".join(str(text).split())


def natural(name):
    """Sort key that puts XM2 before XM10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def read_circuit(path):
    """The circuit, read and checked as the layout generator reads it."""
    try:
        return read_layout_circuit(path)
    except LayoutError as error:
        raise RingError(one_line(error)) from None


def read_gds(path, top_name):
    """The layout of a GDS and its one top cell, which must be named top_name."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise RingError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: cannot read the GDS ({one_line(error)})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].name != top_name:
        raise RingError(f"{path}: the top cell is {tops[0].name}, the circuit is {top_name}")
    return layout, tops[0]


def device_boxes(top, circuit, path):
    """Box of each drawn device by instance name, found by the name property."""
    known = {instance["name"] for instance in circuit["instances"]}
    boxes = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            continue
        name = str(name)
        if name not in known:
            raise RingError(f"{path}: drawn device {name} is not in the circuit")
        if name in boxes:
            raise RingError(f"{path}: device {name} is drawn twice")
        boxes[name] = instance.bbox()
    return boxes


# ==============================================================================
# Taps and nets
# ==============================================================================

class Taps:
    """Tap polygons of each type and the labels of their nets, from a flattened top cell."""

    def __init__(self, layout, top):
        import klayout.db as db
        self.db = db

        def shapes(name):
            return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

        activ, implant, well = shapes("Activ"), shapes("pSD"), shapes("NWell")
        self.regions = {
            "p+": (activ & implant) - well,
            "n+": (activ & well) - implant,
        }

        # Pieces that touch only at a corner are kept apart, because such a ring is not continuous.
        for region in self.regions.values():
            region.min_coherence = True
        self.polygons = {tap: [polygon for polygon in region.each_merged()] for tap, region in self.regions.items()}
        self.holes = {}

        # nets from the taps up to Metal4
        self.netlist = db.LayoutToNetlist(top.name, layout.dbu)
        self.tap_layer = self.regions["p+"] + self.regions["n+"]
        self.netlist.register(self.tap_layer, "tap")
        layers = {name: shapes(name) for name in CONDUCTORS}
        for name, region in layers.items():
            self.netlist.register(region, name)
        self.netlist.connect(self.tap_layer)
        self.netlist.connect(self.tap_layer, layers[CONDUCTORS[0]])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.netlist.connect(layers[lower])
            self.netlist.connect(layers[lower], layers[upper])
        self.netlist.connect(layers[CONDUCTORS[-1]])
        self.netlist.extract_netlist()

        # labels by net, each probed on Metal4 where it stands
        self.labels = {}
        for layer in LABEL_LAYERS:
            for item in top.begin_shapes_rec(layout.layer(*layer)):
                if not item.shape().is_text():
                    continue
                text = item.shape().text.transformed(item.trans())
                net = self.netlist.probe_net(layers[LABEL_METAL], text.position())
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(text.string)

    def hole_region(self, polygon):
        key = id(polygon)
        if key not in self.holes:
            self.holes[key] = self.db.Region([self.db.Polygon(list(polygon.each_point_hole(index)))
                                              for index in range(polygon.holes())])
        return self.holes[key]

    def encloses(self, polygon, box):
        """True where the box lies in one hole of the polygon."""
        if not box.inside(polygon.bbox()):
            return False
        return (self.db.Region(box) - self.hole_region(polygon)).is_empty()

    def encloses_ring(self, outer, inner):
        hull = self.db.Polygon(list(inner.each_point_hull()))
        return (self.db.Region(hull) - self.hole_region(outer)).is_empty()

    def closed(self, tap, boxes):
        """Polygons of a tap type whose holes hold every box, innermost first."""
        whole = self.db.Box()
        for box in boxes:
            whole += box
        found = [polygon for polygon in self.polygons[tap]
                 if polygon.holes() and whole.inside(polygon.bbox())
                 and all(self.encloses(polygon, box) for box in boxes)]
        return sorted(found, key=lambda polygon: self.db.Polygon(list(polygon.each_point_hull())).area())

    def nearest(self, tap, boxes):
        """Indices of the boxes that the best ring of a tap type holds."""
        whole = self.db.Box()
        for box in boxes:
            whole += box
        best = set()
        for polygon in self.polygons[tap]:
            if polygon.holes() and polygon.bbox().overlaps(whole):
                held = {index for index, box in enumerate(boxes) if self.encloses(polygon, box)}
                if len(held) > len(best):
                    best = held
        return best

    def ring_labels(self, polygon):
        """Labels of the net of a tap polygon."""
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        inside = self.db.Point(round(sum(point.x for point in points) / len(points)),
                               round(sum(point.y for point in points) / len(points)))
        net = self.netlist.probe_net(self.tap_layer, inside)
        return set() if net is None else self.labels.get(net.cluster_id, set())


# ==============================================================================
# Substrate ties
# ==============================================================================

def tie_reach(path=None):
    """The kit's LU.b distance in nm, from its technology file (path, or the kit's own)."""
    try:
        return load_rules(path)["substrate_tie_reach"]
    except LayoutError as error:
        raise RingError(one_line(error)) from None


def far_from_ties(layout, top, taps, reach):
    """N+ Activ outside NWell and its parts further than reach nm from every p+ tie outside NWell.

    Returns the region of N+ Activ and that of the far parts. N+ Activ is
    Activ under neither pSD nor the nSD block, and the p+ ties are the p+ taps
    of taps, each taken outside NWell and the p-well block, as in the kit's
    LU.b rule.
    """
    import klayout.db as db

    def shapes(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    pwell = db.Region(top.bbox()) - shapes("NWell") - shapes("PWell.block")
    n_active = (shapes("Activ") - shapes("pSD") - shapes("nSD.block")) & pwell
    disc = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / DISC_CORNERS)),
                                round(reach * math.sin(2 * math.pi * k / DISC_CORNERS)))
                       for k in range(DISC_CORNERS)])
    reached = (taps.regions["p+"] & pwell).minkowski_sum(disc)
    return n_active, n_active - reached


def check_ties(layout, top, taps, circuit, reach):
    """Problems of the substrate ties, or none, and the line of a passing check."""
    n_active, far = far_from_ties(layout, top, taps, reach)
    distance = f"{reach / 1000:g} um"
    nmos = [instance["name"] for instance in circuit["instances"] if instance["device"] == "sg13_hv_nmos"]
    if n_active.is_empty():
        if nmos:
            return [f"substrate ties: the GDS has no N+ Activ outside NWell, though the circuit has "
                    f"NMOS devices ({', '.join(sorted(nmos, key=natural)[:3])})"], ""
        return [], "substrate ties: no N+ Activ outside NWell"
    if far.is_empty():
        count = n_active.count()
        return [], (f"substrate ties: every part of N+ Activ outside NWell lies within {distance} of a p+ tie, "
                    f"{count} piece{'s' if count != 1 else ''}")
    centres = sorted((polygon.bbox().center() for polygon in far.each_merged()), key=lambda point: (point.x, point.y))
    shown = ", ".join(f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})" for point in centres[:FAR_SHOWN])
    more = f" and {len(centres) - FAR_SHOWN} more" if len(centres) > FAR_SHOWN else ""
    return [f"substrate ties: {len(centres)} part{'s' if len(centres) != 1 else ''} of N+ Activ outside NWell "
            f"further than {distance} from every p+ tie (LU.b), at {shown}{more}"], ""


# ==============================================================================
# Check
# ==============================================================================

def check_region(taps, region, names, boxes, rings):
    """Problems of one region, or none, and the line of a passing region."""
    ordered = sorted(names, key=natural)
    region_boxes = [boxes[name] for name in ordered]
    problems, found, inner = [], [], None
    for tap, supply in rings:
        closed = taps.closed(tap, region_boxes)
        if not closed:
            held = taps.nearest(tap, region_boxes)
            outside = next(name for index, name in enumerate(ordered) if index not in held)
            other = next(other for other in taps.polygons if other != tap)
            hint = f" (a closed {other} ring does)" if taps.closed(other, region_boxes) else ""
            problems.append(f"{region}: no closed {tap} ring tied to {supply} encloses {outside}{hint}")
            inner = None
            continue
        if inner is not None:
            around = [polygon for polygon in closed if taps.encloses_ring(polygon, inner[1])]
            if not around:
                problems.append(f"{region}: the {inner[0]} ring is not inside the closed {tap} ring")
                inner = None
                continue
            closed = around
        tied = [polygon for polygon in closed if taps.ring_labels(polygon) == {supply}]
        if not tied:
            labels = sorted(taps.ring_labels(closed[0]), key=natural)
            if not labels:
                what = "on a net with no label"
            elif supply in labels:
                what = f"tied to {supply} and also to {', '.join(label for label in labels if label != supply)}"
            else:
                what = f"tied to {', '.join(labels)}"
            problems.append(f"{region}: the closed {tap} ring round {ordered[0]} is {what}, not to {supply} alone")
            inner = None
            continue
        inner = (tap, tied[0])
        found.append(f"{tap} ring tied to {supply}")
    line = f"{region}: {', '.join(found)}, {len(ordered)} device{'s' if len(ordered) != 1 else ''}"
    return problems, line


def check(gds_path, circuit_path):
    """Problems of every region and of the substrate ties, and the lines of those that pass.

    A file that cannot be read raises RingError.
    """
    circuit = read_circuit(circuit_path)
    reach = tie_reach()
    layout, top = read_gds(gds_path, circuit["name"])
    boxes = device_boxes(top, circuit, gds_path)
    layout.flatten(top.cell_index(), -1, True)
    taps = Taps(layout, top)

    problems, lines = [], []
    for region, selects, rings in REGIONS:
        names = [instance["name"] for instance in circuit["instances"] if selects(instance)]
        if not names:
            problems.append(f"{region}: the circuit has no device of this region")
            continue
        missing = sorted((name for name in names if name not in boxes), key=natural)
        if missing:
            more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
            problems.append(f"{region}: {', '.join(missing[:3])}{more} not drawn in the GDS")
            continue
        found, line = check_region(taps, region, names, boxes, rings)
        problems += found
        if not found:
            lines.append(line)
    found, line = check_ties(layout, top, taps, circuit, reach)
    problems += found
    if not found:
        lines.append(line)
    return problems, lines


# ==============================================================================
# Run under KLayout
# ==============================================================================

RINGS_MAIN = Path(__file__).resolve().parent / "rings_main.py"


def run(gds_path, circuit_path, kit_name=kit.DEFAULT_KIT):
    """Runs the check under KLayout with the kit's environment; returns its exit status."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RingError("klayout is not on PATH")
    environment = kit.find(kit_name).klayout_env()
    command = [
        klayout, "-zz",
        "-r",  str(RINGS_MAIN),
        "-rd", f"gds={Path(gds_path).resolve()}",
        "-rd", f"circuit={Path(circuit_path).resolve()}",
    ]
    return subprocess.run(command, env=environment).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jolt_bias.rings", description="Guard-ring and substrate-tie check of a drawn block.")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("circuit", metavar="CIRCUIT")
    parser.add_argument("--kit", default=kit.DEFAULT_KIT)
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.gds, arguments.circuit, arguments.kit)
    except JoltError as error:
        print(f"guard rings: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
