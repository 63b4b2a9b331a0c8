# ==============================================================================
# test_layout.py    Tests of the layout generator
# ==============================================================================

import json
import os
import shutil
import struct
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from jolt_bias import kit, layout

ROOT        = Path(__file__).resolve().parents[1]
LAYOUT_MAIN = ROOT / "src" / "jolt_bias" / "layout_main.py"
SMALL       = ROOT / "tests" / "cases" / "layout_small.json"
MIM         = ROOT / "tests" / "cases" / "layout_mim.json"
ARRAY       = ROOT / "tests" / "cases" / "layout_array.json"
PIN_LAYER   = (50, 2)
MIM_LAYER   = 36
TOP_VIA1    = 125


# ==============================================================================
# Helpers
# ==============================================================================

def run_klayout(circuit, gds, *extra):
    """Runs the generator under KLayout and returns the finished process."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", PDK_ROOT=pdk_root)
    command = [klayout, "-zz", "-r", str(LAYOUT_MAIN), "-rd", f"circuit={circuit}", "-rd", f"gds={gds}"]
    for item in extra:
        command += ["-rd", item]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def read_gds(path):
    """Structure names, referenced names, texts (layer, type, string) and boundary layers of each structure."""
    data = Path(path).read_bytes()
    structures, current, text, boundary = {}, None, None, False
    position = 0
    while position < len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        body = data[position + 4:position + length]
        position += length
        if length < 4:
            raise ValueError(f"{path}: broken record at byte {position}")
        if kind == 0x06:
            current = body.rstrip(b"\0").decode()
            structures[current] = {"refs": set(), "texts": [], "layers": set()}
        elif kind == 0x12 and current:
            structures[current]["refs"].add(body.rstrip(b"\0").decode())
        elif kind == 0x08:
            boundary = True
        elif kind == 0x0D and boundary:
            structures[current]["layers"].add(struct.unpack(">h", body)[0])
            boundary = False
        elif kind == 0x0C:
            text = {}
        elif kind == 0x0D and text is not None:
            text["layer"] = struct.unpack(">h", body)[0]
        elif kind == 0x16 and text is not None:
            text["type"] = struct.unpack(">h", body)[0]
        elif kind == 0x19 and text is not None:
            text["string"] = body.rstrip(b"\0").decode()
        elif kind == 0x11 and text is not None:
            structures[current]["texts"].append((text["layer"], text["type"], text["string"]))
            text = None
    return structures


def small_circuit():
    return json.loads(SMALL.read_text())


def write(path, circuit):
    path.write_text(json.dumps(circuit))
    return path


@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "small.gds"
    done = run_klayout(SMALL, gds)
    assert done.returncode == 0, done.stdout + done.stderr
    return gds


# ==============================================================================
# Drawing under KLayout
# ==============================================================================

def test_small_circuit_has_top_cell_and_port_labels(small_gds):
    structures = read_gds(small_gds)
    referenced = set().union(*(one["refs"] for one in structures.values()))
    tops = [name for name in structures if name not in referenced]
    assert tops == ["layout_small"]
    labels = {string for layer, kind, string in structures["layout_small"]["texts"] if (layer, kind) == PIN_LAYER}
    assert labels == {"VDD", "VSS", "OUT1"}


def test_mim_circuit_draws_the_kit_cmim_with_its_top_plate_brought_down(tmp_path):
    gds = tmp_path / "mim.gds"
    done = run_klayout(MIM, gds)
    assert done.returncode == 0, done.stdout + done.stderr
    structures = read_gds(gds)
    kit_mims = [name for name, one in structures.items() if MIM_LAYER in one["layers"]]
    assert len(kit_mims) == 1
    assert kit_mims[0] in structures["layout_mim"]["refs"]
    assert TOP_VIA1 in structures["layout_mim"]["layers"]
    labels = {string for layer, kind, string in structures["layout_mim"]["texts"] if (layer, kind) == PIN_LAYER}
    assert labels == {"VDD", "VSS", "OUT1"}


def test_mim_without_a_substrate_device_fails(tmp_path):
    circuit = json.loads(MIM.read_text())
    circuit["instances"] = [instance for instance in circuit["instances"] if instance["device"] in ("cap_cmim",)]
    circuit["instances"][0]["pins"] = {"p": "VDD", "m": "OUT1"}
    circuit["ports"] = ["VDD", "OUT1"]
    gds = tmp_path / "lone.gds"
    done = run_klayout(write(tmp_path / "lone.json", circuit), gds)
    assert done.returncode != 0
    assert "substrate net" in done.stdout + done.stderr
    assert not gds.exists()


def test_same_circuit_gives_same_gds(small_gds, tmp_path):
    again = tmp_path / "again.gds"
    assert run_klayout(SMALL, again).returncode == 0
    assert again.read_bytes() == small_gds.read_bytes()


def test_missing_circuit_fails(tmp_path):
    gds = tmp_path / "none.gds"
    done = run_klayout(tmp_path / "absent.json", gds)
    assert done.returncode != 0
    assert "absent.json" in done.stdout + done.stderr
    assert not gds.exists()


def test_garbled_circuit_fails(tmp_path):
    circuit = tmp_path / "garbled.json"
    circuit.write_text(SMALL.read_text()[:200])
    gds = tmp_path / "garbled.gds"
    done = run_klayout(circuit, gds)
    assert done.returncode != 0
    assert "not JSON" in done.stdout + done.stderr
    assert not gds.exists()


def centroid_rows(output):
    """Member and offsets of each line of a centroid table after its heading."""
    lines = output.strip().splitlines()
    assert lines[0].split() == ["member", "dx", "(um)", "dy", "(um)"]
    return {line.split()[0]: (float(line.split()[1]), float(line.split()[2])) for line in lines[1:]}


def test_leg_array_is_drawn_with_every_member_on_the_centre(tmp_path):
    gds = tmp_path / "array.gds"
    done = run_klayout(ARRAY, gds, "centroids=yes")
    assert done.returncode == 0, done.stdout + done.stderr
    offsets = centroid_rows(done.stdout)
    assert set(offsets) == {"REF", "OUT1", "OUT2", "TAC_OUT"}
    assert all(offset == (0.0, 0.0) for offset in offsets.values())


def test_centroids_of_a_gds_without_the_array_fail(small_gds):
    done = run_klayout(ARRAY, small_gds, "centroids=only")
    assert done.returncode != 0
    assert "no drawn device for" in done.stdout + done.stderr


def test_centroids_of_a_missing_gds_fail(tmp_path):
    done = run_klayout(ARRAY, tmp_path / "absent.gds", "centroids=only")
    assert done.returncode != 0
    assert "no such GDS" in done.stdout + done.stderr


def test_unknown_centroids_mode_fails(tmp_path):
    done = run_klayout(ARRAY, tmp_path / "array.gds", "centroids=maybe")
    assert done.returncode != 0
    assert "centroids is yes or only" in done.stdout + done.stderr


def test_failed_run_removes_an_old_gds(tmp_path):
    circuit = write(tmp_path / "bad.json", {"name": "bad", "ports": ["VSS"], "instances": []})
    gds = tmp_path / "old.gds"
    gds.write_bytes(b"old")
    assert run_klayout(circuit, gds).returncode != 0
    assert not gds.exists()


# ==============================================================================
# Circuit checks
# ==============================================================================

def test_small_circuit_reads():
    circuit = layout.read_circuit(SMALL)
    assert circuit["name"] == "layout_small"
    assert layout.supply_nets(circuit, SMALL) == ("VSS", "VDD")


@pytest.mark.parametrize("change, cause", [
    (lambda c: c["instances"][0].update(device="npn13G3"), "unknown device"),
    (lambda c: c["instances"][0]["pins"].pop("s"), "needs exactly the pins"),
    (lambda c: c["instances"][0].update(region="middle"), "region"),
    (lambda c: c["instances"][0]["params"].update(Nx=2), "Nx = 1"),
    (lambda c: c["instances"][9]["params"].update(w_um=0), "positive w_um"),
    (lambda c: c["instances"][9]["params"].update(b=1), "b = 0"),
    (lambda c: c["instances"][13]["params"].update(ng=0), "bad ng"),
    (lambda c: c["instances"].append(dict(c["instances"][0])), "appears twice"),
    (lambda c: c.pop("ports"), "ports is missing"),
    (lambda c: c["instances"][-1]["pins"].update(b="VSS"), "needs exactly the pins p, m"),
    (lambda c: c["instances"][-1]["params"].pop("l_um"), "positive l_um"),
    (lambda c: c["instances"][-1]["params"].update(w_um=-25.0), "positive w_um"),
])
def test_bad_circuit_fails(tmp_path, change, cause):
    circuit = json.loads(MIM.read_text())
    change(circuit)
    with pytest.raises(layout.LayoutError, match=cause):
        layout.read_circuit(write(tmp_path / "bad.json", circuit))


@pytest.mark.parametrize("member", [None, "", "  ", 5, ["OUT1"]])
def test_leg_unit_with_a_garbled_member_fails(tmp_path, member):
    circuit = json.loads(ARRAY.read_text())
    unit = next(instance for instance in circuit["instances"] if instance["group"] == "pleg")
    if member is None:
        unit.pop("member")
    else:
        unit["member"] = member
    with pytest.raises(layout.LayoutError, match="of the leg array has no member"):
        layout.read_circuit(write(tmp_path / "garbled.json", circuit))


def test_two_substrate_nets_fail(tmp_path):
    circuit = small_circuit()
    circuit["instances"][13]["pins"]["b"] = "VSS2"
    path = write(tmp_path / "two.json", circuit)
    with pytest.raises(layout.LayoutError, match="more than one substrate net"):
        layout.supply_nets(layout.read_circuit(path), path)


def test_nwell_on_substrate_net_fails(tmp_path):
    circuit = small_circuit()
    for instance in circuit["instances"]:
        if instance["device"] == "sg13_hv_pmos":
            instance["pins"]["b"] = "VSS"
    path = write(tmp_path / "same.json", circuit)
    with pytest.raises(layout.LayoutError, match="NWell net is the substrate net"):
        layout.supply_nets(layout.read_circuit(path), path)


# ==============================================================================
# HBT array
# ==============================================================================

def units(group, count, prefix):
    return [{"name": f"{prefix}{n}", "group": group} for n in range(count)]


def centroid(slots, names):
    points = [slots[name] for name in names]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def test_hbt_plan_of_v0():
    assert layout.hbt_plan(73) == (9, 9, 48)
    assert layout.hbt_plan(1) == (1, 1, 8)


def test_hbt_groups_share_the_centroid():
    q1, q2, q3 = units("q1", 8, "a"), units("q2", 64, "b"), units("q3", 1, "c")
    slots = layout.hbt_slots(q1 + q2 + q3 + units("dummy", 48, "d"))
    centre = (5.0, 5.0)
    for group in (q1, q2, q3):
        assert centroid(slots, [one["name"] for one in group]) == pytest.approx(centre)
    assert len(set(slots.values())) == len(slots)


def test_hbt_smallest_group_is_central_in_either_order():
    small, large = units("q1", 8, "a"), units("q2", 64, "b")
    dummies = units("dummy", layout.hbt_plan(72)[2], "d")
    for order in (small + large, large + small):
        slots = layout.hbt_slots(order + dummies)
        worst_small = max(abs(slots[o["name"]][0] - 5) + abs(slots[o["name"]][1] - 4.5) for o in small)
        best_large = min(abs(slots[o["name"]][0] - 5) + abs(slots[o["name"]][1] - 4.5) for o in large)
        assert worst_small <= best_large


def test_hbt_dummies_one_short_fails_and_exact_passes():
    core = units("q1", 8, "a") + units("q2", 64, "b") + units("q3", 1, "c")
    needed = layout.hbt_plan(73)[2]
    with pytest.raises(layout.LayoutError, match=f"needs {needed} dummies"):
        layout.hbt_slots(core + units("dummy", needed - 1, "d"))
    assert len(layout.hbt_slots(core + units("dummy", needed, "d"))) == 73 + needed


def test_hbt_positions_of_the_circuit_are_used():
    instances = [dict(one, pos=[n // 3, n % 3]) for n, one in enumerate(units("q1", 9, "a"))]
    slots = layout.hbt_slots(instances)
    assert [slots[f"a{n}"] for n in range(9)] == [(n % 3, n // 3) for n in range(9)]


@pytest.mark.parametrize("positions, cause", [
    ([[0, 0], [0, 1], None], "every HBT needs a pos"),
    ([[0, 0], [0, 1], [0, -1]], "every HBT needs a pos"),
    ([[0, 0], [0, 1], [0, 1.0]], "every HBT needs a pos"),
    ([[0, 0], [0, 1], [0, 1, 2]], "every HBT needs a pos"),
    ([[0, 0], [0, 1], [0, 1]], "same pos"),
])
def test_bad_hbt_positions_fail(positions, cause):
    instances = [dict(one, pos=position) for one, position in zip(units("q1", 3, "a"), positions)]
    instances = [{key: value for key, value in one.items() if value is not None} for one in instances]
    with pytest.raises(layout.LayoutError, match=cause):
        layout.hbt_slots(instances)


def hbt(name, row, column, net_x, width=2000):
    """A unit without a kit cell at pos [row, column], one terminal per (net, x) facing down."""
    instance = {"name": name, "group": "q", "device": "npn13G2", "params": {}, "pos": [row, column]}
    terminals = [layout.Terminal(net, x - width // 2, 0, "down", "Metal1") for net, x in net_x]
    return layout.Device(instance, None, (-width // 2, -500, width // 2, 500), [], terminals, "npn13G2")


def test_hbt_rows_share_a_channel_where_their_stubs_interleave():
    devices = [hbt(f"Q{r}{c}", r, c, [("VSS", 1000), (f"N{r}", 300)]) for r in range(3) for c in range(2)]
    placements, joined = layout.hbt_placements(devices)
    assert joined == [0]
    assert all(device.turn == layout.R180 for device, _ in placements[0])
    assert all(device.turn == 0 for row in placements[1:] for device, _ in row)
    assert {t.side for device, _ in placements[0] for t in device.terminals} == {"up"}
    rows = layout.placed_rows((placements, joined))
    assert [row.joined for row in rows] == [True, False, False]


def test_hbt_rows_whose_stubs_clash_stay_apart():
    # Turned, the stub at 700 lands at 1300, closer than a pitch to the upper row's stub of another net at 1000.
    devices = [hbt(f"Q{r}", r, 0, [(f"N{r}", 700), ("VSS", 1000)]) for r in range(2)]
    placements, joined = layout.hbt_placements(devices)
    assert joined == []
    assert all(device.turn == 0 for row in placements for device, _ in row)


def test_hbt_dummies_past_the_ring_go_above_it():
    core = units("q1", 4, "a")
    needed = layout.hbt_plan(4)[2]
    slots = layout.hbt_slots(core + units("dummy", needed + 3, "d"))
    assert len(set(slots.values())) == len(slots)
    assert max(row for _, row in slots.values()) == 4


# ==============================================================================
# Leg array
# ==============================================================================

V2_MEMBERS = [("REF", 3)] + [(f"OUT{n}", 3) for n in range(1, 13)] + [("TAC_OUT", 4)]


def leg_units(members):
    return [{"name": f"XM{member}_{k}", "member": member} for member, count in members for k in range(count)]


def leg_dummies(count):
    return [{"name": f"XDPL{n}"} for n in range(1, count + 1)]


def member_offsets(slots, units, rows):
    """Centroid offset (columns, rows) of each member from the middle of the array's slots."""
    columns = [column for _, column in slots.values()]
    middle = (Fraction(rows - 1, 2), (min(columns) + max(columns)) / 2)
    offsets = {}
    for unit in units:
        offsets.setdefault(unit["member"], []).append(slots[unit["name"]])
    return {member: (sum(c for _, c in places) / len(places) - middle[1],
                     sum(r for r, _ in places) / len(places) - middle[0]) for member, places in offsets.items()}


