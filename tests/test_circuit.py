# ==============================================================================
# test_circuit.py    HBT grid, circuit checks, JSON reading and build
# ==============================================================================

import collections
import re
from pathlib import Path

import pytest

from jolt_bias import circuit, sizing
from jolt_bias.circuit import Circuit, CircuitError

ROOT    = Path(__file__).resolve().parents[1]
SIZED   = ROOT / "designs" / "dvbe_bias" / "sized.toml"
NETLIST = ROOT / "netlist" / "dvbe_bias.spice"
CASES   = Path(__file__).parent / "cases"

DESIGN_GROUPS = [("q4", 1), ("q1", 8), ("q2", 64)]


def sized_design() -> sizing.Sized:
    return sizing.read_toml(SIZED)


def _nmos(drain, gate, source="VSS"):
    return {"d": drain, "g": gate, "s": source, "b": "VSS"}


def _small(ports=("VDD", "VSS")) -> Circuit:
    small = Circuit("small", list(ports))
    small.add("XM1", "sg13_hv_nmos", {}, _nmos("VDD", "A"), "core", "g")
    small.add("XM2", "sg13_hv_nmos", {}, _nmos("A", "A"), "core", "g")
    return small


# ------------------------------------------------------------------------------
# HBT grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ring", [0, 1, 2])
def test_grid_of_the_design(ring):
    grid = circuit.hbt_grid(DESIGN_GROUPS, ring=ring)
    full = 9 + 2 * ring
    centre = full // 2
    assert {name: len(positions) for name, positions in grid.items()} == {
        "q4": 1, "q1": 8, "q2": 64, "dummy": 8 + full * full - 81}

    everything = [position for positions in grid.values() for position in positions]
    assert len(set(everything)) == len(everything) == full * full

    # centroids compared in integers, so the match is exact
    for name, count in DESIGN_GROUPS:
        assert sum(row for row, _ in grid[name]) == count * centre
        assert sum(col for _, col in grid[name]) == count * centre
    assert grid["q4"] == [(centre, centre)]


def test_ring_dummies_lie_outside_the_core():
    grid = circuit.hbt_grid(DESIGN_GROUPS, ring=1)
    ring = [(row, col) for row, col in grid["dummy"] if row in (0, 10) or col in (0, 10)]
    assert len(ring) == 40
    for name in ("q1", "q2", "q4"):
        assert all(1 <= row <= 9 and 1 <= col <= 9 for row, col in grid[name])


@pytest.mark.parametrize("groups", [
    [("q4", 1), ("q1", 6)],
    [("q4", 1), ("q1", 8), ("q2", 62)],
    [("q1", 4)],
], ids=["six", "sixty_two", "no_centre_unit"])
def test_group_not_filling_whole_orbits_fails(groups):
    with pytest.raises(CircuitError, match="does not fill whole orbits"):
        circuit.hbt_grid(groups)


# ------------------------------------------------------------------------------
# Circuit checks
# ------------------------------------------------------------------------------

def test_connected_circuit_passes():
    _small().check()


def test_floating_net_fails():
    small = _small()
    small.add("XM3", "sg13_hv_nmos", {}, _nmos("LOOSE", "A"), "core", "g")
    with pytest.raises(CircuitError, match="LOOSE"):
        small.check()


def test_net_on_one_instance_only_fails():
    small = _small()
    small.add("XM3", "sg13_hv_nmos", {}, _nmos("DIODE", "DIODE"), "core", "g")
    with pytest.raises(CircuitError, match="DIODE"):
        small.check()


def test_port_on_no_instance_fails():
    with pytest.raises(CircuitError, match="ports not on any instance: OUT1"):
        _small(ports=("VDD", "VSS", "OUT1")).check()


@pytest.mark.parametrize("name, device, pins, region, message", [
    ("XM9", "nokit_nmos",   _nmos("A", "A"),                          "core", "unknown device"),
    ("XM9", "sg13_hv_nmos", {"g": "A", "d": "A", "s": "VSS", "b": "VSS"}, "core", "pins"),
    ("XM9", "sg13_hv_nmos", _nmos("A", "A"),                          "pad",  "unknown region"),
    ("XM1", "sg13_hv_nmos", _nmos("A", "A"),                          "core", "used twice"),
], ids=["device", "pin_order", "region", "repeat"])
def test_bad_instance_is_refused(name, device, pins, region, message):
    with pytest.raises(CircuitError, match=message):
        _small().add(name, device, {}, pins, region, "g")


# ------------------------------------------------------------------------------
# JSON reading
# ------------------------------------------------------------------------------

def test_read_json_of_a_good_case():
    data = circuit.read_json(CASES / "circuit_good.json")
    assert data["name"] == "circuit_good"
    assert [item["name"] for item in data["instances"]] == ["XQ1", "XR1", "XM1", "XM2"]


@pytest.mark.parametrize("case, message", [
    ("circuit_no_ports.json",       "no field ports"),
    ("circuit_instance_no_pins.json", "instance 1 has no field pins"),
    ("circuit_garbled.json",        "not JSON"),
    ("circuit_unknown_device.json", "unknown device nokit_npn"),
    ("circuit_pin_order.json",      "XR1 pins are not"),
    ("circuit_absent.json",         "cannot be read"),
])
def test_read_json_of_a_bad_case_fails(case, message):
    with pytest.raises(CircuitError, match=message):
        circuit.read_json(CASES / case)


def test_write_then_read_json(tmp_path):
    path = _small().write_json(tmp_path / "small.json")
    data = circuit.read_json(path)
    assert data["generator"].startswith("jolt_bias.circuit")
    assert [item["name"] for item in data["instances"]] == ["XM1", "XM2"]


