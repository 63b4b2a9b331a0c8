# ==============================================================================
# test_layout.py    Tests of the layout generator
# ==============================================================================

import json
import os
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

from jolt_bias import layout

ROOT        = Path(__file__).resolve().parents[1]
LAYOUT_MAIN = ROOT / "src" / "jolt_bias" / "layout_main.py"
SMALL       = ROOT / "tests" / "cases" / "layout_small.json"
PIN_LAYER   = (50, 2)


# ==============================================================================
# Helpers
# ==============================================================================

def run_klayout(circuit, gds):
    """Runs the generator under KLayout and returns the finished process."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", PDK_ROOT=pdk_root)
    command = [klayout, "-zz", "-r", str(LAYOUT_MAIN), "-rd", f"circuit={circuit}", "-rd", f"gds={gds}"]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def read_gds(path):
    """Structure names, referenced names and texts (layer, type, string) of each structure."""
    data = Path(path).read_bytes()
    structures, current, text = {}, None, None
    position = 0
    while position < len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        body = data[position + 4:position + length]
        position += length
        if length < 4:
            raise ValueError(f"{path}: broken record at byte {position}")
        if kind == 0x06:
            current = body.rstrip(b"\0").decode()
            structures[current] = {"refs": set(), "texts": []}
        elif kind == 0x12 and current:
            structures[current]["refs"].add(body.rstrip(b"\0").decode())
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
])
def test_bad_circuit_fails(tmp_path, change, cause):
    circuit = small_circuit()
    change(circuit)
    with pytest.raises(layout.LayoutError, match=cause):
        layout.read_circuit(write(tmp_path / "bad.json", circuit))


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


def test_hbt_dummies_past_the_ring_go_above_it():
    core = units("q1", 4, "a")
    needed = layout.hbt_plan(4)[2]
    slots = layout.hbt_slots(core + units("dummy", needed + 3, "d"))
    assert len(set(slots.values())) == len(slots)
    assert max(row for _, row in slots.values()) == 4


# ==============================================================================
# Rows
# ==============================================================================

def part(name, group, terminals, width=1000, **extra):
    """A device without a kit cell, for the planning functions."""
    instance = {"name": name, "group": group, "device": "rppd", "params": {}, **extra}
    terminals = [layout.Terminal(net, 0, y, side, "Metal1") for net, y, side in terminals]
    return layout.Device(instance, None, (0, -500, width, 500), [], terminals, "rppd")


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


def test_pack_wraps_just_past_the_width():
    parts = [part(f"P{n}", "g", [], width=1000) for n in range(3)]
    fits = 3 * 1000 + 2 * layout.DEVICE_GAP
    assert len(layout.pack(parts, fits)) == 1
    assert len(layout.pack(parts, fits - 1)) == 2


def test_tracks_are_shared_only_by_spans_apart():
    stubs = [("A", 0, None, None), ("A", 2000, None, None), ("B", 2000 + layout.WIRE + layout.PITCH, None, None),
             ("C", 1000, None, None), ("C", 5000, None, None)]
    channel = layout.Channel(stubs)
    layout.assign_tracks(channel, {})
    assert channel.tracks["A"] == channel.tracks["B"]
    assert channel.tracks["C"] != channel.tracks["A"]
    assert channel.count == 2


def test_close_stubs_of_two_nets_fail():
    channel = layout.Channel([("A", 0, None, None), ("B", layout.PITCH - 100, None, None)])
    with pytest.raises(layout.LayoutError, match="stubs of A and B"):
        layout.check_stubs(channel, "row")


# ==============================================================================
# Rules
# ==============================================================================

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
