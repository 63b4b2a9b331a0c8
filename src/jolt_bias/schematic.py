# ==============================================================================
# schematic.py    Xschem schematics, symbols and netlist of a block
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

from jolt_bias import JoltError, kit
from jolt_bias.circuit import PARTS, PINS


class SchematicError(JoltError):
    pass


GENERATOR      = "jolt_bias.schematic (jolt-bias views)"
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2"

# kit symbols, pin offsets at rot 0 and the side each wire leaves to
SYMBOLS = {
    # device          symbol pin   circuit pin  x    y    side
    "sg13_hv_nmos": (("D",        "d",         20, -30, "right"),
                     ("G",        "g",        -20,   0, "left"),
                     ("S",        "s",         20,  30, "right"),
                     ("B",        "b",         20,   0, "right")),
    "sg13_hv_pmos": (("D",        "d",         20,  30, "right"),
                     ("G",        "g",        -20,   0, "left"),
                     ("S",        "s",         20, -30, "right"),
                     ("B",        "b",         20,   0, "right")),
    "npn13G2":      (("C",        "c",         20, -30, "right"),
                     ("B",        "b",        -20,   0, "left"),
                     ("E",        "e",         20,  30, "right"),
                     ("S",        "s",         20,   0, "right")),
    "rppd":         (("P",        "p1",         0, -30, "up"),
                     ("M",        "p2",         0,  30, "down")),
    "cap_cmim":     (("c0",       "p",          0, -30, "up"),
                     ("c1",       "m",          0,  30, "down")),
}

# wire from a pin to its label, longer on the right to clear the size texts
WIRE = {
    # side     dx   dy
    "left":  (-40,   0),
    "right": ( 80,   0),
    "up":    (  0, -20),
    "down":  (  0,  20),
}

ROWS         = 10
ROW_PITCH    = 160
COLUMN_PITCH = 480
PORT_PITCH   = 40
PIN_PITCH    = 20
PIN_LENGTH   = 20
TOP_WIRE     = 40

_NET = re.compile(r"[A-Za-z0-9_]+")

assert set(SYMBOLS) == set(PINS)


# ------------------------------------------------------------------------------
# Ports of the parts
# ------------------------------------------------------------------------------

def natural_key(net: str) -> tuple:
    """Sort key that orders digit runs by value (OUT2 before OUT10)."""
    chunks = re.split(r"(\d+)", net)
    return tuple(int(chunk) if index % 2 else chunk for index, chunk in enumerate(chunks)), net


def parts_of(data: dict) -> dict[str, list[dict]]:
    """Instances of each part, the parts in the order of circuit.PARTS."""
    members = {}
    for item in data["instances"]:
        part = item.get("part")
        if part not in PARTS:
            raise SchematicError(f"{item.get('name', '?')}: unknown part {part!r}, "
                                 f"expected one of {', '.join(PARTS)}")
        if item.get("device") not in SYMBOLS:
            raise SchematicError(f"{item.get('name', '?')}: no symbol for device {item.get('device')!r}")
        if not str(item.get("name", "")).startswith("X"):
            raise SchematicError(f"{item.get('name', '?')}: instance name does not start with X")
        pins = item.get("pins", {})
        if any(pin not in pins for pin in PINS[item["device"]]):
            raise SchematicError(f"{item['name']}: pins {tuple(pins)} are not {PINS[item['device']]}")
        odd = [net for net in pins.values() if not _NET.fullmatch(str(net))]
        if odd:
            raise SchematicError(f"{item['name']}: net name {odd[0]!r} cannot be drawn")
        members.setdefault(part, []).append(item)
    return {part: members[part] for part in PARTS if part in members}


def part_ports(data: dict, part: str, probe_nets: list[str]) -> list[str]:
    """Nets of a part that leave it, block ports first, then in natural order."""
    nets = {}
    for name, items in parts_of(data).items():
        nets[name] = {net for item in items for net in item["pins"].values()}
    if part not in nets:
        raise SchematicError(f"part {part} has no instances")

    own = nets[part]
    elsewhere = set().union(*(other for name, other in nets.items() if name != part))
    leaving = {net for net in own if net in elsewhere or net in data["ports"]}
    leaving |= {net for net in probe_nets if net in own}

    block = [port for port in data["ports"] if port in leaving]
    rest = sorted(leaving - set(block), key=natural_key)
    return block + rest


