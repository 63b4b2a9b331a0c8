# ==============================================================================
# test_testbench.py    xschem testbenches of the CACE datasheet
# ==============================================================================

import re
from pathlib import Path

import pytest

from jolt_bias import bench, measure, testbench
from jolt_bias.testbench import CASED, TESTBENCHES

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "dvbe_bias.spice"
SYMBOL  = ROOT / "xschem" / "dvbe_bias.sym"
BENCHES = ROOT / "benches"
DRAWN   = ROOT / "xschem" / "testbenches"
CASES   = Path(__file__).parent / "cases" / "testbench"
SOURCE  = "build/dvbe_bias/circuit.json"
OUTPUTS = [f"OUT{k}" for k in range(1, 13)] + ["TAC_OUT"]


@pytest.fixture(scope="module")
def block():
    return measure.read_subckt(NETLIST.read_text(), "dvbe_bias")


def _draw(name, block, symbol=SYMBOL):
    return testbench.draw(name, block, "dvbe_bias", symbol, BENCHES, SOURCE)


# ------------------------------------------------------------------------------
# xschem text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, stored", [
    ("plain",        "plain"),
    ("CACE{corner}", "CACE\\{corner\\}"),
    ("a\\b",         "a\\\\b"),
    ("\\{x}",        "\\\\\\{x\\}"),
    ("",             ""),
])
def test_escaped_braces_and_backslashes(text, stored):
    assert testbench.escaped(text) == stored


@pytest.mark.parametrize("values, line", [
    ({"name": "V1", "value": "0"},          "name=V1 value=0"),
    ({"value": "pwl(0 0 1u 3)"},            'value="pwl(0 0 1u 3)"'),
    ({"value": 'say "hi"'},                 'value="say \\"hi\\""'),
    ({"value": "v=1"},                      'value="v=1"'),
    ({"value": "two\nlines"},               'value="two\nlines"'),
    ({"value": ""},                         'value=""'),
    ({"value": "CACE{N}"},                  "value=CACE\\{N\\}"),
    ({"value": "{a} b"},                    'value="\\{a\\} b"'),
    ({"m": 1},                              "m=1"),
])
def test_attributes_quote_and_escape(values, line):
    assert testbench.attributes(values) == line


# ------------------------------------------------------------------------------
# Deck sources
# ------------------------------------------------------------------------------

def test_sources_of_the_dc_deck():
    assert testbench.deck_sources(BENCHES / "dc.sp") == [
        {"name": "VDD",  "plus": "vdd",  "minus": "0", "kind": "vsource", "value": "{vdd}"},
        {"name": "VLEG", "plus": "vleg", "minus": "0", "kind": "vsource", "value": "1.0"},
    ]


def test_sources_of_the_line_deck():
    sources = testbench.deck_sources(BENCHES / "line.sp")
    assert [(item["name"], item["plus"], item["value"]) for item in sources] == [
        ("VDD", "vdd", "{vdd}"), ("VNOM", "vnom", "{vdd}"), ("VLEG", "vleg", "1.0")]


def test_sources_of_the_tac_step_deck():
    sources = testbench.deck_sources(BENCHES / "tac_step.sp")
    assert [item["name"] for item in sources] == ["VDD", "VLEG", "VTAC_CODE0", "VTAC_CODE1"]
    pwl = "pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0)"
    for item, plus in zip(sources[2:], ("tac_code0", "tac_code1")):
        assert item == {"name": item["name"], "plus": plus, "minus": "0", "kind": "vsource",
                        "value": pwl}


def test_sources_of_the_startup_deck():
    assert testbench.deck_sources(BENCHES / "startup_ramp_1u.sp") == [
        {"name": "VDD", "plus": "vdd", "minus": "0", "kind": "vsource",
         "value": "pwl(0 {vdd_start} {ramp} {vdd} {t_fall} {vdd} {t_low} {v_low} {t_rise} "
                  "{v_low} {t_valid} {vdd})"},
        {"name": "BLEG", "plus": "vleg", "minus": "0", "kind": "bsource",
         "var": "V", "func": "min(v(vdd), 1.0)"},
    ]


