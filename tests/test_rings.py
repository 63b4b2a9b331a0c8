# ==============================================================================
# test_rings.py    Tests of the guard-ring check
# ==============================================================================

import copy
import json
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from jolt_bias import kit

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases"
BLOCK       = CASES / "rings_block.json"

# GDS layer and datatype of the drawn test layouts
ACTIV       = (1, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
STACK       = ((6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0))
PIN         = (50, 2)
OUTLINE     = (189, 0)

RING_WIDTH  = 500       # nm, unless a ring gives its own width
WELL_MARGIN = 300       # nm, NWell band beyond each side of an n+ ring
STACK_SIZE  = 300       # nm, side of each square of a via stack
STACK_PITCH = 1000      # nm, between the stacks of one ring
TIE_REACH   = 20000     # nm, the kit's LU.b distance from N+ Activ to a p+ tie


# ==============================================================================
# GDSII writer
# ==============================================================================

HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR                = 0x0502, 0x0606, 0x0700
BOUNDARY, SREF, TEXT, ENDEL            = 0x0800, 0x0A00, 0x0C00, 0x1100
LAYER, DATATYPE, TEXTTYPE, XY          = 0x0D02, 0x0E02, 0x1602, 0x1003
SNAME, STRING                          = 0x1206, 0x1906
PROPATTR, PROPVALUE                    = 0x2B02, 0x2C06
STAMP                                  = (0,) * 12


def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def int2(*values):
    return struct.pack(f">{len(values)}h", *values)


def int4(*values):
    return struct.pack(f">{len(values)}i", *values)


def padded(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def real8(value):
    """GDSII eight-byte real, excess-64 base-16, for positive values."""
    exponent, mantissa = 64, value
    while mantissa >= 1:
        mantissa, exponent = mantissa / 16, exponent + 1
    while mantissa < 1 / 16:
        mantissa, exponent = mantissa * 16, exponent - 1
    return struct.pack(">Q", exponent << 56 | round(mantissa * 2 ** 56))


def layered(kind, layer, type_record):
    return record(kind) + record(LAYER, int2(layer[0])) + record(type_record, int2(layer[1]))


def boundary(layer, box):
    x1, y1, x2, y2 = box
    return layered(BOUNDARY, layer, DATATYPE) + record(XY, int4(x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)) + record(ENDEL)


def text(layer, string, x, y):
    return layered(TEXT, layer, TEXTTYPE) + record(XY, int4(x, y)) + record(STRING, padded(string)) + record(ENDEL)


def placement(cell, x, y, name):
    return (record(SREF) + record(SNAME, padded(cell)) + record(XY, int4(x, y))
            + record(PROPATTR, int2(1)) + record(PROPVALUE, padded(name)) + record(ENDEL))


def structure(name, elements):
    return record(BGNSTR, int2(*STAMP)) + record(STRNAME, padded(name)) + b"".join(elements) + record(ENDSTR)


def write_gds(path, top, shapes, labels, devices):
    """A library of 1 nm units whose top cell holds the shapes, the labels and one placed cell per device."""
    cells, elements = [], []
    for name, (x1, y1, x2, y2) in devices:
        cells.append(structure(f"cell_{name}", [boundary(OUTLINE, (0, 0, x2 - x1, y2 - y1))]))
        elements.append(placement(f"cell_{name}", x1, y1, name))
    elements += [boundary(layer, box) for layer, box in shapes]
    elements += [text(layer, string, x, y) for layer, string, x, y in labels]
    data = (record(HEADER, int2(600)) + record(BGNLIB, int2(*STAMP)) + record(LIBNAME, padded("rings"))
            + record(UNITS, real8(1e-3) + real8(1e-9))
            + b"".join(cells) + structure(top, elements) + record(ENDLIB))
    path.write_bytes(data)
    return path


# ==============================================================================
# Test layouts
# ==============================================================================

def ring_shapes(ring):
    """Strips of one ring with their implant or well, and a via stack and label per net.

    The left side is drawn in two pieces. They abut where the ring gives no gap,
    are gap nm apart vertically where it does, and the upper one is moved right by
    step nm, so a step of exactly the width leaves the two touching at a corner.
    """
    x1, y1, x2, y2 = ring["box"]
    width = ring.get("width", RING_WIDTH)
    gap, step = ring.get("gap", 0), ring.get("step", 0)
    middle = (y1 + y2) // 2
    strips = [
        (x1,         y1,           x2,                 y1 + width),
        (x1,         y2 - width,   x2,                 y2),
        (x2 - width, y1 + width,   x2,                 y2 - width),
        (x1,         y1 + width,   x1 + width,         middle),
        (x1 + step,  middle + gap, x1 + step + width,  y2 - width),
    ]
    shapes = [(ACTIV, strip) for strip in strips]
    if ring["tap"] == "p+":
        shapes += [(PSD, strip) for strip in strips]
    else:
        shapes += [(NWELL, (a - WELL_MARGIN, b - WELL_MARGIN, c + WELL_MARGIN, d + WELL_MARGIN))
                   for a, b, c, d in strips]

    # via stacks up to Metal4 on the bottom strip
    labels, half = [], STACK_SIZE // 2
    layer = tuple(ring.get("label", PIN))
    for index, net in enumerate(ring["nets"]):
        x, y = x1 + STACK_PITCH * (index + 1), y1 + width // 2
        shapes += [(conductor, (x - half, y - half, x + half, y + half)) for conductor in STACK]
        labels.append((layer, net, x, y))
    return shapes, labels


def write_layout(path, case):
    shapes, labels = [], []
    for ring in case["rings"].values():
        more_shapes, more_labels = ring_shapes(ring)
        shapes += more_shapes
        labels += more_labels
    shapes += [(ACTIV, box) for box in case.get("n_active", [])]
    devices = [(device["name"], device["box"]) for device in case["devices"]]
    return write_gds(path, case["name"], shapes, labels, devices)


# device, pins and parameters of each region's test devices, which the layout
# generator's circuit reader asks for
REGION_DEVICES = {
    "hbt":  ("npn13G2",      {"c": "A", "b": "A", "e": "VSS", "s": "VSS"}, {"Nx": 1}),
    "core": ("sg13_hv_nmos", {"d": "N", "g": "N", "s": "VSS", "b": "VSS"}, {"w_um": 1.0, "l_um": 1.0}),
    "leg":  ("sg13_hv_pmos", {"d": "P", "g": "P", "s": "VDD", "b": "VDD"}, {"w_um": 1.0, "l_um": 1.0}),
}


def write_circuit(path, case):
    keys = ("name", "region", "group", "member")
    instances = []
    for device in case["devices"]:
        kind, pins, params = REGION_DEVICES[device["region"]]
        instance = {key: device[key] for key in keys if key in device}
        instances.append(dict(instance, device=kind, pins=pins, params=params))
    path.write_text(json.dumps({"name": case["name"], "ports": ["VDD", "VSS"], "instances": instances}))
    return path


def block(*removed):
    """The clean block without the rings named."""
    case = json.loads(BLOCK.read_text())
    for name in removed:
        del case["rings"][name]
    return case


def changed(name, **values):
    """The clean block with some values of one ring changed."""
    case = block()
    case["rings"][name].update(values)
    return case


def without(case, device):
    """A copy of a case without one device."""
    case = copy.deepcopy(case)
    case["devices"] = [one for one in case["devices"] if one["name"] != device]
    return case


def swapped(case, first, second):
    """A copy of a case with the boxes of two rings exchanged."""
    case = copy.deepcopy(case)
    rings = case["rings"]
    rings[first]["box"], rings[second]["box"] = rings[second]["box"], rings[first]["box"]
    return case


def with_n_active(case, *boxes):
    """A copy of a case with more N+ Activ boxes, drawn in the order given."""
    case = copy.deepcopy(case)
    case["n_active"] = case.get("n_active", []) + [list(box) for box in boxes]
    return case


def with_rings(case, *rings):
    """A copy of a case with more rings, drawn in the order given."""
    case = copy.deepcopy(case)
    case["rings"].update(rings)
    return case


# ==============================================================================
# Layouts checked in one KLayout run
# ==============================================================================

# Pairs of nested rings, where in one the outer ring has less tap area than the
# inner one, and in the other more. Every pair is drawn in both orders.
PAIRS = {
    "wide in narrow": (1200, RING_WIDTH),
    "narrow in wide": (RING_WIDTH, 1000),
}
CORE_BOXES = ([10000, -2000, 24000, 4000], [8500,  -3500, 25500, 5500])
LEG_BOXES  = ([30000, -2000, 42000, 4000], [26500, -5500, 45500, 7500])
ORDERS     = {"in order": True, "reversed": False}

# core rings that each hold part of the core, and the device the fuller one leaves out
SPLITS = {
    "fuller left":  ({"tap": "p+", "box": [10000, -2000, 19000, 4000], "nets": ["VSS"]},
                     {"tap": "p+", "box": [19200, -2000, 24000, 4000], "nets": ["VSS"]}, "XMN3"),
    "fuller right": ({"tap": "p+", "box": [10000, -2000, 15000, 4000], "nets": ["VSS"]},
                     {"tap": "p+", "box": [15200, -2000, 24000, 4000], "nets": ["VSS"]}, "XMN1"),
}


def pair(case, names, tap, boxes, widths, nets, forward):
    """A copy of a case with two nested rings, drawn inner first when forward."""
    rings = [(name, {"tap": tap, "box": box, "width": width, "nets": net})
             for name, box, width, net in zip(names, boxes, widths, nets)]
    return with_rings(case, *(rings if forward else rings[::-1]))


def synthetic_layouts():
    """Layout and circuit of each synthetic case, by name."""
    clean = block()
    cases = {
        "clean":            block(),
        "one unit overlap": changed("hbt", step=RING_WIDTH - 1),
        "corner only":      changed("hbt", step=RING_WIDTH),
        "n+ outside p+":    swapped(clean, "leg_inner", "leg_outer"),
    }
    for ring in clean["rings"]:
        cases[f"no {ring}"] = block(ring)
    for ring, gap in (("hbt", 1), ("pmos_inner", 1), ("core", 500)):
        cases[f"{ring} gap {gap}"] = changed(ring, gap=gap)
    for ring, nets in (("core", ["VDD"]), ("leg_inner", ["VSS"]), ("hbt", []), ("hbt", ["VSS", "VDD"])):
        cases[f"{ring} on {'+'.join(nets)}"] = changed(ring, nets=nets)

    # choice among several rings
    for order, forward in ORDERS.items():
        for shape, widths in PAIRS.items():
            names = ("leg_inner", "leg_extra")
            cases[f"extra n+ ring, {shape}, {order}"] = pair(
                block("leg_inner"), names, "n+", LEG_BOXES, widths, (["VDD"], ["VDD"]), forward)
            for nets in ((["VDD"], []), ([], ["VDD"]), ([], ["VSS"])):
                cases[f"core {nets}, {shape}, {order}"] = pair(
                    block("core"), ("core", "core_outer"), "p+", CORE_BOXES, widths, nets, forward)
        for split, (left, right, _) in SPLITS.items():
            halves = [("core_left", left), ("core_right", right)]
            cases[f"{split}, {order}"] = with_rings(block("core"), *(halves if forward else halves[::-1]))

    # N+ Activ above the core ring, whose top edge is at y = 4000, or beyond the
    # top right corner (61000, 6000) of the outer ring of the other PMOS, on its
    # diagonal; each is more than the reach from every other tie.
    for name, top in (("just within", TIE_REACH - 10), ("just past", TIE_REACH + 10)):
        cases[f"N+ {name} reach above"] = with_n_active(clean, (10000, 5000, 10500, 4000 + top))
    # The box's far corner lies 14135 * sqrt(2) = 19990 nm or 14150 * sqrt(2) = 20011 nm from the ring's corner.
    for name, step in (("just within", 14135), ("just past", 14150)):
        corner = (61000 + step, 6000 + step)
        cases[f"N+ {name} reach at a corner"] = with_n_active(clean, (corner[0] - 100, corner[1] - 100) + corner)
    far = [(10000, 5000, 10500, 4000 + TIE_REACH + 500), (14000, 5000, 14500, 4000 + TIE_REACH + 300)]
    for order, forward in ORDERS.items():
        cases[f"two far N+, {order}"] = with_n_active(clean, *(far if forward else far[::-1]))
    more = [(x, 5000, x + 500, 4000 + TIE_REACH + 200) for x in (10000, 11000, 12000, 13000)]
    cases["four far N+"] = with_n_active(clean, *more)
    cases["no N+"] = dict(copy.deepcopy(clean), n_active=[])

    layouts = {name: (case, case) for name, case in cases.items()}
    layouts["XMP4 not drawn"]  = (without(clean, "XMP4"), clean)
    layouts["XMP4 not listed"] = (clean, without(clean, "XMP4"))
    layouts["other top cell"]  = (dict(clean, name="other_block"), clean)
    return layouts


GENERATED = ("layout_small", "layout_array")

BATCH = """
import json
import sys

sys.path.insert(0, source)
from jolt_bias import layout, rings

with open(jobs) as handle:
    todo = json.load(handle)
results = {}
for name, job in todo.items():
    if job["draw"]:
        layout.build(job["circuit"], job["gds"])
    try:
        problems, lines = rings.check(job["gds"], job["circuit"])
        results[name] = {"problems": problems, "lines": lines}
    except rings.RingError as error:
        results[name] = {"error": str(error)}
with open(answers, "w") as handle:
    json.dump(results, handle)
"""


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Result of rings.check on every synthetic and generated layout, by name.

    One KLayout run checks them all, because each start of KLayout costs seconds.
    """
    folder = tmp_path_factory.mktemp("rings")
    jobs = {}
    for index, (name, (drawn, listed)) in enumerate(synthetic_layouts().items()):
        gds = write_layout(folder / f"case{index}.gds", drawn)
        circuit = write_circuit(folder / f"case{index}.json", listed)
        jobs[name] = {"gds": str(gds), "circuit": str(circuit), "draw": False}
    for name in GENERATED:
        jobs[name] = {"gds": str(folder / f"{name}.gds"), "circuit": str(CASES / f"{name}.json"), "draw": True}

    script, todo, answers = folder / "batch.py", folder / "jobs.json", folder / "answers.json"
    script.write_text(BATCH)
    todo.write_text(json.dumps(jobs))
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"source={ROOT / 'src'}",
               "-rd", f"jobs={todo}", "-rd", f"answers={answers}"]
    environment = kit.find(kit.DEFAULT_KIT).klayout_env()
    done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(answers.read_text())


def problems(result):
    assert "error" not in result, result
    return result["problems"]


# ==============================================================================
# Broken rings
# ==============================================================================

@pytest.mark.parametrize("ring, message", [
    ("hbt",        "HBT array: no closed p+ ring tied to VSS encloses XQ1"),
    ("core",       "core: no closed p+ ring tied to VSS encloses XMN1"),
    ("leg_inner",  "leg array: no closed n+ ring tied to VDD encloses XMP1 (a closed p+ ring does)"),
    ("leg_outer",  "leg array: no closed p+ ring tied to VSS encloses XMP1 (a closed n+ ring does)"),
    ("pmos_inner", "other PMOS: no closed n+ ring tied to VDD encloses XMP3 (a closed p+ ring does)"),
    ("pmos_outer", "other PMOS: no closed p+ ring tied to VSS encloses XMP3 (a closed n+ ring does)"),
])
def test_removed_ring_fails_naming_its_region(checked, ring, message):
    assert problems(checked[f"no {ring}"]) == [message]


@pytest.mark.parametrize("case, message", [
    ("hbt gap 1",        "HBT array: no closed p+ ring tied to VSS encloses XQ1"),
    ("pmos_inner gap 1", "other PMOS: no closed n+ ring tied to VDD encloses XMP3 (a closed p+ ring does)"),
    ("core gap 500",     "core: no closed p+ ring tied to VSS encloses XMN1"),
    ("corner only",      "HBT array: no closed p+ ring tied to VSS encloses XQ1"),
])
def test_ring_with_a_gap_fails(checked, case, message):
    assert problems(checked[case]) == [message]


@pytest.mark.parametrize("case", ["clean", "one unit overlap"])
def test_closed_ring_of_abutting_pieces_passes(checked, case):
    assert problems(checked[case]) == []
    assert len(checked[case]["lines"]) == 5


@pytest.mark.parametrize("case, message", [
    ("core on VDD",      "core: the closed p+ ring round XMN1 is tied to VDD, not to VSS alone"),
    ("leg_inner on VSS", "leg array: the closed n+ ring round XMP1 is tied to VSS, not to VDD alone"),
    ("hbt on ",          "HBT array: the closed p+ ring round XQ1 is on a net with no label, not to VSS alone"),
    ("hbt on VSS+VDD",   "HBT array: the closed p+ ring round XQ1 is tied to VSS and also to VDD, not to VSS alone"),
])
def test_ring_tied_to_the_wrong_net_fails(checked, case, message):
    assert problems(checked[case]) == [message]


def test_n_ring_outside_the_p_ring_fails(checked):
    assert problems(checked["n+ outside p+"]) == ["leg array: the n+ ring is not inside the closed p+ ring"]


# ==============================================================================
# Choice among several rings
# ==============================================================================

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("shape", PAIRS)
def test_extra_n_ring_outside_the_p_ring_passes(checked, shape, order):
    assert problems(checked[f"extra n+ ring, {shape}, {order}"]) == []


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("shape", PAIRS)
@pytest.mark.parametrize("nets, what", [
    ((["VDD"], []),      "tied to VDD"),
    (([],      ["VDD"]), "on a net with no label"),
])
def test_innermost_of_two_untied_rings_is_reported(checked, nets, what, shape, order):
    message = f"core: the closed p+ ring round XMN1 is {what}, not to VSS alone"
    assert problems(checked[f"core {nets}, {shape}, {order}"]) == [message]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("shape", PAIRS)
def test_outer_of_two_rings_tied_to_vss_passes(checked, shape, order):
    assert problems(checked[f"core {([], ['VSS'])}, {shape}, {order}"]) == []


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("split", SPLITS)
def test_split_ring_names_the_device_outside_the_fuller_ring(checked, split, order):
    outside = SPLITS[split][2]
    assert problems(checked[f"{split}, {order}"]) == [f"core: no closed p+ ring tied to VSS encloses {outside}"]


# ==============================================================================
# Devices
# ==============================================================================

def test_device_of_the_circuit_not_drawn_fails(checked):
    assert problems(checked["XMP4 not drawn"]) == ["other PMOS: XMP4 not drawn in the GDS"]


def test_drawn_device_not_in_the_circuit_fails(checked):
    assert checked["XMP4 not listed"]["error"].endswith("drawn device XMP4 is not in the circuit")


def test_top_cell_of_another_name_fails(checked):
    assert checked["other top cell"]["error"].endswith("the top cell is other_block, the circuit is rings_block")


# ==============================================================================
# Substrate ties
# ==============================================================================

FAR = "substrate ties: {} of N+ Activ outside NWell further than 20 um from every p+ tie (LU.b), at {}"


@pytest.mark.parametrize("case", ["N+ just within reach above", "N+ just within reach at a corner"])
def test_n_active_just_within_the_reach_of_a_tie_passes(checked, case):
    assert problems(checked[case]) == []
    assert checked[case]["lines"][-1] == ("substrate ties: every part of N+ Activ outside NWell lies within "
                                          "20 um of a p+ tie, 4 pieces")


def test_n_active_just_past_the_reach_above_a_tie_is_located(checked):
    # Worked out from the case: the box spans x 10000 to 10500 nm and reaches 10 nm above
    # y = 4000 + 20000, so its far part is 10000..10500 by 24000..24010, centred on (10.25, 24.005) um.
    assert problems(checked["N+ just past reach above"]) == [FAR.format("1 part", "(10.25, 24.005)")]


def test_n_active_just_past_the_reach_at_a_corner_fails(checked):
    # Only the box's far corner (75150, 20150) lies past the reach, so the part is near it.
    found = problems(checked["N+ just past reach at a corner"])
    assert len(found) == 1 and found[0].startswith(FAR.format("1 part", "(75.1"))
    x, y = (float(value) for value in found[0].split("at (")[1].rstrip(")").split(", "))
    assert 75.13 < x < 75.15 and 20.13 < y < 20.15


@pytest.mark.parametrize("order", ORDERS)
def test_far_parts_are_listed_by_position_in_either_drawing_order(checked, order):
    assert problems(checked[f"two far N+, {order}"]) == [FAR.format("2 parts", "(10.25, 24.25), (14.25, 24.15)")]


def test_far_parts_past_the_shown_ones_are_counted(checked):
    shown = "(10.25, 24.1), (11.25, 24.1), (12.25, 24.1) and 1 more"
    assert problems(checked["four far N+"]) == [FAR.format("4 parts", shown)]


def test_nmos_circuit_without_n_active_fails(checked):
    assert problems(checked["no N+"]) == [
        "substrate ties: the GDS has no N+ Activ outside NWell, though the circuit has NMOS devices (XMN1, XMN2, XMN3)"]


def test_missing_or_garbled_rules_file_fails(tmp_path):
    from jolt_bias import rings
    with pytest.raises(rings.RingError, match="absent.json: cannot read the kit's rules"):
        rings.tie_reach(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"techParams": {"LU_b": ')
    with pytest.raises(rings.RingError, match="garbled.json: cannot read the kit's rules"):
        rings.tie_reach(garbled)


# ==============================================================================
# Layouts of the generator
# ==============================================================================

REGIONS_DRAWN = {
    "layout_small": ["HBT array", "core", "other PMOS", "substrate ties"],
    "layout_array": ["core", "leg array", "substrate ties"],
}


@pytest.mark.parametrize("name", GENERATED)
def test_generated_layout_has_tied_rings_round_every_region_drawn(checked, name):
    result = checked[name]
    assert [line.split(":")[0] for line in result["lines"]] == REGIONS_DRAWN[name]
    absent = [region for region in ("HBT array", "core", "leg array", "other PMOS") if region not in REGIONS_DRAWN[name]]
    assert problems(result) == [f"{region}: the circuit has no device of this region" for region in absent]


@pytest.mark.xfail(strict=True, reason="each small layout lacks a region, and the check fails a circuit "
                                       "that has no device of one of its four regions")
@pytest.mark.parametrize("name", GENERATED)
def test_generated_layout_passes(checked, name):
    assert problems(checked[name]) == []


# ==============================================================================
# Command line
# ==============================================================================

def run_rings(gds, circuit):
    """Runs the check's command line and returns the finished process."""
    command = [sys.executable, "-m", "jolt_bias.rings", str(gds), str(circuit)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def fails_on_input(done, message):
    """A non-zero exit with one line that holds the message."""
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("guard rings: ") and message in lines[0], done.stderr


def test_clean_block_passes(tmp_path):
    case = block()
    done = run_rings(write_layout(tmp_path / "block.gds", case), write_circuit(tmp_path / "block.json", case))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        "guard rings: HBT array: p+ ring tied to VSS, 2 devices",
        "guard rings: core: p+ ring tied to VSS, 3 devices",
        "guard rings: leg array: n+ ring tied to VDD, p+ ring tied to VSS, 3 devices",
        "guard rings: other PMOS: n+ ring tied to VDD, p+ ring tied to VSS, 2 devices",
        "guard rings: substrate ties: every part of N+ Activ outside NWell lies within 20 um of a p+ tie, 3 pieces",
        "guard rings: pass",
    ]


def test_removed_ring_fails(tmp_path):
    case = block("core")
    done = run_rings(write_layout(tmp_path / "block.gds", case), write_circuit(tmp_path / "block.json", case))
    assert done.returncode != 0
    assert "guard rings: pass" not in done.stdout
    assert done.stderr.splitlines() == [
        "guard rings: core: no closed p+ ring tied to VSS encloses XMN1",
        "guard rings: fail, 1 of the checks above",
    ]


def test_missing_gds_fails(tmp_path):
    circuit = write_circuit(tmp_path / "block.json", block())
    fails_on_input(run_rings(tmp_path / "absent.gds", circuit), "absent.gds: no such GDS")


def test_garbage_gds_fails(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    circuit = write_circuit(tmp_path / "block.json", block())
    fails_on_input(run_rings(gds, circuit), "garbage.gds: cannot read the GDS")


def test_missing_circuit_fails(tmp_path):
    gds = write_layout(tmp_path / "block.gds", block())
    fails_on_input(run_rings(gds, tmp_path / "absent.json"), "absent.json: cannot read the circuit")


def test_garbled_circuit_fails(tmp_path):
    gds = write_layout(tmp_path / "block.gds", block())
    circuit = write_circuit(tmp_path / "block.json", block())
    circuit.write_text(circuit.read_text()[:150])
    fails_on_input(run_rings(gds, circuit), "block.json: not JSON")