# ------------------------------------------------------------------------------
# File text
# ------------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:g}"


def _escape(text: str) -> str:
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _header(source: str, symbol: bool = False) -> list[str]:
    lines = [
        XSCHEM_VERSION,
        f"* generated by {GENERATOR} from {_escape(source)}",
        "}",
        "G {}",
    ]
    return lines + (["K {type=subcircuit",
                     'format="@name @pinlist @symname"',
                     'template="name=x1"',
                     "}"] if symbol else ["K {}"]) + ["V {}", "S {}", "E {}"]


def _text(text: str, x: float, y: float, size: float, flip: int = 0) -> str:
    return f"T {{{_escape(text)}}} {x:g} {y:g} 0 {flip} {size:g} {size:g} {{}}"


def _attributes(item: dict) -> str:
    try:
        return _sizes(item)
    except (KeyError, TypeError, ValueError) as error:
        raise SchematicError(f"{item['name']}: parameters cannot be read ({error!r})") from None


def _sizes(item: dict) -> str:
    params = item["params"]
    device = item["device"]
    values = [f"name={item['name'][1:]}"]
    if device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        values += [f"w={_number(params['w_um'])}u", f"l={_number(params['l_um'])}u",
                   f"ng={int(params['ng'])}", "m=1"]
    elif device == "npn13G2":
        values += [f"Nx={int(params['Nx'])}"]
    elif device == "rppd":
        values += [f"w={_number(params['w_um'])}u", f"l={_number(params['l_um'])}u",
                   f"b={int(params['b'])}", "m=1", f"body={item['pins']['s']}"]
    else:
        values += [f"w={_number(params['w_um'])}u", f"l={_number(params['l_um'])}u", "m=1"]
    values += [f"model={device}", "spiceprefix=X"]
    return "\n".join(values)


class _Sheet:
    """Collects the objects of one schematic with numbered label names."""

    def __init__(self):
        self.pins    = []
        self.objects = []
        self.labels  = 0

    def label(self, net: str, x: float, y: float, dx: float, dy: float):
        self.labels += 1
        flip = 1 if dx > 0 or dy != 0 else 0
        self.objects.append(f"N {x:g} {y:g} {x + dx:g} {y + dy:g} {{lab={net}}}")
        self.objects.append(f"C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {flip} "
                            f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, symbol: str, net: str, x: float, y: float):
        self.pins.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{name=p{len(self.pins) + 1} lab={net}}}")

    def text(self, source: str, title: str, x: float, y: float) -> list[str]:
        return [_text(title, x, y, 0.8),
                _text(f"generated by {GENERATOR} from {source}", x, y + 50, 0.4)]


def _place(items: list[dict]) -> list[tuple[int, int, dict, bool]]:
    """Grid cells (column, row) in columns of ROWS, a group kept in one run.

    A group starts a fresh column unless it fits in what is left of the
    current one. The flag marks the first device of each group.
    """
    groups = {}
    for item in items:
        groups.setdefault(item.get("group", ""), []).append(item)

    cells = []
    column, row = 0, 0
    for members in groups.values():
        if row and row + len(members) > ROWS:
            column, row = column + 1, 0
        for index, item in enumerate(members):
            if row == ROWS:
                column, row = column + 1, 0
            cells.append((column, row, item, index == 0))
            row += 1
    return cells


def part_text(data: dict, part: str, ports: list[str], source: str) -> str:
    sheet = _Sheet()
    items = parts_of(data)[part]

    # ports
    for index, net in enumerate(ports):
        sheet.pin("iopin.sym", net, -400, index * PORT_PITCH)

    # devices
    for column, row, item, first in _place(items):
        x, y = column * COLUMN_PITCH, row * ROW_PITCH
        if first:
            sheet.objects.append(_text(item.get("group", ""), x - 160, y - 80, 0.3))
        sheet.objects.append(f"C {{sg13g2_pr/{item['device']}.sym}} {x} {y} 0 0 "
                             f"{{{_attributes(item)}}}")
        for _, pin, dx, dy, side in SYMBOLS[item["device"]]:
            sheet.label(item["pins"][pin], x + dx, y + dy, *WIRE[side])

    title = f"{PARTS[part]} ({data['name']}_{part})"
    lines = _header(source) + sheet.text(source, title, -400, -300) + sheet.pins + sheet.objects
    return "\n".join(lines) + "\n"