def test_every_startup_deck_has_the_same_sources():
    # the one startup testbench draws the sources of startup_ramp_1u for all cases
    decks = [BENCHES / f"{stem}.sp" for stem in bench.BENCHES["startup"].values()]
    assert len(decks) == 8
    first = testbench.deck_sources(decks[0])
    for deck in decks[1:]:
        assert testbench.deck_sources(deck) == first, deck.name


@pytest.mark.parametrize("deck, message", [
    (CASES / "absent.sp",          "cannot be read"),
    (CASES / "garbled_source.sp",  "cannot read source 'BX a 0 q=1'"),
    (CASES / "no_sources.sp",      "no sources"),
])
def test_bad_deck_fails(deck, message):
    with pytest.raises(testbench.TestbenchError, match=re.escape(message)):
        testbench.deck_sources(deck)


def test_lower_case_sources_are_read():
    assert [item["name"] for item in testbench.deck_sources(CASES / "lower_case.sp")] == [
        "vdd", "bleg"]


def test_continued_source_is_read_whole():
    sources = testbench.deck_sources(CASES / "continued_source.sp")
    assert sources[1]["value"] == "pwl(0 0 2u 0 2.01u {vdd} 14u {vdd} 14.01u 0)"


# ------------------------------------------------------------------------------
# Symbol pins
# ------------------------------------------------------------------------------

def test_symbol_pins_in_file_order():
    assert testbench.symbol_pins(CASES / "three_pins.sym") == [
        ("OUT", -60.0, -20.0), ("IN", -60.0, 20.0), ("VSS", 60.0, 0.0)]


def test_block_symbol_pins_are_the_block_ports(block):
    assert [pin for pin, _, _ in testbench.symbol_pins(SYMBOL)] == block["ports"]


@pytest.mark.parametrize("symbol, message", [
    ("no_pins.sym", "symbol has no pins"),
    ("absent.sym",  "cannot be read"),
])
def test_bad_symbol_fails(symbol, message):
    with pytest.raises(testbench.TestbenchError, match=message):
        testbench.symbol_pins(CASES / symbol)


# ------------------------------------------------------------------------------
# Drawn testbenches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(TESTBENCHES))
def test_drawn_testbench_includes_its_control_script_and_figures(name, block):
    text = _draw(name, block)
    bench_name, _, _, figures = TESTBENCHES[name]
    control = f"{bench_name}_CACE\\{{case\\}}" if bench_name in CASED else bench_name
    assert f".include CACE\\{{root\\}}/benches/{control}.ctl" in text
    assert f"--figures {' '.join(figures)}\n" in text
    assert f" {bench_name} --case " in text


@pytest.mark.parametrize("name", list(TESTBENCHES))
def test_drawn_testbench_holds_the_dut_and_every_ammeter(name, block):
    text = _draw(name, block)
    assert text.count("C {dvbe_bias.sym} 0 0 0 0 {name=xdut}") == 1
    for port in OUTPUTS:
        assert len(re.findall(rf"^C \{{devices/vsource\.sym\}} .* \{{name=V{port} value=0 ",
                              text, re.MULTILINE)) == 1, port


@pytest.mark.parametrize("name", list(TESTBENCHES))
def test_drawn_testbench_includes_its_corner(name, block):
    text = _draw(name, block)
    if name == "tb_mismatch":
        assert ".include CACE\\{root\\}/cace/corners/CACE\\{corner\\}_mismatch.spice" in text
        assert ".option seed=CACE\\{iterations\\}" in text
    else:
        assert ".include CACE\\{root\\}/cace/corners/CACE\\{corner\\}.spice" in text
        assert ".option seed=1" in text


