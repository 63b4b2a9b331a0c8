# ==============================================================================
# testbench.py    xschem testbenches for the CACE datasheet
# ==============================================================================

import re
from pathlib import Path

from jolt_bias import JoltError, bench, measure

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2\n* %s\n}"
DEVICES        = "devices"

# Testbenches of the table's benches, each as (bench, deck stem whose sources
# it draws, control script included, figures printed in this order). The
# startup and supply_step testbenches take their case from the condition "case",
# and include the control script of that case. Every start-up deck has the same
# supply source, whose parameters each case's control script sets, and both
# supply_step decks have the same sources, whose code gains the code 0 script
# alters, so the sources of one deck serve every case.
TESTBENCHES = {
    "tb_dc":         ("dc", "dc", "dc",
                      ("leg_min_ua", "leg_max_ua", "tac_min_ua", "tac_max_ua", "tac_ratio",
                       "idd_ua", "vce_max_v")),
    "tb_line":       ("line", "line", "line", ("line_pct_per_v",)),
    "tb_temp":       ("temp", "temp", "temp", ("tc_ppm_per_k",)),
    "tb_compliance": ("compliance", "compliance", "compliance", ("compliance_pct",)),
    "tb_mismatch":   ("mismatch", "mismatch", "mismatch", ("leg_delta_pct", "leg_mean_ua")),
    "tb_tac_step":   ("tac_step", "tac_step", "tac_step",
                      ("leg_disturb_pct", "tac_settle_up_us", "tac_settle_down_us")),
    "tb_supply_step": ("supply_step", "supply_step_code0", "supply_step_CACE{case}",
                       ("leg_disturb_pct", "settle_us")),
    "tb_startup":    ("startup", "startup_ramp_1u", "startup_CACE{case}",
                      ("ileg_min_ua", "ileg_max_ua", "settle_pct", "vce_max_v",
                       "settle_time_us")),
}

# benches whose models carry mismatch and whose seed is the sample number
SAMPLED = ("mismatch",)

# benches whose testbench takes its case from the condition "case" and includes
# that case's control script; the sources of one deck serve every case
CASED = ("startup", "supply_step")

_SOURCE = re.compile(r"^([VB]\S*)\s+(\S+)\s+(\S+)\s+(.+?)\s*$", re.IGNORECASE)


class TestbenchError(JoltError):
    pass


# ------------------------------------------------------------------------------
# xschem text
# ------------------------------------------------------------------------------