def _sides(ports: list[str], directions: dict[str, str]) -> tuple[list[str], list[str]]:
    """Inputs left, outputs right, the rest spread to balance the two sides."""
    left  = [port for port in ports if directions.get(port) == "in"]
    right = [port for port in ports if directions.get(port) == "out"]
    for port in ports:
        if directions.get(port, "inout") == "inout":
            (left if len(left) <= len(right) else right).append(port)
    order = {port: index for index, port in enumerate(ports)}
    return sorted(left, key=order.get), sorted(right, key=order.get)


def _geometry(ports: list[str], directions: dict[str, str]) -> dict:
    """Pin positions of a subcircuit symbol and the half width of its box."""
    left, right = _sides(ports, directions)
    longest = max(len(port) for port in ports)
    half = 20 * math.ceil((longest * 7 + 20) / 20)
    rows = max(len(left), len(right))
    pins = {}
    for index, port in enumerate(left):
        pins[port] = (-half - PIN_LENGTH, index * PIN_PITCH, "left")
    for index, port in enumerate(right):
        pins[port] = (half + PIN_LENGTH, index * PIN_PITCH, "right")
    return {"pins": pins, "half": half, "rows": rows}


def symbol_text(ports: list[str], directions: dict[str, str], source: str) -> str:
    shape = _geometry(ports, directions)
    half, bottom = shape["half"], (shape["rows"] - 1) * PIN_PITCH + 20
    lines = _header(source, symbol=True)
    lines.append(f"P 4 5 {-half} -20 {half} -20 {half} {bottom} {-half} {bottom} {-half} -20 {{}}")
    for port in ports:
        x, y, side = shape["pins"][port]
        inner = x + PIN_LENGTH if side == "left" else x - PIN_LENGTH
        flip = 0 if side == "left" else 1
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={directions.get(port, 'inout')}}}")
        lines.append(_text(port, inner + (5 if side == "left" else -5), y - 4, 0.2, flip))
    lines.append(_text("@symname", -half, bottom + 5, 0.3))
    lines.append(_text("@name", -half, -45, 0.25))
    return "\n".join(lines) + "\n"


def _directions(data: dict) -> dict[str, str]:
    """Supplies inout, code inputs in, every other block port out."""
    directions = {}
    for port in data["ports"]:
        if re.fullmatch(r"V(DD|SS)\w*", port):
            directions[port] = "inout"
        elif re.fullmatch(r"\w*CODE\d*", port):
            directions[port] = "in"
        else:
            directions[port] = "out"
    return directions


PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def top_text(data: dict, ports: dict[str, list[str]], source: str) -> str:
    sheet = _Sheet()
    name = data["name"]

    # block ports
    directions = _directions(data)
    for index, port in enumerate(data["ports"]):
        sheet.pin(PIN_SYMBOLS[directions[port]], port, -400, index * PORT_PITCH)

    # one instance per part
    x = 0
    for part, nets in ports.items():
        shape = _geometry(nets, {})
        x += shape["half"] + PIN_LENGTH + TOP_WIRE + 200
        sheet.objects.append(f"C {{{name}_{part}.sym}} {x} 0 0 0 {{name=x{part}}}")
        for net in nets:
            px, py, side = shape["pins"][net]
            sheet.label(net, x + px, py, *((-TOP_WIRE, 0) if side == "left" else (TOP_WIRE, 0)))
        x += shape["half"] + PIN_LENGTH + TOP_WIRE + 200

    title = f"{name} (parts {', '.join(ports)})"
    lines = _header(source) + sheet.text(source, title, -400, -300) + sheet.pins + sheet.objects
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(data: dict, out_dir: Path, source: str, probe_nets: list[str]) -> list[Path]:
    """Writes the top schematic and symbol and one pair per part, returns the paths."""
    for key in ("name", "ports", "instances"):
        if key not in data:
            raise SchematicError(f"circuit has no field {key}")
    name = data["name"]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    parts = parts_of(data)
    if not parts:
        raise SchematicError(f"{name}: circuit has no instances")
    ports = {part: part_ports(data, part, probe_nets) for part in parts}
    for part, nets in ports.items():
        if not nets:
            raise SchematicError(f"{name}_{part}: part has no ports")
    texts = {
        f"{name}.sch": top_text(data, ports, source),
        f"{name}.sym": symbol_text(data["ports"], _directions(data), source),
    }
    for part, nets in ports.items():
        texts[f"{name}_{part}.sch"] = part_text(data, part, nets, source)
        texts[f"{name}_{part}.sym"] = symbol_text(nets, {}, source)

    paths = []
    for file_name, text in texts.items():
        path = out_dir / file_name
        path.write_text(text)
        paths.append(path)
    return paths