@pytest.mark.parametrize("name", list(TESTBENCHES))
def test_control_scripts_of_a_testbench_exist(name, block):
    named = re.findall(r"/benches/(\S+?)\.ctl", _draw(name, block))
    assert len(named) == 1
    bench_name = TESTBENCHES[name][0]
    scripts = ([named[0].replace("CACE\\{case\\}", case) for case in bench.BENCHES[bench_name]]
               if bench_name in CASED else named)
    for script in scripts:
        assert (BENCHES / f"{script}.ctl").is_file(), script


def test_supply_step_testbench_draws_the_supply_steps_and_the_code_3_inputs(block):
    text = _draw("tb_supply_step", block)
    assert "2.1u \\{vdd + vstep\\} 7u \\{vdd + vstep\\} 7.1u \\{vdd\\})" in text
    assert "{name=ETAC_CODE0 value=1}" in text and "{name=ETAC_CODE1 value=1}" in text
    assert "--case CACE\\{case\\}" in text


def test_tac_step_testbench_draws_the_code_sources_of_its_deck(block):
    text = _draw("tb_tac_step", block)
    assert "{name=VTAC_CODE0 value=\"pwl(0 0 2u 0 2.01u \\{vdd\\} 10u" in text
    assert "devices/vcvs.sym" not in text
    assert "{name=ETAC_CODE0 value=1}" in _draw("tb_dc", block)


def test_tac_step_testbench_saves_the_steered_nodes_through_their_parts(block):
    save = next(line for line in _draw("tb_tac_step", block).splitlines()
                if line.startswith(".save "))
    assert save.endswith(" v(vdd) v(xdut.xlegs.t_1_s) v(xdut.xlegs.t_2_s) v(xdut.xlegs.t_3_s)"
                         " v(xdut.pct)")


def test_startup_testbench_holds_the_injector_replica(block):
    text = _draw("tb_startup", block)
    assert "ETRIPG_xstartup_mi1 trip_g_xstartup_mi1 0 xdut.d 0 1" in text
    assert " v(xdut.d) i(vtrip_xstartup_mi1)" in text


def test_startup_testbench_draws_the_supply_shared_by_every_start_deck(block):
    text = _draw("tb_startup", block)
    for stem in bench.BENCHES["startup"].values():
        supply = next(item for item in testbench.deck_sources(BENCHES / f"{stem}.sp")
                      if item["name"] == "VDD")
        assert f'{{name=VDD value="{testbench.escaped(supply["value"])}" ' in text, stem


def test_startup_testbench_draws_the_leg_supply_as_a_b_source(block):
    assert ('{name=BLEG VAR=V FUNC="min(v(vdd), 1.0)" m=1}'
            in _draw("tb_startup", block))


def test_symbol_whose_pins_are_not_the_ports_fails(block):
    message = "three_pins.sym: pins OUT IN VSS are not the ports"
    with pytest.raises(testbench.TestbenchError, match=message):
        _draw("tb_dc", block, CASES / "three_pins.sym")


def test_unknown_testbench_fails(block):
    with pytest.raises(testbench.TestbenchError, match="unknown testbench tb_nothing"):
        _draw("tb_nothing", block)


# ------------------------------------------------------------------------------
# Committed testbenches
# ------------------------------------------------------------------------------

def test_committed_testbenches_are_the_table():
    assert sorted(path.stem for path in DRAWN.glob("*.sch")) == sorted(TESTBENCHES)


def _named_source(path):
    return path.read_text().splitlines()[1].split(" from ", 1)[1]


@pytest.mark.parametrize("name", list(TESTBENCHES))
def test_committed_testbench_matches_a_fresh_drawing(name, block):
    assert (DRAWN / f"{name}.sch").read_bytes() == _draw(name, block).encode()


@pytest.mark.parametrize("name", list(TESTBENCHES))
def test_committed_testbench_matches_a_drawing_from_its_own_source(name, block):
    path = DRAWN / f"{name}.sch"
    drawn = testbench.draw(name, block, "dvbe_bias", SYMBOL, BENCHES, _named_source(path))
    assert path.read_bytes() == drawn.encode()