@pytest.mark.parametrize("units, rows, expected", [
    (43, 3, [14, 15, 14]),
    (42, 3, [14, 14, 14]),
    (44, 3, [15, 14, 15]),
    (45, 3, [15, 15, 15]),
    (14, 4, [3, 4, 4, 3]),
    (11, 2, [5, 6]),
])
def test_array_rows_are_mirrored_where_the_count_allows(units, rows, expected):
    assert layout.array_shape(units, rows) == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_array_members_share_the_centre_in_either_file_order(reverse):
    units, dummies = leg_units(V2_MEMBERS), leg_dummies(6)
    if reverse:
        units, dummies = units[::-1], dummies[::-1]
    slots = layout.array_slots(units, dummies)
    assert len(slots) == 49
    assert len(set(slots.values())) == 49
    offsets = member_offsets(slots, units, 3)
    assert set(offsets) == {member for member, _ in V2_MEMBERS}
    assert all(offset == (0, 0) for offset in offsets.values())


def test_array_order_does_not_follow_the_file_order():
    units, dummies = leg_units(V2_MEMBERS), leg_dummies(6)
    assert layout.array_slots(units, dummies) == layout.array_slots(units[::-1], dummies[::-1])


def test_array_spreads_each_leg_over_the_three_rows():
    units = leg_units(V2_MEMBERS)
    slots = layout.array_slots(units, leg_dummies(6))
    for member, count in V2_MEMBERS:
        rows = sorted(slots[unit["name"]][0] for unit in units if unit["member"] == member)
        assert rows == ([0, 1, 1, 2] if count == 4 else [0, 1, 2])


