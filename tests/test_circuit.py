# ==============================================================================
# test_circuit.py    HBT grid, circuit checks, JSON reading and build
# ==============================================================================

import collections
import re
from pathlib import Path

import pytest

from jolt_bias import circuit, sizing
from jolt_bias.circuit import Circuit, CircuitError

SIZE = {"w_um": 1.0, "l_um": 1.0, "ng": 1}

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
    small.add("XM1", "sg13_hv_nmos", SIZE, _nmos("VDD", "A"), "core", "g")
    small.add("XM2", "sg13_hv_nmos", SIZE, _nmos("A", "A"), "core", "g")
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
    small.add("XM3", "sg13_hv_nmos", SIZE, _nmos("LOOSE", "A"), "core", "g")
    with pytest.raises(CircuitError, match="LOOSE"):
        small.check()


def test_net_on_one_instance_only_fails():
    small = _small()
    small.add("XM3", "sg13_hv_nmos", SIZE, _nmos("DIODE", "DIODE"), "core", "g")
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
    assert counts["ct"] == 1
    assert counts["pweak"] == (sizing.WEAK_MIRROR_RATIO + sizing.DETECTOR_UNITS
                               + sizing.NC_WEAK_UNITS)
    assert counts["ndet"] == sizing.DETECTOR_UNITS
    # PTAT mirror: P1, P2, P3 and its second unit, P5, P6, P7, P8 and its second
    # unit, and the PTAT copy P9
    assert counts["pmir"] == 8 + (sizing.NC_BIAS_UNITS - 1) + (sizing.AMP_STAGE2_UNITS - 1)
    # leg reference and legs of three units each, and the TAC leg of four
    assert counts["pleg"] == (1 + sized.leg_count) * sized.leg_units + sized.tac_units == 43
    # each steered TAC unit has a second cascode
    assert counts["pcas"] == (counts["pmir"] + counts["pctat"] + counts["pleg"]
                              + sized.tac_units - 1)
    # per steered unit two switches to PCT and two weak ones to VDD
    assert counts["pswitch"] == counts["pswitchv"] == 2 * (sized.tac_units - 1)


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
    assert injected == ["PC", "PCT", "PG"]


def test_build_steered_gates_switch_on_pct_alone(built):
    """No switched gate touches PC, which biases the PTAT loop's cascodes; the
    steered units' switches join their gates to PCT or VDD only."""
    switches = [item for item in built.instances if item.group in ("pswitch", "pswitchv")]
    assert {item.pins["s"] for item in switches} == {"PCT", "VDD"}
    gates = {item.pins["d"] for item in switches}
    assert not any(item.pins.get("g") == "PC" and item.name[:5] in ("XMT_1", "XMT_2", "XMT_3")
                   for item in built.instances)
    assert all(item.group not in ("pswitch", "pswitchv") for item in built.instances
               if item.pins.get("d") == "PC" or item.pins.get("s") == "PC")
    cascodes = [item for item in built.instances if item.pins.get("g") in gates]
    assert len(cascodes) == 2 * (sized_design().tac_units - 1)
    loop = {item.pins["g"] for item in built.instances if item.name in ("XMP1C", "XMP2C")}
    assert loop == {"PC"}


def test_build_weak_current_is_mirrored_onto_d(built):
    """The weak stack ends on the mirror's diode node WG, so D carries the mirror's
    output and no stack device."""
    on_d = sorted(item.name for item in built.instances if "D" in item.pins.values())
    units = range(1, sizing.DETECTOR_UNITS + 1)
    assert all(f"XMWM{unit}" in on_d and f"XMS{unit}" in on_d for unit in units)
    assert not any(name.startswith("XMW") and name[3:].isdigit() for name in on_d)
    assert len([name for name in on_d if name.startswith("XMWM")]) == sizing.DETECTOR_UNITS
    stack = [item for item in built.instances if item.group == "weak"]
    assert stack[0].pins["d"] == "WG" and stack[-1].pins["s"] == "VSS"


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


# ------------------------------------------------------------------------------
# Model ranges
# ------------------------------------------------------------------------------

def _one(device, w_um, l_um, ng=1):
    block = circuit.Circuit("one", ["A", "B"])
    block.add("XM1", device, {"w_um": w_um, "l_um": l_um, "ng": ng},
              {"d": "A", "g": "A", "s": "B", "b": "B"}, "core", "g")
    block.add("XM2", device, {"w_um": 1.0, "l_um": 1.0, "ng": 1},
              {"d": "A", "g": "A", "s": "B", "b": "B"}, "core", "g")
    return block


@pytest.mark.parametrize("device, w_um, l_um, ng", [
    ("sg13_hv_nmos", 1.0, 10.0, 1),
    ("sg13_hv_nmos", 1.0, 0.45, 1),
    ("sg13_hv_pmos", 1.0, 0.40, 1),
    ("sg13_hv_pmos", 0.3, 1.0, 1),
    ("sg13_hv_nmos", 10.0, 1.0, 1),
    ("sg13_hv_nmos", 20.0, 1.0, 2),
])
def test_devices_at_each_bound_are_accepted(device, w_um, l_um, ng):
    _one(device, w_um, l_um, ng).check()


@pytest.mark.parametrize("device, w_um, l_um, ng, message", [
    ("sg13_hv_nmos", 1.0, 10.01, 1, "L = 10.01 um is outside the sg13_hv_nmos"),
    ("sg13_hv_pmos", 1.0, 10.01, 1, "L = 10.01 um is outside the sg13_hv_pmos"),
    ("sg13_hv_nmos", 1.0, 0.44, 1, "L = 0.44 um is outside the sg13_hv_nmos"),
    ("sg13_hv_pmos", 1.0, 0.39, 1, "L = 0.39 um is outside the sg13_hv_pmos"),
    ("sg13_hv_nmos", 0.29, 1.0, 1, "W = 0.29 um in 1 finger"),
    ("sg13_hv_pmos", 10.01, 1.0, 1, "W = 10.01 um in 1 finger"),
    ("sg13_hv_nmos", 20.02, 1.0, 2, "W = 20.02 um in 2 finger"),
])
def test_devices_just_past_each_bound_are_refused_by_name(device, w_um, l_um, ng, message):
    with pytest.raises(CircuitError, match=f"XM1: {message}"):
        _one(device, w_um, l_um, ng).check()


@pytest.mark.parametrize("params", [{"w_um": 1.0}, {"w_um": 1.0, "l_um": "long"},
                                    {"w_um": 1.0, "l_um": 1.0, "ng": 0},
                                    {"w_um": 1.0, "l_um": 1.0, "ng": 1.5}])
def test_device_of_garbled_size_is_refused(params):
    with pytest.raises(CircuitError, match="XM1"):
        circuit.out_of_range("XM1", "sg13_hv_nmos", params)


def test_wide_device_is_drawn_with_fingers():
    assert circuit._mos(10.8, 10) == {"w_um": 10.8, "l_um": 10.0, "ng": 2}
    assert circuit._mos(10.0, 10) == {"w_um": 10.0, "l_um": 10.0, "ng": 1}


def test_every_device_of_the_netlist_is_inside_its_model_range():
    found = re.findall(r"^(X\S+) .* (sg13_hv_[np]mos) w=(\S+)u l=(\S+)u ng=(\d+)",
                       NETLIST.read_text(), re.MULTILINE)
    assert len(found) > 100
    for name, device, width, length, fingers in found:
        circuit.out_of_range(name, device, {"w_um": float(width), "l_um": float(length),
                                            "ng": int(fingers)})