def escaped(text: str) -> str:
    """An attribute value as xschem stores it, with braces and backslashes escaped."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attributes(values: dict) -> str:
    parts = []
    for key, value in values.items():
        value = str(value)
        if any(character in value for character in ' "\n=') or value == "":
            value = '"' + escaped(value).replace('"', '\\"') + '"'
        else:
            value = escaped(value)
        parts.append(f"{key}={value}")
    return " ".join(parts)


def component(symbol: str, x: float, y: float, values: dict, rotation: int = 0,
              flip: int = 0) -> str:
    return f"C {{{symbol}}} {x:g} {y:g} {rotation} {flip} {{{attributes(values)}}}"


def wire(x1: float, y1: float, x2: float, y2: float, net: str) -> str:
    return f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={escaped(net)}}}"


def text(body: str, x: float, y: float, size: float = 0.4) -> str:
    return f"T {{{escaped(body)}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}"


class Sheet:
    """Lines of one schematic, with labels numbered in order."""

    def __init__(self, note: str):
        self.note = note
        self.lines = []
        self.labels = 0

    def add(self, line: str) -> None:
        self.lines.append(line)

    def label(self, net: str, x: float, y: float, left: bool) -> None:
        """A net label at the end of a short wire from a pin at (x, y)."""
        self.labels += 1
        end = x - 20 if left else x + 20
        self.add(wire(x, y, end, y, net))
        self.add(component(f"{DEVICES}/lab_pin.sym", end, y,
                           {"name": f"l{self.labels}", "lab": net}, 0, 0 if left else 1))

    def text(self) -> str:
        head = XSCHEM_VERSION % self.note
        return "\n".join([head, "G {}", "K {}", "V {}", "S {}", "E {}", *self.lines]) + "\n"


def symbol_pins(path: Path) -> list[tuple[str, float, float]]:
    """(name, x, y) of each pin of an xschem symbol, in the symbol's order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TestbenchError(f"{path}: cannot be read ({error.strerror})") from None
    pins = []
    for line in lines:
        found = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{.*?name=(\S+?)[ }]", line)
        if found:
            x1, y1, x2, y2 = (float(value) for value in found.groups()[:4])
            pins.append((found.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise TestbenchError(f"{path}: symbol has no pins")
    return pins


# ------------------------------------------------------------------------------
# Sources of a signoff deck
# ------------------------------------------------------------------------------

def deck_sources(deck: Path) -> list[dict]:
    """The V and B sources of a signoff deck, which the testbench draws."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise TestbenchError(f"{deck}: cannot be read ({error.strerror})") from None
    joined = []
    for line in lines[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    sources = []
    for line in joined:
        found = _SOURCE.match(line.strip())
        if not found or line.lstrip().startswith(("*", ".")):
            continue
        name, plus, minus, value = found.groups()
        if name.upper().startswith("B"):
            variable, _, function = value.partition("=")
            if variable.strip().upper() not in ("V", "I") or not function:
                raise TestbenchError(f"{deck.name}: cannot read source {line.strip()!r}")
            sources.append({"name": name, "plus": plus, "minus": minus,
                            "kind": "bsource", "var": variable.strip().upper(),
                            "func": function.strip()})
        else:
            sources.append({"name": name, "plus": plus, "minus": minus,
                            "kind": "vsource", "value": value})
    if not sources:
        raise TestbenchError(f"{deck.name}: no sources")
    return sources


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def code_text(name: str, block: dict, cell: str) -> str:
    """The code block of a testbench: models, DUT netlist, probes, options and scripts."""
    bench_name, _, control, figures = TESTBENCHES[name]
    case = "CACE{case}" if bench_name in CASED else bench_name
    sampled = bench_name in SAMPLED
    corner = "CACE{corner}_mismatch" if sampled else "CACE{corner}"
    seed = "CACE{iterations}" if sampled else "1"
    options = bench.settings("zero" if bench_name == "startup" else bench_name)[0][0]
    lines = [
        f".include CACE{{root}}/cace/corners/{corner}.spice",
        ".temp CACE{temperature}",
        f".option seed={seed}",
        ".include CACE{DUT_path}",
        *bench.probe_lines(block, bench_name, hierarchical=True),
        options,
        f".include CACE{{root}}/benches/{control}.ctl",
        ".control",
        (f"shell python3 CACE{{root}}/benches/figures.py {bench_name} --case {case} "
         f"--cell {cell} --netlist CACE{{DUT_path}} "
         f"--data CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data --figures {' '.join(figures)}"),
        ".endc",
    ]
    return "\n".join(lines)


def draw(name: str, block: dict, cell: str, dut_symbol: Path, benches_dir: Path,
         source: str) -> str:
    """The xschem text of one testbench."""
    if name not in TESTBENCHES:
        raise TestbenchError(f"unknown testbench {name}")
    bench_name, deck, _, _ = TESTBENCHES[name]
    nodes = bench.port_nodes(block)
    codes = bench.code_ports(block)
    sheet = Sheet(f"generated by jolt_bias.testbench (jolt-bias views) from {source}")
    sheet.add(text(f"{cell} {bench_name} testbench, generated by jolt_bias.testbench "
                   f"(jolt-bias views) from {source}", -600, -500, 0.5))

    # device under test
    pins = symbol_pins(dut_symbol)
    names = [pin for pin, _, _ in pins]
    if [pin.upper() for pin in names] != [port.upper() for port in block["ports"]]:
        raise TestbenchError(f"{dut_symbol.name}: pins {' '.join(names)} are not the ports "
                             f"{' '.join(block['ports'])}")
    sheet.add(component(f"{cell}.sym", 0, 0, {"name": "xdut"}))
    for (pin, x, y), port in zip(pins, block["ports"]):
        sheet.label(nodes[port], x, y, x <= 0)

    # output ammeters into the load line
    outputs = measure.output_ports(block)
    for index, port in enumerate(outputs):
        x, y = 500 + 120 * (index % 7), -300 + 200 * (index // 7)
        sheet.add(component(f"{DEVICES}/vsource.sym", x, y,
                            {"name": f"V{port}", "value": "0", "savecurrent": "false"}))
        sheet.label(port.lower(), x, y - 30, True)
        sheet.label("vleg", x, y + 30, False)

    # code inputs at code 3, which dc.ctl alters
    if bench_name != "tac_step":
        for index, port in enumerate(codes):
            x, y = -500 + 160 * index, 400
            sheet.add(component(f"{DEVICES}/vcvs.sym", x, y,
                                {"name": f"E{port}", "value": "1"}))
            sheet.label(port.lower(), x, y - 30, False)
            sheet.label("0", x, y + 30, False)
            sheet.label("vdd", x - 40, y - 20, True)
            sheet.label("0", x - 40, y + 20, True)

    # supply, load and stimulus sources of the signoff deck
    for index, item in enumerate(deck_sources(benches_dir / f"{deck}.sp")):
        x, y = -200 + 200 * index, 400
        if item["kind"] == "bsource":
            sheet.add(component(f"{DEVICES}/bsource.sym", x, y,
                                {"name": item["name"], "VAR": item["var"],
                                 "FUNC": item["func"], "m": "1"}))
        else:
            sheet.add(component(f"{DEVICES}/vsource.sym", x, y,
                                {"name": item["name"], "value": item["value"],
                                 "savecurrent": "false"}))
        sheet.label(item["plus"], x, y - 30, False)
        sheet.label(item["minus"], x, y + 30, False)

    # models, netlist, probes and scripts
    sheet.add(component(f"{DEVICES}/code_shown.sym", -600, -400,
                        {"name": "BENCH", "only_toplevel": "true",
                         "value": code_text(name, block, cell)}))
    return sheet.text()


def write(circuit_netlist: str, cell: str, schematic_dir: Path, out_dir: Path,
          benches_dir: Path, source: str) -> list[Path]:
    """Every testbench of the table into out_dir, from the block's netlist."""
    block = measure.read_subckt(circuit_netlist, cell)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in TESTBENCHES:
        path = out_dir / f"{name}.sch"
        path.write_text(draw(name, block, cell, Path(schematic_dir) / f"{cell}.sym",
                             Path(benches_dir), source))
        written.append(path)
    return written