@pytest.mark.parametrize("dummy_count", [2, 6, 10])
def test_array_dummies_end_every_row(dummy_count):
    units = leg_units(V2_MEMBERS)
    dummies = leg_dummies(dummy_count)
    slots = layout.array_slots(units, dummies)
    names = {dummy["name"] for dummy in dummies}
    for row in range(dummy_count // 2):
        places = sorted((column, name) for name, (r, column) in slots.items() if r == row)
        assert {places[0][1], places[-1][1]} <= names
        assert sum(name in names for _, name in places) == 2


@pytest.mark.parametrize("dummy_count", [0, 1, 5])
def test_array_with_an_odd_or_no_dummy_count_fails(dummy_count):
    with pytest.raises(layout.LayoutError, match=f"two dummies for each row, the circuit has {dummy_count}"):
        layout.array_slots(leg_units(V2_MEMBERS), leg_dummies(dummy_count))


@pytest.mark.parametrize("reverse", [False, True])
def test_array_without_an_exact_order_stays_within_a_third_of_a_pitch(reverse):
    # Three rows of 3, 4 and 3 hold no triple whose sum is zero, so REF and OUT1 cannot be exact.
    members = [("REF", 3), ("OUT1", 3), ("TAC_OUT", 4)]
    units = leg_units(members)[::-1] if reverse else leg_units(members)
    offsets = member_offsets(layout.array_slots(units, leg_dummies(6)), units, 3)
    assert offsets["TAC_OUT"] == (0, 0)
    assert max(abs(value) for offset in offsets.values() for value in offset) <= Fraction(1, 3)
    assert any(offset != (0, 0) for offset in offsets.values())


@pytest.mark.parametrize("member", [None, "", "  ", 5, ["OUT1"]])
def test_array_unit_with_a_garbled_member_fails(member):
    units = leg_units(V2_MEMBERS)
    if member is None:
        units[7].pop("member")
    else:
        units[7]["member"] = member
    with pytest.raises(layout.LayoutError, match=f"leg unit {units[7]['name']} has no member"):
        layout.array_slots(units, leg_dummies(6))


def pmos(name, group, pins, width, terminals, **extra):
    """A PMOS without a kit cell, its terminals (net, x, side, pin) along its bottom or top."""
    instance = {"name": name, "group": group, "device": "sg13_hv_pmos", "params": {"w_um": 7.7}, "pins": pins,
                **extra}
    terminals = [layout.Terminal(net, x, -4000 if side == "down" else 4000, side, "Metal1", pin)
                 for net, x, side, pin in terminals]
    return layout.Device(instance, None, (0, -4470, width, 4470), [], terminals, "sg13_hv_pmos")


def leg_unit(name, member, drain):
    pins = {"d": drain, "g": "PG", "s": "VDD", "b": "VDD"}
    return pmos(name, "pleg", pins, 8220, [("VDD", 150, "down", ""), (drain, 6830, "down", ""),
                                           ("PG", 3490, "up", "g")], member=member)


def cascode(name, source, drain, gate="PC"):
    pins = {"d": drain, "g": gate, "s": source, "b": "VDD"}
    return pmos(name, "pcas", pins, 2920, [(source, 150, "down", ""), (drain, 1530, "down", ""),
                                           (gate, 840, "up", "g")])


def small_array():
    units, cascodes = [], []
    for member, count in (("REF", 3), ("OUT1", 3), ("OUT2", 3)):
        for k in range(count):
            units.append(leg_unit(f"XM{member}_{k}", member, f"{member}_{k}_S"))
            cascodes.append(cascode(f"XM{member}_{k}C", f"{member}_{k}_S", member))
    units.append(leg_unit("XMT_0", "TAC_OUT", "T_0_S"))
    cascodes += [cascode("XMT_0A", "T_0_S", "TAC_OUT", "CA"), cascode("XMT_0B", "T_0_S", "VSS", "CB")]
    dummies = [pmos(f"XD{n}", "pleg_dummy", {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"}, 8220,
                    [("VDD", 150, "down", ""), ("VDD", 6830, "down", ""), ("VDD", 3490, "up", "g")])
               for n in range(4)]
    return units, cascodes, dummies


def test_array_puts_each_cascode_over_its_unit():
    units, cascodes, dummies = small_array()
    placements, joined = layout.array_placements(units, dummies, units + cascodes + dummies)
    assert joined == [0, 2]
    x_of = {device.instance["name"]: x for row in placements for device, x in row}
    row_of = {device.instance["name"]: index for index, row in enumerate(placements) for device, _ in row}
    for unit in units:
        name = unit.instance["name"]
        assert row_of[name] % 2 == 0
        assert {t.side for t in unit.terminals if t.pin == "g"} == {"down"}
        assert {t.side for t in unit.terminals if t.pin != "g"} == {"up"}
        first = name + ("A" if name == "XMT_0" else "C")
        assert row_of[first] == row_of[name] + 1
        assert x_of[first] + 150 == x_of[name] + 6830
    assert x_of["XMT_0B"] == x_of["XMT_0A"] + 2920 + layout.LIKE_GAP


def test_array_pitch_grows_for_cascodes_wider_than_the_unit():
    # Short units (the short_mirror_l fault) carry cascode stacks wider than
    # themselves; the pitch grows so that neighbouring stacks keep their gap.
    units, cascodes, dummies = small_array()
    wide = cascode("XMT_0B", "T_0_S", "VSS", "CB")
    wide.outline = (0, -4470, 6000, 4470)
    cascodes = [wide if device.instance["name"] == "XMT_0B" else device for device in cascodes]
    placements, _ = layout.array_placements(units, dummies, units + cascodes + dummies)
    for placed in placements:
        for (left, x1), (right, x2) in zip(placed, placed[1:]):
            assert x2 >= x1 + left.width + layout.LIKE_GAP


def test_array_unit_without_a_cascode_fails():
    units, cascodes, dummies = small_array()
    cascodes = [device for device in cascodes if device.instance["name"] != "XMOUT1_1C"]
    with pytest.raises(layout.LayoutError, match="XMOUT1_1 has no cascode"):
        layout.array_placements(units, dummies, units + cascodes + dummies)


def test_array_cascode_of_two_units_fails():
    units, cascodes, dummies = small_array()
    units[1].instance["pins"]["d"] = "REF_0_S"
    units[1].terminals[1].net = "REF_0_S"
    with pytest.raises(layout.LayoutError, match="is not a cascode of that unit alone"):
        layout.array_placements(units, dummies, units + cascodes + dummies)


def test_guard_band_wraps_the_inner_ring_on_every_side():
    band = 1860
    row = layout.Row([(part("P", "g", [], kind="sg13_hv_pmos"), 0)])
    row.channels = {"down": layout.Channel([]), "up": layout.Channel([])}
    guarded = layout.Region("array", [row], "VDD", "nwell", guard="VSS", band=band)
    assert guarded.ring_width == row.width + 2 * (layout.INNER + band)
    top = layout.stack_rows(guarded, 0)
    assert guarded.strips[0] == band
    assert top == guarded.top + band
    assert layout.Region("leg", [row], "VDD", "nwell", band=band).band == 0


REACH = 20000   # nm, the kit's LU.b distance


def tied_row(height, n_active, down_tracks, up_tracks, width=2000, x=20000):
    """A row of one NMOS part at x with its N+ Activ boxes, and channels of so many tracks."""
    device = part("XMN", "n", [], width=width, height=height, kind="sg13_hv_nmos")
    device.n_active = [(x1, y1 + device.outline[1], x2, y2 + device.outline[1]) for x1, y1, x2, y2 in n_active]
    row = layout.Row([(device, x)])
    row.channels = {}
    for side, count in (("down", down_tracks), ("up", up_tracks)):
        channel = layout.Channel([("A", 0, None, None)] if count else [])
        channel.count = count
        row.channels[side] = channel
    return row


def tied_region(*rows, width=60000):
    """A region whose ring sides lie more than the reach from the middle of its rows."""
    return layout.Region("core", list(rows), "VSS", "pwell", width=width, reach=REACH)


# Worked out from TAP 600, CLEAR 1000 and CHANNEL_EDGE 400: the first strip's top
# is at 600, a row of n down tracks has its base at 2800 + 600 n, and the strip
# over a row of top t and m up tracks starts at t + 1600 + 600 m. With 28 down
# tracks a 1000 nm row's N+ Activ ends at 20600, just the reach above 600; with
# 29 it ends 600 nm further, and 30 up tracks keep the next strip more than the
# reach above it. The strip laid in the down channel starts CLEAR + TAP below
# the row's base. The region is 60 um wide, and the device sits 20 um from its left.
@pytest.mark.parametrize("down, strips", [
    (28, [0, 20600 + 1600 + 18000]),
    (29, [0, 20200 - 1600, 21200 + 1600 + 18000]),
])
def test_strip_goes_in_the_channel_under_a_row_just_past_the_reach(down, strips):
    region = tied_region(tied_row(1000, [(0, 0, 2000, 1000)], down, 30))
    layout.stack_rows(region, 0)
    assert region.strips == strips
    assert region.channel_strips == set(strips[1:-1])
    assert region.rows[0].base == 2800 + 600 * down


def test_strip_goes_in_the_channel_over_a_row_whose_n_active_is_at_its_top():
    # No down tracks: the base is at 1600 and the N+ Activ at 20600 to 21600,
    # so only a strip over the row, at 21600 + 1000, brings it within reach.
    region = tied_region(tied_row(20000, [(0, 19000, 2000, 20000)], 0, 30))
    layout.stack_rows(region, 0)
    assert region.strips == [0, 22600, 21600 + 1600 + 18000]
    assert region.channel_strips == {22600}


def test_strips_in_channels_move_no_row_or_track():
    placed = []
    for reach in (REACH, 0):
        rows = [tied_row(1000, [(0, 0, 2000, 1000)], 29, 30), tied_row(20000, [(0, 19000, 2000, 20000)], 0, 30)]
        region = tied_region(*rows)
        region.reach = reach
        layout.stack_rows(region, 0)
        placed.append([(row.base, row.channels["down"].y, row.channels["up"].y) for row in rows] + [region.top])
    assert placed[0] == placed[1]


def test_n_active_near_a_ring_side_needs_no_strip():
    # The same row as the one that gets a strip under it, its device at the
    # row's left, with its N+ Activ ending just within the reach of the ring's
    # left side or just past it (side at 0 to 600, content from 1600).
    for x2, expected in ((REACH + layout.TAP - layout.INNER, 2), (REACH + layout.TAP - layout.INNER + 10, 3)):
        region = tied_region(tied_row(1000, [(x2 - 2000, 0, x2, 1000)], 29, 30, width=x2, x=0))
        layout.stack_rows(region, 0)
        assert len(region.strips) == expected


def test_n_active_near_the_right_side_needs_no_strip():
    # In a 60 um region the ring is 63.2 um wide, its right side's inner edge
    # at 62.6 um, and content x 41 um lies just the reach from it.
    for x1, expected in ((41000, 2), (40990, 3)):
        region = tied_region(tied_row(1000, [(0, 0, 2000, 1000)], 29, 30, x=x1))
        layout.stack_rows(region, 0)
        assert len(region.strips) == expected


def test_joined_rows_share_one_run_between_strips():
    rows = [layout.Row([]) for _ in range(4)]
    rows[0].joined = rows[2].joined = True
    assert [len(run) for run in layout.bays(rows)] == [2, 2]
    rows[2].joined = False
    assert [len(run) for run in layout.bays(rows)] == [2, 1, 1]


def test_row_out_of_reach_of_any_strip_fails():
    region = tied_region(tied_row(45000, [(0, 0, 2000, 45000)], 0, 0))
    with pytest.raises(layout.LayoutError, match="core: the N\\+ Activ of the row of XMN lies further than 20 um"):
        layout.stack_rows(region, 0)


def test_region_without_reach_gets_no_strip_for_its_n_active():
    region = tied_region(tied_row(1000, [(0, 0, 2000, 1000)], 29, 30))
    region.reach = 0
    layout.stack_rows(region, 0)
    assert len(region.strips) == 2


def test_strip_under_a_shelved_row_stays_clear_of_the_shelf_s_first_strip():
    row = tied_row(1000, [(0, 0, 2000, 1000)], 29, 30)
    shelf_row = layout.Row([(part("R", "r", [], width=1000, height=500), 0)])
    shelf_row.channels = {"down": layout.Channel([]), "up": layout.Channel([])}
    row.shelf = layout.Region("core shelf", [shelf_row], "VSS", "pwell", 2000, nested=True, reach=REACH)
    region = tied_region(row)
    layout.stack_rows(region, 0)
    # the down channel ends at 2800 + 600 * 29 - 400, where the shelf's first strip starts
    assert region.strips[1] == 18600 and row.shelf.strips[0] == 19800
    assert row.shelf.strips[0] - (region.strips[1] + layout.TAP) == 600


def test_rows_a_period_apart_get_channels_of_one_height():
    rows = []
    for count in (2, 5, 3, 1):
        row = layout.Row([])
        row.channels = {"down": layout.Channel([]), "up": layout.Channel([])}
        row.channels["up"].count = count
        rows.append(row)
    layout.even_channels(layout.Region("array", rows, "VDD", "nwell", period=2))
    assert [row.channels["up"].count for row in rows] == [3, 5, 3, 5]


# ==============================================================================
# Rows
# ==============================================================================

def part(name, group, terminals, width=1000, height=1000, kind="rppd", pins=None, **extra):
    """A device without a kit cell, for the planning functions."""
    instance = {"name": name, "group": group, "device": kind, "params": {"w_um": 0.5}, "pins": pins or {}, **extra}
    terminals = [layout.Terminal(net, 0, y, side, "Metal1") for net, y, side in terminals]
    return layout.Device(instance, None, (0, -(height // 2), width, height - height // 2), [], terminals, kind)


def strip(name, group, first, second, order=0, w_um=0.5):
    """A resistor strip between nets first (below) and second (above)."""
    device = part(name, group, [(first, -400, "down"), (second, 400, "up")], pins={"p1": first, "p2": second},
                  order=order)
    device.instance["params"]["w_um"] = w_um
    return device


def mos(l_um, w_um, ng=1):
    return {"device": "sg13_hv_nmos", "params": {"l_um": l_um, "w_um": w_um, "ng": ng}}


@pytest.mark.parametrize("instance, expected", [
    (mos(40.0, 4.0), True),
    (mos(39.9, 0.3), False),
    (mos(40.0, 4.01), False),
    (mos(100.0, 0.3, ng=2), False),
])
def test_long_devices_are_turned_past_both_limits(instance, expected):
    assert layout.is_long(instance) is expected


def test_chain_reaches_each_link_from_one_channel():
    strips = [part(f"R{n}", "r", [(f"N{n}", -400, "down"), (f"N{n + 1}", 400, "up"), ("VSS", 0, "down")])
              for n in range(5)]
    layout.chain(strips)
    for left, right in zip(strips, strips[1:]):
        link = [t.net for t in right.terminals if t.net in {u.net for u in left.terminals} and t.net != "VSS"][0]
        assert left.side_of(link) == right.side_of(link)


def test_mirror_moves_terminals_across():
    device = part("R", "r", [("A", -400, "down"), ("B", 400, "up")])
    device.mirror()
    assert [(t.net, t.y, t.side) for t in device.terminals] == [("A", 400, "up"), ("B", -400, "down")]
    assert device.turn == layout.M0


def test_dummies_sit_at_both_ends_of_their_group():
    members = [part(f"M{n}", "pmir", [], order=n) for n in (2, 1, 3)]
    dummies = [part(f"D{n}", "pmir_dummy", []) for n in range(2)]
    names = [d.instance["name"] for d in layout.matched_blocks(dummies[:1] + members + dummies[1:])]
    assert names == ["D0", "M1", "M2", "M3", "D1"]


@pytest.mark.parametrize("kinds, gap", [
    (("rppd", "rppd", "rppd"), layout.LIKE_GAP),
    (("sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos"), layout.LIKE_GAP),
    (("rppd", "sg13_hv_nmos", "rppd"), layout.DEVICE_GAP),
    (("cap_cmim", "cap_cmim", "cap_cmim"), layout.DEVICE_GAP),
])
def test_pack_wraps_just_past_the_width(kinds, gap):
    parts = [part(f"P{n}", "g", [], width=1000, kind=kind) for n, kind in enumerate(kinds)]
    fits = 3 * 1000 + 2 * gap
    assert len(layout.pack(parts, fits)) == 1
    assert len(layout.pack(parts, fits - 1)) == 2


# ------------------------------------------------------------------------------
# Strip banks
# ------------------------------------------------------------------------------

def chain_of(group, count, prefix, start, end):
    nets = [start] + [f"{prefix}{n}" for n in range(1, count)] + [end]
    return [strip(f"X{prefix}{n}", group, nets[n], nets[n + 1], order=n + 1) for n in range(count)]


def bank_positions(sequence, group):
    return [index for index, device in enumerate(sequence) if device.instance["group"] == group]


@pytest.mark.parametrize("first", ["r1", "r2"])
def test_bank_interleaves_its_groups_with_the_dummies_at_both_ends(first):
    # Groups of 2 and 6 tie at 1/4 and 3/4 of the bank, where the ties are broken mirror-wise.
    r1 = chain_of("r1", 2, "R1_", "B", "C")
    r2 = chain_of("r2", 6, "R2_", "R2T", "VSS")
    dummies = [strip(f"XD{n}", "r1dummy", "VSS", "VSS") for n in range(2)]
    groups = r1 + r2 if first == "r1" else r2 + r1
    sequence = layout.strip_banks(dummies[:1] + groups + dummies[1:])
    labels = [device.instance["group"] for device in sequence]
    assert labels[0] == labels[-1] == "r1dummy"
    assert labels == labels[::-1]
    middle = (len(sequence) - 1) / 2
    for group in ("r1", "r2"):
        places = bank_positions(sequence, group)
        assert sum(places) / len(places) == pytest.approx(middle)
    assert [sequence[index].instance["name"] for index in bank_positions(sequence, "r1")] == ["XR1_0", "XR1_1"]


def test_bank_of_odd_groups_is_symmetric_but_for_its_middle_pair():
    sequence = layout.strip_banks(chain_of("r1", 3, "R1_", "B", "C") + chain_of("r2", 9, "R2_", "R2T", "VSS"))
    labels = [device.instance["group"] for device in sequence]
    assert labels[:5] == labels[-1:-6:-1]
    assert labels[5:7] == ["r2", "r1"]
    r1_places = bank_positions(sequence, "r1")
    assert all(b - a > 1 for a, b in zip(r1_places, r1_places[1:]))


def test_strips_of_another_width_form_their_own_bank():
    narrow = chain_of("r1", 2, "A", "B", "C")
    wide = [strip(f"XW{n}", "rw", "P", "Q", order=n, w_um=1.0) for n in range(2)]
    sequence = layout.strip_banks(narrow + wide)
    assert [device.instance["group"] for device in sequence] == ["r1", "r1", "rw", "rw"]


def test_interleaved_chains_reach_each_link_from_one_channel():
    sequence = layout.strip_banks(chain_of("r1", 3, "R1_", "B", "C") + chain_of("r2", 9, "R2_", "R2T", "VSS"))
    layout.chain(sequence)
    for group in ("r1", "r2"):
        members = [device for device in sequence if device.instance["group"] == group]
        for left, right in zip(members, members[1:]):
            link = right.instance["pins"]["p1"]
            assert link == left.instance["pins"]["p2"]
            assert left.side_of(link) == right.side_of(link)


@pytest.mark.parametrize("reverse", [False, True])
def test_chain_follows_the_device_it_shares_most_with(reverse):
    # The last device shares one link with the first and a supply with the second.
    first = part("A", "g", [("L", -400, "down"), ("X", 400, "up")])
    second = part("B", "g", [("S", -400, "down"), ("Y", 400, "up")])
    last = part("C", "g", [("L", -400, "down"), ("S", 400, "up")])
    supply = [part(f"S{n}", "h", [("S", -400, "down")]) for n in range(3)]
    middle = [second] + supply
    sequence = [first] + (middle[::-1] if reverse else middle) + [last]
    layout.chain(sequence)
    assert first.side_of("L") == last.side_of("L")


# ------------------------------------------------------------------------------
# Pairs and shelves
# ------------------------------------------------------------------------------

def test_a_device_is_followed_by_its_only_partner():
    mirror = [part(f"M{n}", "pmir", [], kind="sg13_hv_pmos", pins={"d": f"S{n}", "g": "PG", "s": "VDD"})
              for n in range(3)]
    cascode = [part(f"C{n}", "pcas", [], kind="sg13_hv_pmos", pins={"d": "OUT", "g": "PC", "s": f"S{n}"})
               for n in range(3)]
    names = [device.instance["name"] for device in layout.paired(mirror + cascode, mirror + cascode)]
    assert names == ["M0", "C0", "M1", "C1", "M2", "C2"]


def test_a_net_on_three_devices_makes_no_pair():
    devices = [part(f"M{n}", "g", [], kind="sg13_hv_nmos", pins={"d": "X", "s": f"N{n}"}) for n in range(3)]
    tail = part("T", "h", [], kind="sg13_hv_nmos", pins={"d": "Y", "s": "X"})
    names = [device.instance["name"] for device in layout.paired(devices + [tail], devices + [tail])]
    assert names == ["M0", "M1", "M2", "T"]


def shelf_case(tall_height):
    region = layout.Region("core", [], "VSS", "pwell")
    tall = [part("T", "weak", [], width=2000, height=tall_height, kind="sg13_hv_nmos")]
    short = [part(f"S{n}", "r", [], width=1000, height=5000) for n in range(4)]
    width = 2000 + layout.CLEAR + layout.INNER + 4 * 1000 + 3 * layout.LIKE_GAP
    return layout.shelved_rows(tall, short, width, region), width


def test_shelf_takes_a_row_that_just_fits_beside_the_tall_devices():
    rows, width = shelf_case(layout.TAP + 5000 + layout.SHELF_ROW)
    assert len(rows) == 1
    assert rows[0].shelf is not None and len(rows[0].shelf.rows) == 1
    assert rows[0].width == width
    assert len(rows[0].shelf.rows[0].placed) == 4


def test_shelf_refuses_a_row_just_too_tall():
    rows, _ = shelf_case(layout.TAP + 5000 + layout.SHELF_ROW - 1)
    assert rows[0].shelf is None
    assert len(rows) == 2


def test_shelf_stops_at_a_device_wider_than_itself():
    region = layout.Region("leg", [], "VDD", "nwell")
    tall = [part("T", "weak", [], width=2000, height=100000)]
    short = [part("S0", "r", [], width=1000), part("S1", "r", [], width=50000)]
    rows = layout.shelved_rows(tall, short, 2000 + layout.CLEAR + layout.INNER + 10000, region)
    assert [len(row.shelf.rows) if row.shelf else 0 for row in rows] == [1, 0]
    assert rows[1].placed[0][0].instance["name"] == "S1"


def test_tracks_are_shared_only_by_spans_apart():
    stubs = [("A", 0, None, None), ("A", 2000, None, None), ("B", 2000 + layout.WIRE + layout.PITCH, None, None),
             ("C", 1000, None, None), ("C", 5000, None, None)]
    channel = layout.Channel(stubs)
    layout.assign_tracks(channel, {})
    assert channel.tracks["A"] == channel.tracks["B"]
    assert channel.tracks["C"] != channel.tracks["A"]
    assert channel.count == 2


def test_logic_tracks_lie_a_gap_beyond_the_analog_ones():
    stubs = [("A", 0, None, None), ("L", 0, None, None), ("B", 5000, None, None),
             ("M", 20000, None, None)]
    channel = layout.Channel(stubs)
    layout.assign_tracks(channel, {}, logic={"L", "M"})
    analog = {channel.tracks["A"], channel.tracks["B"]}
    assert min(channel.tracks["L"], channel.tracks["M"]) > max(analog) + layout.LOGIC_GAP
    assert channel.count == max(channel.tracks.values()) + 1


def test_logic_tracks_without_analog_ones_need_no_gap():
    channel = layout.Channel([("L", 0, None, None), ("M", 0, None, None)])
    layout.assign_tracks(channel, {}, logic={"L", "M"})
    assert sorted(channel.tracks.values()) == [0, 1]


def _mos_part(name, group, d, g, s):
    return part(name, group, [], kind="sg13_hv_nmos", pins={"d": d, "g": g, "s": s, "b": "VSS"})


def _pmos_part(name, group, d, g, s):
    return part(name, group, [], kind="sg13_hv_pmos", pins={"d": d, "g": g, "s": s, "b": "VDD"})


def test_follow_nets_are_the_pmos_gate_lines_and_mirror_drains():
    devices = [_pmos_part("XM1", "pleg", "M1_S", "PG", "VDD"),
               _pmos_part("XM1C", "pcas", "OUT1", "PC", "M1_S"),
               _pmos_part("XB", "pbias", "PC", "PC", "VDD"),
               # an uncascoded PMOS: its drain is an output, not a line
               _pmos_part("XK", "pmir", "SUM", "PGP", "VDD"),
               # a logic inverter's input is logic, not a line
               _pmos_part("XI", "plogic", "Y", "CODE", "VDD"),
               _mos_part("XN", "nsum", "PG", "NC", "VSS")]
    assert layout.follow_nets(devices, "VDD") == {"PG", "M1_S", "PC", "PGP"}
    assert layout.follow_nets(devices, "VDD", logic={"PC"}) == {"PG", "M1_S", "PGP"}


def test_switched_nets_are_every_pin_of_a_logic_device_or_switch():
    devices = [_pmos_part("XS", "pswitch", "CA1", "ENB1", "PCT"),
               _pmos_part("XM", "pleg", "M_S", "PG", "VDD")]
    assert layout.switched_nets(devices) == {"CA1", "ENB1", "PCT", "VDD"}


def _lines_channel():
    return layout.Channel([("PG", 0, None, None), ("OUT1", 0, None, None),
                           ("PCT", 3000, None, None), ("EN1", 0, None, None)])


def test_lines_lie_behind_a_vdd_and_a_vss_track():
    channel = _lines_channel()
    spine_x = {"VDD": 9000, "VSS": 10000, "PG": 11000, "OUT1": 12000, "PCT": 13000,
               "EN1": 14000}
    layout.assign_tracks(channel, spine_x, logic={"EN1"}, follow={"PG", "PCT"},
                         shields=("VDD", "VSS"), kicked={"PCT"})
    tracks = channel.tracks
    # the gate line first, then VDD, the line that a switch charges, VSS, the
    # output, a gap and the logic net
    assert tracks["PG"] < tracks["VDD"] < tracks["PCT"] < tracks["VSS"] < tracks["OUT1"]
    assert tracks["EN1"] == tracks["OUT1"] + 1 + layout.LOGIC_GAP
    # each shield runs from the channel's first stub to its own spine
    assert channel.spans["VDD"] == (0, 9000)
    assert channel.spans["VSS"] == (0, 10000)


@pytest.mark.parametrize("order", [0, 1])
def test_lines_are_walled_whichever_net_comes_first(order):
    stubs = [("OUT1", 500, None, None), ("PG", 0, None, None)]
    channel = layout.Channel(stubs if order else stubs[::-1])
    layout.assign_tracks(channel, {"VDD": 5000, "VSS": 6000}, follow={"PG"},
                         shields=("VDD", "VSS"))
    assert channel.tracks["PG"] < channel.tracks["VDD"] < channel.tracks["VSS"] \
        < channel.tracks["OUT1"]


def test_a_channel_of_lines_alone_needs_no_wall():
    channel = layout.Channel([("PG", 0, None, None), ("PC", 5000, None, None)])
    layout.assign_tracks(channel, {"VDD": 9000, "VSS": 9600}, follow={"PG", "PC"},
                         shields=("VDD", "VSS"))
    assert "VDD" not in channel.tracks and "VSS" not in channel.tracks
    assert channel.count == 1


def test_a_wall_needs_the_spine_of_its_supply():
    channel = layout.Channel([("PG", 0, None, None), ("OUT1", 0, None, None)])
    layout.assign_tracks(channel, {"VSS": 9600}, follow={"PG"}, shields=("VDD", "VSS"))
    assert "VDD" not in channel.tracks
    assert channel.tracks["PG"] < channel.tracks["VSS"] < channel.tracks["OUT1"]


def test_spine_order_puts_lines_beside_the_supplies_and_the_charged_one_last():
    nets = ["VSS", "VDD", "A", "PCT", "PG", "L"]
    assert layout.spine_order(nets, {"L"}, set(), {"VSS", "VDD"}, {"PG", "PCT"}, True,
                              {"PCT"}) == ["VSS", "VDD", "PG", "PCT", "A", "L"]
    assert layout.spine_order(nets[::-1], {"L"}, set(), {"VSS", "VDD"}, {"PG", "PCT"}, False,
                              {"PCT"}) == ["L", "A", "PG", "PCT", "VDD", "VSS"]


def test_spine_classes_keep_detector_and_sense_nets_apart_from_logic():
    devices = [_mos_part("XI1", "nlogic", "Y", "CODE", "VSS"),
               _mos_part("XI2", "nlogic", "D2", "S2", "VSS"),
               _mos_part("XS", "nsense", "S2", "NC", "VSS"),
               _mos_part("XJ1", "inj", "PGP", "D", "VSS"),
               _mos_part("XJ2", "inj", "PG", "D2", "VSS")]
    logic, quiet = layout.spine_classes(devices)
    assert logic == {"Y", "CODE"}
    assert quiet == {"D", "D2", "S2"}


@pytest.mark.parametrize("nets, expected", [
    (["VSS", "VDD", "A", "Q", "L"], ["VSS", "VDD", "Q", "A", "L"]),
    (["L", "A", "Q", "VDD", "VSS"], ["L", "A", "Q", "VDD", "VSS"]),
])
def test_spine_order_puts_quiet_nets_beside_the_supplies(nets, expected):
    assert layout.spine_order(nets, {"L"}, {"Q"}, {"VSS", "VDD"}) == expected


def test_spine_order_of_shared_nets_puts_logic_first_and_quiet_last():
    assert layout.spine_order(["Q", "A", "L", "B"], {"L"}, {"Q"}, set()) == ["L", "A", "B", "Q"]


def test_logic_devices_go_last_in_their_row_sequence():
    sequence = [part("XL", "plogic", []), part("XA", "pmir", []), part("XS", "pswitch", []),
                part("XB", "pcas", [])]
    assert [d.instance["name"] for d in layout.logic_last(sequence)] == ["XA", "XB", "XL", "XS"]


class FakeColumn:
    """Channels with fixed tracks, for the clash check."""

    def __init__(self, tracks, spine_x):
        self.tracks = tracks
        self.spine_x = spine_x
        self.top = 0

    def channels(self):
        found = []
        for net, y in self.tracks:
            channel = layout.Channel([])
            channel.y = y - layout.CHANNEL_EDGE - layout.PITCH // 2
            channel.tracks = {net: 0}
            found.append(channel)
        return found


@pytest.mark.parametrize("right_tracks, clashing", [
    ([("M", 10000)], {"N"}),
    ([("M", 10000 + layout.PITCH - 1)], {"N"}),
    ([("M", 10000 + layout.PITCH)], set()),
    ([("N", 10000)], set()),
    ([("N", 10000 + layout.PITCH // 2)], {"N"}),
])
def test_middle_tracks_clash_only_within_a_pitch(right_tracks, clashing):
    # N's spine is right of M's, so N's left-hand track runs over the start of M's right-hand track.
    mirror = 100000
    left = FakeColumn([("N", 10000)], {"N": 50000 + layout.PITCH, "M": 50000})
    right = FakeColumn(right_tracks, {"N": mirror - 50000 - layout.PITCH, "M": mirror - 50000})
    chosen = layout.Plan([left, right], [], [], mirror, mirror)
    assert chosen.clashes() == clashing


def test_middle_tracks_in_spine_order_do_not_clash():
    mirror = 100000
    left = FakeColumn([("M", 10000)], {"N": 50000 + layout.PITCH, "M": 50000})
    right = FakeColumn([("N", 10000)], {"N": mirror - 50000 - layout.PITCH, "M": mirror - 50000})
    assert layout.Plan([left, right], [], [], mirror, mirror).clashes() == set()


class FakePlan:
    def __init__(self, width, height):
        self.width, self.height, self.area = width, height, width * height


@pytest.mark.parametrize("reverse", [False, True])
def test_least_plan_has_the_least_area_then_is_nearest_square(reverse):
    small, large, square, flat = FakePlan(10, 10), FakePlan(10, 11), FakePlan(20, 20), FakePlan(40, 10)
    for plans, expected in (([small, large], small), ([square, flat], square)):
        plans = plans[::-1] if reverse else plans
        assert layout.least(plans) is expected


def test_close_stubs_of_two_nets_fail():
    channel = layout.Channel([("A", 0, None, None), ("B", layout.PITCH - 100, None, None)])
    with pytest.raises(layout.LayoutError, match="stubs of A and B"):
        layout.check_stubs(channel, "row")


# ==============================================================================
# Rules
# ==============================================================================

N_ACTIVE_SCRIPT = """
import json
import sys

sys.path.insert(0, source)
from jolt_bias import layout
import klayout.db as db

circuit = layout.read_circuit(circuit_path)
drawn = db.Layout()
drawn.dbu = layout.DBU
builder = layout.Builder(drawn, layout.load_rules())
found = {}
for instance in circuit["instances"]:
    device = builder.device(instance)
    found[instance["name"]] = [[x2 - x1, y2 - y1] for x1, y1, x2, y2 in device.n_active]
with open(answers, "w") as handle:
    json.dump(found, handle)
"""


def test_n_active_of_each_kit_cell(tmp_path):
    script, answers = tmp_path / "n_active.py", tmp_path / "answers.json"
    script.write_text(N_ACTIVE_SCRIPT)
    environment = kit.find(kit.DEFAULT_KIT).klayout_env()
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"source={ROOT / 'src'}",
               "-rd", f"circuit_path={SMALL}", "-rd", f"answers={answers}"]
    done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = json.loads(answers.read_text())
    instances = {instance["name"]: instance for instance in small_circuit()["instances"]}
    for name, boxes in found.items():
        instance = instances[name]
        if instance["device"] in ("sg13_hv_pmos", "rppd"):
            assert boxes == [], name
        elif instance["device"] == "sg13_hv_nmos":
            # The channel's Activ is W across and longer than L, upright on a turned device.
            width, length = round(instance["params"]["w_um"] * 1000), round(instance["params"]["l_um"] * 1000)
            across = [box for box in boxes if width in box and max(box) > length]
            assert len(across) == 1, (name, boxes)
            assert (across[0][0] == width) == layout.is_long(instance), (name, boxes)
        else:
            assert boxes, name


def test_rules_come_from_the_kit():
    rules = layout.load_rules()
    assert rules["latchup_reach"] == 20000
    assert rules["metal1_area"] == 90000


def test_missing_rules_file_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot read"):
        layout.load_rules(tmp_path / "absent.json")


def test_rules_file_without_a_rule_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": {"Act_b": 0.21}}))
    with pytest.raises(layout.LayoutError, match="is missing"):
        layout.load_rules(path)