# ------------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------------

_SUBCKT  = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS    = re.compile(r"^\.ends\b", re.IGNORECASE)
_PATH    = re.compile(r"^(\*\* (?:sch|sym)_path:\s*)(.+?)\s*$")
_MISSING = re.compile(r"(\S+)\s+-\s+(\S+)\s+IS MISSING")


def _relative_lines(lines: list[str], folder: Path) -> list[str]:
    """Paths in the schematic folder shortened to folder/file, others dropped."""
    kept = []
    for line in lines:
        match = _PATH.match(line)
        if not match:
            kept.append(line)
            continue
        path = Path(match.group(2))
        if path.parent == folder:
            kept.append(f"{match.group(1)}{folder.name}/{path.name}")
    return kept


def _check_subckts(lines: list[str], name: str):
    current, devices = None, 0
    for line in lines:
        stripped = line.strip()
        if _SUBCKT.match(stripped):
            current, devices = _SUBCKT.match(stripped).group(1), 0
        elif _ENDS.match(stripped):
            if current is not None and devices == 0:
                raise SchematicError(f"{name}.spice: subckt {current} is empty")
            current = None
        elif current is not None and stripped and not stripped.startswith(("*", ".", "+")):
            devices += 1


def netlist(schematic: Path, out: Path, run_dir: Path, subcircuit: bool = True) -> Path:
    """Netlists a schematic with xschem in run_dir and writes a path-free copy to out."""
    schematic = Path(schematic).resolve()
    out, run_dir = Path(out), Path(run_dir).resolve()
    name = schematic.stem
    if not schematic.is_file():
        raise SchematicError(f"{schematic.name}: schematic not found")
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH, install xschem to netlist schematics")

    process_kit = kit.find()
    rcfile = process_kit.root / "libs.tech" / "xschem" / "xschemrc"
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / f"{name}.spice"
    if raw.exists():
        raw.unlink()

    # Create the user folder first, because without it xschem now and then
    # exits with status 1 and writes no netlist.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    command = [
        "xschem", "-n", "-s", "-r", "-x", "-q",
        "--rcfile", str(rcfile),
        "--tcl", f"set top_is_subckt {int(subcircuit)}; set undo_type memory; "
                 f"append XSCHEM_LIBRARY_PATH :{schematic.parent}",
        "-o", str(run_dir), "-N", raw.name, str(schematic),
    ]
    try:
        result = subprocess.run(command, cwd=run_dir, env=process_kit.ngspice_env(),
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SchematicError("xschem is not on PATH, install xschem to netlist schematics") from None
    (run_dir / "xschem.log").write_text(result.stdout + result.stderr)

    messages = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0:
        last = next((line for line in reversed(messages) if line.strip()), "no message")
        raise SchematicError(f"xschem exited with status {result.returncode} "
                             f"on {schematic.name}: {last.strip()}")
    if not raw.is_file():
        raise SchematicError(f"xschem wrote no netlist for {schematic.name} in {run_dir}")

    lines = raw.read_text().splitlines()
    missing = [line for line in messages + lines if "IS MISSING" in line]
    if missing:
        match = _MISSING.search(missing[0])
        what = (f"symbol {match.group(2)} of instance {match.group(1)} not found"
                if match else missing[0].strip())
        raise SchematicError(f"{schematic.name}: {what}")
    if subcircuit:
        _check_subckts(lines, name)

    # title line first, then xschem's text without its absolute paths
    body = _relative_lines(lines, schematic.parent)
    title = (f"* {name}.spice    generated by xschem from "
             f"{schematic.parent.name}/{schematic.name} (jolt-bias views)")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([title] + body) + "\n")
    return out