def test_write_json_checks_first(tmp_path):
    with pytest.raises(CircuitError, match="OUT1"):
        _small(ports=("VDD", "VSS", "OUT1")).write_json(tmp_path / "small.json")
    assert not (tmp_path / "small.json").exists()


# ------------------------------------------------------------------------------
# Build of the sized design
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    return circuit.build(sized_design())


def test_build_names_every_instance_once(built):
    names = [item.name for item in built.instances]
    assert len(names) == len(set(names))
    listed = re.findall(r"^(X\S+)", NETLIST.read_text(), re.MULTILINE)
    assert collections.Counter(names) == collections.Counter(listed)


def test_build_group_counts(built):
    sized = sized_design()
    counts = collections.Counter(item.group for item in built.instances)
    assert counts["q1"] == sized.q1_units == 8
    assert counts["q2"] == sized.q2_units == 64
    assert counts["q4"] == 1
    assert counts["dummy"] == 44
    assert counts["r1"] == sized.r1_strips
    assert counts["weak"] == sized.weak_count
    assert counts["q3"] == sized.q3_units == 4
    assert counts["r2"] == sized.r2_strips
    assert counts["cc"] == 1
    # PTAT mirror: P1, P2, P3, P5, P6, P7, P8 and the PTAT copy P9
    assert counts["pmir"] == 8
    # leg reference and legs of three units each, and the TAC leg of four
    assert counts["pleg"] == (1 + sized.leg_count) * sized.leg_units + sized.tac_units == 43
    # each steered TAC unit has a second cascode
    assert counts["pcas"] == (counts["pmir"] + counts["pctat"] + counts["pleg"]
                              + sized.tac_units - 1)
    assert counts["pswitch"] == 4 * (sized.tac_units - 1)


def test_build_tac_decode_truth_table(built):
    """Unit k of the TAC leg is on from code k. The decode gates of the netlist are
    evaluated switch by switch, PMOS pull-ups against NMOS pull-downs."""
    gates = {}
    for item in built.instances:
        if item.group in ("plogic", "nlogic"):
            gates.setdefault(item.pins["d"], []).append(item)

    def evaluate(net, levels):
        if net in levels:
            return levels[net]
        pull_up = _conducts(net, "VDD", gates, levels, evaluate, "sg13_hv_pmos")
        pull_down = _conducts(net, "VSS", gates, levels, evaluate, "sg13_hv_nmos")
        assert pull_up != pull_down, f"{net} is driven both ways or not at all"
        levels[net] = pull_up
        return pull_up

    for code in range(4):
        levels = {"TAC_CODE0": bool(code & 1), "TAC_CODE1": bool(code & 2),
                  "VDD": True, "VSS": False}
        on = [evaluate(f"EN{unit}", dict(levels)) for unit in (1, 2, 3)]
        assert on == [unit <= code for unit in (1, 2, 3)]
        off = [evaluate(f"ENB{unit}", dict(levels)) for unit in (1, 2, 3)]
        assert off == [not value for value in on]


def test_build_second_detector_sink_is_cascoded_on_nc(built):
    """D2 is the inverse of the sense node S2, whose sink mirrors SUM through a cascode
    on NC, so the sink carries no current while the PTAT loop is off."""
    by_name = {item.name: item for item in built.instances}
    inverter = [item for item in built.instances if item.pins.get("d") == "D2"]
    assert sorted((item.device, item.pins["g"], item.pins["s"]) for item in inverter) == [
        ("sg13_hv_nmos", "S2", "VSS"), ("sg13_hv_pmos", "S2", "VDD")]
    assert by_name["XMSKC"].pins == {"d": "S2", "g": "NC", "s": "SK_D", "b": "VSS"}
    assert by_name["XMSK"].pins == {"d": "SK_D", "g": "SUM", "s": "VSS", "b": "VSS"}
    assert by_name["XMSUC"].pins["d"] == "S2" and by_name["XMSU"].pins["g"] == "PG"
    injected = sorted(item.pins["d"] for item in built.instances
                      if item.group == "inj" and item.pins["g"] == "D2")
    assert injected == ["PC", "PG"]


def _conducts(net, rail, gates, levels, evaluate, kind, seen=()):
    """True when a chain of conducting devices of one kind joins net to rail."""
    if net == rail:
        return True
    for item in gates.get(net, []) + [item for items in gates.values() for item in items
                                      if item.pins["s"] == net]:
        if item.device != kind or item.name in seen:
            continue
        other = item.pins["s"] if item.pins["d"] == net else item.pins["d"]
        gate_high = evaluate(item.pins["g"], levels)
        if (gate_high if kind == "sg13_hv_nmos" else not gate_high):
            if _conducts(other, rail, gates, levels, evaluate, kind, seen + (item.name,)):
                return True
    return False


def test_build_hbt_positions_are_distinct_and_centred(built):
    hbts = [item for item in built.instances if item.device == "npn13G2"]
    positions = [tuple(item.extra["pos"]) for item in hbts]
    assert len(set(positions)) == len(positions) == 121
    for group in ("q1", "q2"):
        rows = [item.extra["pos"][0] for item in hbts if item.group == group]
        cols = [item.extra["pos"][1] for item in hbts if item.group == group]
        assert sum(rows) == 5 * len(rows) and sum(cols) == 5 * len(cols)


def test_build_hbt_nets(built):
    for item in built.instances:
        if item.group in ("q1", "q2"):
            net = {"q1": "A", "q2": "C"}[item.group]
            assert item.pins == {"c": net, "b": net, "e": "VSS", "s": "VSS"}
