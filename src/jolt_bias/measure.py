# ==============================================================================
# measure.py    Bench figures from ngspice results
# ==============================================================================

import bisect
import math
import re
from pathlib import Path

from jolt_bias import JoltError


class MeasureError(JoltError):
    pass


# Probed nets of the block
DETECTOR_NET  = "D"
DETECTOR2_NET = "D2"
GROUND_PORT   = "VSS"
SUPPLY_PORT   = "VDD"

# Gate line of the PTAT loop, the load of the injector that the start-up
# replica copies
PTAT_GATE_NET = "PGP"

# Band of the start-up settling time, as a fraction of an output's final current
SETTLE_BAND  = 0.01

# Leg and TAC_OUT currents are read 10 us and 12 us after the supply is valid.
# An output that ends below a quarter of its own nominal current has not started.
STARTUP_READ      = 10e-6
STARTUP_WINDOW    = 12e-6
NOT_STARTED_SHARE = 0.25

# Replica of the first detector's injector into PGP: drain voltage (V) and the
# constant-current threshold per square (A)
TRIP_DRAIN_V    = 1.0
TRIP_CURRENT_SQ = 100e-9

# Gate lines that the zero-state start case holds at VDD for its operating
# point, and how far below VDD the first point of the run may find them (V)
ZERO_HELD_NETS  = ("PGP", "PC", "PCT", "PG")
ZERO_OPTIONAL   = ("PCT",)

# The CTAT amplifier's output, the gate of the NMOS pass device, which the
# zero-state cases hold at VSS where the block has it: with it left free the
# extracted block's held operating point failed under every solver setting at
# slow_cold and 85 C
ZERO_LOW_NETS   = ("G",)
ZERO_HOLD_SLACK = 0.01

# Line and temperature sweeps (V, C)
LINE_SPAN    = (3.0, 3.6)
TEMP_SPAN    = (-40.0, 85.0)
TEMP_NOMINAL = 27.0

# ngspice adds up its sweep step, so the last point can miss the stop value by
# rounding. Sweep ends are matched within this slack.
SWEEP_SLACK  = 1e-6

# TAC leg ports
TAC_PORT       = "TAC_OUT"
TAC_CODE_PORTS = ("TAC_CODE0", "TAC_CODE1")
TAC_CODES      = (0, 1, 2, 3)

# Cascode line of the steered TAC units, where the block has one
TAC_CASCODE_NET = "PCT"

# Leg-current average after a TAC code step, and the spacing of its windows (s)
DISTURB_WINDOW = 100e-9
DISTURB_STRIDE = 10e-9

# PMOS gate lines whose gate-source voltage the supply_step bench reports, each
# referred to VDD, where the block has them
SUPPLY_LINES = ("PGP", "PG", "PC", "PCT")

# Output compliance sweep and its reference point (V)
COMPLIANCE_SPAN      = (0.3, 2.5)
COMPLIANCE_REFERENCE = 1.0


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def _logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"netlist continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text: str, name: str) -> dict:
    """Ports and kit-device instances of one subcircuit of a SPICE netlist, its
    calls of other subcircuits of the netlist made flat.

    "paths" gives the hierarchical name (xpart.net) of each inner net that the
    flattening renamed, by its flat name in upper case.
    """
    paths = {}
    if any(line.split()[:2] and line.split()[0].lower() == ".subckt"
           and line.split()[1].lower() == name.lower() for line in _logical_lines(text)):
        paths = net_paths(text, name)
        text = flatten(text, name)
    ports, devices, inside = None, [], False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = words[2:], True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise MeasureError(f"instance line without a model: {line!r}")
            devices.append({"name": words[0], "model": nets[-1], "nets": nets[:-1],
                            "params": dict(word.split("=", 1) for word in words[1:]
                                           if "=" in word)})
    if ports is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return {"ports": ports, "devices": devices, "paths": paths}


# elements with two nets, which a part may hold beside its subcircuit calls
TWO_NET_ELEMENTS  = ("c", "r", "l", "v", "i", "d", "b")
FOUR_NET_ELEMENTS = ("e", "g", "m", "q")


def _subckts(text: str) -> dict:
    """Ports and body lines of every subcircuit of a netlist, by lower-case name."""
    found, name = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise MeasureError(f"subcircuit {name} has no .ends")
            if len(words) < 2:
                raise MeasureError(f"subcircuit line without a name: {line!r}")
            name = words[1].lower()
            found[name] = {"name": words[1], "ports": words[2:], "lines": []}
        elif head == ".ends":
            if name is None:
                raise MeasureError(f".ends outside a subcircuit: {line!r}")
            name = None
        elif name is not None:
            found[name]["lines"].append(line)
    if name is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return found


def _expanded(lines: list[str], subckts: dict, depth: int = 0,
              paths: dict | None = None) -> list[str]:
    """Lines with every call of a subcircuit of the same netlist replaced by its devices.

    Where paths is given, it receives the hierarchical name of each renamed net.
    """
    if depth > 20:
        raise MeasureError("subcircuits nest more than 20 deep")
    out = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            out.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower() if nets else ""
        if model not in subckts:
            out.append(line)
            continue
        if any("=" in word for word in words[1:]):
            raise MeasureError(f"{words[0]}: parameters on a call of subcircuit {model}")
        part, instance = subckts[model], words[0]
        if len(nets) - 1 != len(part["ports"]):
            raise MeasureError(f"{instance}: {len(nets) - 1} nets for the "
                               f"{len(part['ports'])} ports of {part['name']}")
        mapping = {port.upper(): net for port, net in zip(part["ports"], nets[:-1])}
        inner, inner_paths = [], {}
        for body in _expanded(part["lines"], subckts, depth + 1, inner_paths):
            head, *rest = body.split()
            kind = head[0].lower()
            if kind == "x":
                count = len([word for word in rest if "=" not in word]) - 1
            elif kind in TWO_NET_ELEMENTS:
                count = 2
            elif kind in FOUR_NET_ELEMENTS:
                count = 4
            else:
                raise MeasureError(f"{instance}: element {head} of {part['name']} cannot be "
                                   f"made flat")
            renamed = [head[0] + f"{instance[1:]}_{head[1:]}"]
            for index, word in enumerate(rest):
                if index >= count or "=" in word:
                    renamed.append(word)
                elif word.upper() in mapping:
                    renamed.append(mapping[word.upper()])
                elif word == "0":
                    renamed.append(word)
                else:
                    renamed.append(f"{instance}_{word}")
                    if paths is not None:
                        paths[f"{instance}_{word}".upper()] = (
                            f"{instance}.{inner_paths.get(word.upper(), word)}")
            inner.append(" ".join(renamed))
        out += inner
    return out


def flatten(text: str, name: str) -> str:
    """The netlist with subcircuit name made flat, or the text itself where it already is.

    Inner nets of a call xpart become xpart_net, as in signoff's extracted
    netlists, so a net that a bench probes must be a port of every part it
    runs through.
    """
    subckts = _subckts(text)
    if name.lower() not in subckts:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    top = subckts[name.lower()]
    calls = [line for line in top["lines"] if line.split()[0].lower().startswith("x")
             and [word for word in line.split()[1:] if "=" not in word][-1:]
             and [word for word in line.split()[1:] if "=" not in word][-1].lower() in subckts]
    if not calls:
        return text
    body = _expanded(top["lines"], subckts)
    return "\n".join([f"* {top['name']} made flat by jolt_bias.measure from a hierarchical netlist",
                      f".subckt {top['name']} {' '.join(top['ports'])}", *body, ".ends", ""])


def net_paths(text: str, name: str) -> dict:
    """Hierarchical name (xpart.net) of each inner net of subcircuit name, by the
    upper-case flat name that flatten gives it."""
    subckts = _subckts(text)
    if name.lower() not in subckts:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    paths = {}
    _expanded(subckts[name.lower()]["lines"], subckts, paths=paths)
    return paths


def hbt_terminals(block: dict) -> list[tuple[str, str]]:
    """(collector, emitter) net pairs of every npn13G2, without repeats."""
    pairs = []
    for device in block["devices"]:
        if device["model"].lower() == "npn13g2":
            if len(device["nets"]) < 3:
                raise MeasureError(f"{device['name']}: npn13G2 with fewer than three nets")
            pair = (device["nets"][0], device["nets"][2])
            if pair not in pairs:
                pairs.append(pair)
    if not pairs:
        raise MeasureError("the block has no npn13G2")
    return pairs


def injectors(block: dict, detector: str = DETECTOR_NET) -> list[dict]:
    """NMOS devices with the gate on the detector node and one channel end on ground.

    Extraction may swap drain and source, so either end may be the grounded one.
    Each device found carries "load", the net of its other channel end. The bench
    replica of an injector holds its source and body at ground, so a device with
    neither end on ground is not taken for one.
    """
    found = []
    for device in block["devices"]:
        if device["model"].lower() != "sg13_hv_nmos" or len(device["nets"]) != 4:
            continue
        drain, gate, source, body = (net.upper() for net in device["nets"])
        if gate != detector.upper() or body != GROUND_PORT:
            continue
        ends = [net for net in (drain, source) if net != GROUND_PORT]
        if len(ends) == 1 and ends[0] != detector.upper():
            load = device["nets"][0] if drain != GROUND_PORT else device["nets"][2]
            found.append(dict(device, load=load))
    if not found:
        raise MeasureError(f"no sg13_hv_nmos has its gate on {detector} and one channel end on "
                           f"{GROUND_PORT}")
    return found


def has_net(block: dict, net: str) -> bool:
    return any(net.upper() in (item.upper() for item in device["nets"]) for device in block["devices"])


def detectors(block: dict) -> list[tuple[str, str]]:
    """(figure suffix, net) of each start-up detector, the first always.

    The second detector is taken where some sg13_hv_nmos has its gate on its
    node, so a block drawn before it existed still gives the first figures.
    """
    found = [("", DETECTOR_NET)]
    for device in block["devices"]:
        if (device["model"].lower() == "sg13_hv_nmos" and len(device["nets"]) == 4
                and device["nets"][1].upper() == DETECTOR2_NET):
            found.append(("2", DETECTOR2_NET))
            break
    return found


def steered_nodes(block: dict) -> list[str]:
    """Drain nets of the steered TAC mirrors, in netlist order.

    Each is the source of one PMOS cascode that drains to TAC_OUT and of one that
    drains to VSS, both gated by neither supply. Extraction may swap drain and
    source, so either channel end may be the shared one.
    """
    def shared(far_end: str) -> list[str]:
        found = []
        for device in block["devices"]:
            if device["model"].lower() != "sg13_hv_pmos" or len(device["nets"]) != 4:
                continue
            drain, gate, source, _ = (net.upper() for net in device["nets"])
            if gate in (SUPPLY_PORT, GROUND_PORT) or far_end not in (drain, source):
                continue
            near = source if drain == far_end else drain
            if near not in (SUPPLY_PORT, GROUND_PORT, TAC_PORT) and near not in found:
                found.append(near)
        return found

    to_ground = shared(GROUND_PORT)
    nodes = [net for net in shared(TAC_PORT) if net in to_ground]
    if not nodes:
        raise MeasureError(f"no steered mirror: no net is the source of a PMOS cascode to "
                           f"{TAC_PORT} and of one to {GROUND_PORT}")
    return nodes


def spice_number(text: str) -> float:
    """A SPICE value with its scale suffix (1u, 4.5meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[found.group(2)]
    return float(found.group(1)) * scale


def trip_injector(block: dict) -> dict:
    """The injector of the first detector that the start-up replica copies: the one
    whose load is the PTAT gate line PGP, or the first injector of a block that has
    none there.

    Other NMOS devices may have their gate on the detector node, and the order of
    an extracted netlist is arbitrary, so the injector is found by its load. A
    block without it is still measured, because a planted fault removes it.
    """
    found = injectors(block, DETECTOR_NET)
    loading = [device for device in found if device["load"].upper() == PTAT_GATE_NET]
    if len(loading) > 1:
        names = ", ".join(device["name"] for device in loading)
        raise MeasureError(f"injectors {names} of {DETECTOR_NET} all load {PTAT_GATE_NET}, "
                           f"so the replica has no one device to copy")
    return loading[0] if loading else found[0]


def trip_current(device: dict) -> float:
    """Constant-current threshold of an NMOS: 100 nA per square, times its multiplier."""
    params = {key.lower(): value for key, value in device["params"].items()}
    missing = [key for key in ("w", "l") if key not in params]
    if missing:
        raise MeasureError(f"{device['name']}: no {' or '.join(missing)} to size its threshold")
    width, length = spice_number(params["w"]), spice_number(params["l"])
    multiplier = spice_number(params.get("m", "1"))
    if not (width > 0 and length > 0 and multiplier > 0):
        raise MeasureError(f"{device['name']}: w, l and m must be positive")
    return TRIP_CURRENT_SQ * width / length * multiplier


def probe(net: str, ports: list[str], instance: str = "xdut", paths: dict | None = None) -> str:
    """ngspice name of a block net seen from the bench (extraction lower-cases inner nets).

    paths, the "paths" of a block read from a hierarchical netlist, names an inner
    net through its parts (xdut.xpart.net) for a bench that holds that netlist.
    """
    if net.upper() == GROUND_PORT:
        return "0"
    if net.upper() in (port.upper() for port in ports):
        return net.lower()
    if paths and net.upper() in paths:
        return f"{instance}.{paths[net.upper()]}".lower()
    return f"{instance}.{net}".lower()


def voltage(net: str, ports: list[str], paths: dict | None = None) -> str:
    node = probe(net, ports, paths=paths)
    return "0" if node == "0" else f"v({node})"


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path) -> dict[str, list[float]]:
    """Vectors of the first plot of an ASCII raw file, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    variables, points, index = None, None, 0
    while index < len(lines):
        line = lines[index]
        try:
            if line.startswith("No. Variables:"):
                variables = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                break
        except ValueError:
            raise MeasureError(f"{path}: garbled header line {line!r}") from None
        index += 1
    if variables is None or points is None or index == len(lines):
        raise MeasureError(f"{path}: no raw-file header")
    if variables < 1 or index + variables >= len(lines):
        raise MeasureError(f"{path}: variable list is empty or cut short")

    names = []
    for offset in range(1, variables + 1):
        words = lines[index + offset].split()
        if len(words) < 2:
            raise MeasureError(f"{path}: garbled variable line {lines[index + offset]!r}")
        names.append(words[1].lower())
    index += variables + 1
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")

    numbers = []
    for line in lines[index + 1:]:
        words = line.split()
        if not words:
            continue
        # A point opens with its index and first value, then one value a line. A
        # lost value line would otherwise shift every later vector unnoticed.
        if len(numbers) % variables == 0:
            if len(words) != 2 or words[0] != str(len(numbers) // variables):
                raise MeasureError(f"{path}: garbled point line {line!r}")
            words = words[1:]
        elif len(words) != 1:
            raise MeasureError(f"{path}: garbled value line {line!r}")
        for word in words:
            try:
                numbers.append(float(word.split(",")[0]))
            except ValueError:
                raise MeasureError(f"{path}: garbled value {word!r}") from None
    if len(numbers) != variables * points:
        raise MeasureError(f"{path}: {len(numbers)} values, expected {variables * points}")
    return {name: numbers[column::variables] for column, name in enumerate(names)}


def flat_names(data: dict, instance: str = "xdut") -> dict:
    """Vectors of a run on a hierarchical netlist under the names of the flat one,
    v(xdut.xpart.net) as v(xdut.xpart_net)."""
    renamed = {}
    for name, values in data.items():
        found = re.fullmatch(rf"([a-z]+)\({re.escape(instance.lower())}\.(.+)\)", name)
        if found and "." in found.group(2):
            name = f"{found.group(1)}({instance.lower()}.{found.group(2).replace('.', '_')})"
        if name in renamed:
            raise MeasureError(f"two vectors are named {name} once made flat")
        renamed[name] = values
    return renamed


def vector(data: dict, name: str) -> list[float]:
    key = name.lower()
    if key not in data:
        raise MeasureError(f"no vector {name} in the results")
    values = data[key]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"vector {name} holds a value that is not finite")
    return values


def node_voltage(data: dict, expression: str) -> list[float]:
    """A probe 'v(node)' or '0' as a vector."""
    if expression == "0":
        return [0.0] * len(next(iter(data.values())))
    return vector(data, expression)


def value_at(times: list[float], values: list[float], when: float) -> float:
    """Linear interpolation; fails outside the simulated span."""
    if not times or len(times) != len(values):
        raise MeasureError("empty or mismatched time vector")
    if not math.isfinite(when) or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v1 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]


# ------------------------------------------------------------------------------
# Worst-value picking
# ------------------------------------------------------------------------------

def _checked(values: dict) -> dict:
    if not values:
        raise MeasureError("no values to pick from")
    for name, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"value {name} is missing or not a number ({value!r})")
        if not math.isfinite(value):
            raise MeasureError(f"value {name} is not finite ({value!r})")
    return values


def least(values: dict) -> tuple[str, float]:
    values = _checked(values)
    name = min(values, key=lambda key: (values[key], key))
    return name, values[name]


def greatest(values: dict) -> tuple[str, float]:
    values = _checked(values)
    name = max(values, key=lambda key: (values[key], key))
    return name, values[name]


def largest_change(pairs: dict) -> tuple[str, float]:
    """Largest |after - before| / before in percent over named (before, after) pairs."""
    changes = {}
    for name, pair in pairs.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise MeasureError(f"change {name} is not a (before, after) pair")
        before, after = _checked({f"{name} before": pair[0], f"{name} after": pair[1]}).values()
        if before == 0:
            raise MeasureError(f"change {name} starts from zero")
        changes[name] = abs(after - before) / abs(before) * 100
    return greatest(changes)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def leg_ports(block: dict) -> list[str]:
    legs = [port for port in block["ports"] if re.fullmatch(r"OUT\d+", port)]
    if not legs:
        raise MeasureError("the block has no OUTn port")
    return legs


def tac_ports(block: dict) -> list[str]:
    """TAC_OUT and the code inputs, or none where the block has no TAC leg."""
    wanted = (TAC_PORT,) + TAC_CODE_PORTS
    found = [port for port in wanted if port in block["ports"]]
    if found and len(found) != len(wanted):
        missing = [port for port in wanted if port not in found]
        raise MeasureError(f"the block has {', '.join(found)} without {', '.join(missing)}")
    return found


def output_ports(block: dict) -> list[str]:
    """Every current output, the legs first and then TAC_OUT."""
    return leg_ports(block) + tac_ports(block)[:1]


def dc_figures(data: dict, block: dict) -> dict:
    ports = block["ports"]
    legs = {port: vector(data, f"i(v{port.lower()})")[0] * 1e6 for port in leg_ports(block)}
    vce = {f"{collector}-{emitter}": (node_voltage(data, voltage(collector, ports))[0]
                                      - node_voltage(data, voltage(emitter, ports))[0])
           for collector, emitter in hbt_terminals(block)}
    figures = {
        "leg_min_ua":      least(legs)[1],
        "leg_max_ua":      greatest(legs)[1],
        "idd_ua":          -vector(data, "i(vdd)")[0] * 1e6,
        "vce_max_v":       greatest(vce)[1],
    }
    for suffix, net in detectors(block):
        injected = {device["name"]: -vector(data, f"i(vrep_{device['name'].lower()})")[0] * 1e9
                    for device in injectors(block, net)}
        figures[f"injector{suffix}_max_na"] = greatest(injected)[1]
        figures[f"detector{suffix}_v"] = node_voltage(data, voltage(net, ports))[0]
    return figures


def tac_figures(codes: dict) -> dict:
    """TAC_OUT current at each code, from one operating point per code."""
    missing = [str(code) for code in TAC_CODES if code not in codes]
    if missing:
        raise MeasureError(f"no results at TAC code {', '.join(missing)}")
    current = {code: vector(codes[code], f"i(v{TAC_PORT.lower()})")[0] * 1e6
               for code in TAC_CODES}
    if current[0] <= 0:
        raise MeasureError(f"{TAC_PORT} carries {current[0]:g} uA at code 0")
    return {
        "tac_min_ua":      current[0],
        "tac_max_ua":      current[3],
        "tac_ratio":       current[3] / current[0],
        "tac_code1_ratio": current[1] / current[0],
        "tac_code2_ratio": current[2] / current[0],
        "tac_code1_ua":    current[1],
        "tac_code2_ua":    current[2],
    }


def settling_time(times: list[float], values: list[float], start: float, end: float,
                  band: float = SETTLE_BAND) -> float:
    """Time after start from which values stay within band of the value at end."""
    final = value_at(times, values, end)
    if final == 0:
        raise MeasureError("settling band around a final value of zero")
    if not start < end:
        raise MeasureError(f"settling window {start:g} s to {end:g} s is empty")
    last_outside = start
    for time, value in zip(times, values):
        if start <= time <= end and abs(value - final) > band * abs(final):
            last_outside = time
    return last_outside - start


def zero_start_problem(data: dict, block: dict, detector_low: bool = False) -> str | None:
    """Why a zero-state run did not start from the zero state, or None where it did.

    ngspice can miss the held operating point and fall back on its own transient
    operating point, which ignores the .ic and starts the run with the block on.
    A run with detector_low must also start with the detector node at VSS.
    """
    ports = block["ports"]
    supply = vector(data, f"v({SUPPLY_PORT.lower()})")[0]
    for net in ZERO_HELD_NETS:
        if net in ZERO_OPTIONAL and not has_net(block, net):
            continue
        start = node_voltage(data, voltage(net, ports))[0]
        if supply - start > ZERO_HOLD_SLACK:
            return f"{net} starts at {start:.3f} V, not held at VDD ({supply:.3f} V)"
    for net in ZERO_LOW_NETS:
        if has_net(block, net):
            start = node_voltage(data, voltage(net, ports))[0]
            if abs(start) > ZERO_HOLD_SLACK:
                return f"{net} starts at {start:.3f} V, not held at {GROUND_PORT}"
    if detector_low:
        start = node_voltage(data, voltage(DETECTOR_NET, ports))[0]
        if abs(start) > ZERO_HOLD_SLACK:
            return f"{DETECTOR_NET} starts at {start:.3f} V, not held at {GROUND_PORT}"
    return None


def _positive(value, name: str) -> float:
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise MeasureError(f"{name} {value!r} uA is not a positive number")
    return value


def start_output(times: list[float], current: list[float], valid: float,
                 nominal_ua: float) -> tuple[float, float, float]:
    """Current of one output 10 us and 12 us after valid (uA) and its 1 % settling
    time after valid (us).

    An output that ends below a quarter of nominal_ua has not started. Its
    settling time is the whole 12 us window, because a band around a final value
    near zero would read as a short one.
    """
    at_read = value_at(times, current, valid + STARTUP_READ) * 1e6
    at_end = value_at(times, current, valid + STARTUP_WINDOW) * 1e6
    if at_end < NOT_STARTED_SHARE * nominal_ua:
        return at_read, at_end, STARTUP_WINDOW * 1e6
    return at_read, at_end, settling_time(times, current, valid, valid + STARTUP_WINDOW) * 1e6


def startup_case(data: dict, block: dict, valid: float, nominal_ua: float,
                 tac_ua: float | None = None) -> dict:
    """Leg currents 10 us and 12 us after the supply is valid, the 1 % settling
    time of the slowest leg and the highest Vce, and the same two currents and
    settling time of TAC_OUT where the block has it.

    nominal_ua is the nominal leg current and tac_ua that of TAC_OUT at code 3,
    which a block with TAC_OUT needs. Each output is judged started against its
    own nominal current.
    """
    nominal_ua = _positive(nominal_ua, "nominal leg current")
    ports = block["ports"]
    times = vector(data, "time")
    legs, settle = {}, {}
    for port in leg_ports(block):
        current = vector(data, f"i(v{port.lower()})")
        at_read, at_end, settle[port] = start_output(times, current, valid, nominal_ua)
        legs[port] = (at_read, at_end)
    vce = {}
    for collector, emitter in hbt_terminals(block):
        top = node_voltage(data, voltage(collector, ports))
        bottom = node_voltage(data, voltage(emitter, ports))
        vce[f"{collector}-{emitter}"] = max(a - b for a, b in zip(top, bottom))
    result = {"legs": legs, "settle_us": greatest(settle)[1], "vce_max_v": greatest(vce)[1]}

    if tac_ports(block):
        tac_ua = _positive(tac_ua, f"nominal {TAC_PORT} current")
        current = vector(data, f"i(v{TAC_PORT.lower()})")
        at_read, at_end, result["tac_settle_us"] = start_output(times, current, valid, tac_ua)
        result["tac"] = (at_read, at_end)
    return result


def detector_crossing(data: dict, block: dict, release: float) -> float:
    """Time after release at which the replica of the first detector's injector
    into PGP first conducts its constant-current threshold (s)."""
    device = trip_injector(block)
    threshold = trip_current(device)
    times = vector(data, "time")
    current = [-value for value in vector(data, f"i(vtrip_{device['name'].lower()})")]
    previous = value_at(times, current, release)
    if previous >= threshold:
        return 0.0
    previous_time = release
    for time, value in zip(times, current):
        if time <= release:
            continue
        if value >= threshold:
            share = (threshold - previous) / (value - previous)
            return previous_time + share * (time - previous_time) - release
        previous_time, previous = time, value

    # A detector that never reaches the threshold gets the whole run after
    # release, so that the figure never reads as a short time.
    return times[-1] - release


def startup_figures(cases: dict) -> dict:
    """Figures over every start case, each case as returned by startup_case.

    The TAC_OUT figures are given where the cases carry TAC_OUT, which then must
    be every case.
    """
    if not cases:
        raise MeasureError("no start-up case")
    at_10 = {f"{case}:{leg}": pair[0] for case, result in cases.items()
             for leg, pair in result["legs"].items()}
    changes = {f"{case}:{leg}": pair for case, result in cases.items()
               for leg, pair in result["legs"].items()}
    vce = {case: result["vce_max_v"] for case, result in cases.items()}
    settle = {case: result["settle_us"] for case, result in cases.items()}
    figures = {
        "ileg_min_ua":    least(at_10)[1],
        "ileg_max_ua":    greatest(at_10)[1],
        "settle_pct":     largest_change(changes)[1],
        "vce_max_v":      greatest(vce)[1],
        "settle_time_us": greatest(settle)[1],
    }

    # TAC_OUT
    carried = [case for case, result in cases.items() if "tac" in result]
    if not carried:
        return figures
    if len(carried) != len(cases):
        missing = ", ".join(case for case in cases if case not in carried)
        raise MeasureError(f"start cases {missing} have no {TAC_PORT} current")
    tac_10 = {}
    for case, result in cases.items():
        pair = result["tac"]
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise MeasureError(f"{TAC_PORT} of case {case} is not a (10 us, 12 us) pair")
        tac_10[case] = pair[0]
    figures["tac_min_ua"] = least(tac_10)[1]
    figures["tac_max_ua"] = greatest(tac_10)[1]
    figures["tac_settle_us"] = greatest({case: result.get("tac_settle_us")
                                         for case, result in cases.items()})[1]
    return figures


# ------------------------------------------------------------------------------
# Supply and temperature sweeps
# ------------------------------------------------------------------------------

def largest_magnitude(values: dict) -> tuple[str, float]:
    """The value farthest from zero, with its sign."""
    values = _checked(values)
    name = max(values, key=lambda key: (abs(values[key]), key))
    return name, values[name]


def sweep_vector(data: dict, name: str, span: tuple[float, float]) -> list[float]:
    """A swept vector that rises from span[0] to span[1] and no further."""
    sweep = vector(data, name)
    if len(sweep) < 2:
        raise MeasureError(f"sweep {name} has fewer than two points")
    if any(after <= before for before, after in zip(sweep, sweep[1:])):
        raise MeasureError(f"sweep {name} does not rise at every point")
    low, high = span
    if abs(sweep[0] - low) > SWEEP_SLACK or abs(sweep[-1] - high) > SWEEP_SLACK:
        raise MeasureError(f"sweep {name} runs from {sweep[0]:g} to {sweep[-1]:g}, "
                           f"expected {low:g} to {high:g}")
    return sweep


def sweep_value(sweep: list[float], values: list[float], point: float) -> float:
    """Linear interpolation over an ascending sweep; fails outside it."""
    if len(sweep) != len(values):
        raise MeasureError("sweep and values differ in length")
    if not math.isfinite(point) or not (sweep[0] - SWEEP_SLACK <= point
                                        <= sweep[-1] + SWEEP_SLACK):
        raise MeasureError(f"point {point:g} is outside the sweep "
                           f"({sweep[0]:g} to {sweep[-1]:g})")
    return value_at(sweep, values, min(max(point, sweep[0]), sweep[-1]))


def line_figures(data: dict, block: dict) -> dict:
    """Leg current change per volt over the supply span, in percent of the
    current at the corner's own supply."""
    supply = sweep_vector(data, "v(vdd)", LINE_SPAN)
    nominal = vector(data, "v(vnom)")[0]
    low, high = LINE_SPAN
    legs = {}
    for port in leg_ports(block):
        current = vector(data, f"i(v{port.lower()})")
        at_nominal = sweep_value(supply, current, nominal)
        if at_nominal == 0:
            raise MeasureError(f"{port} carries no current at {nominal:g} V")
        change = sweep_value(supply, current, high) - sweep_value(supply, current, low)
        legs[port] = change / abs(at_nominal) / (high - low) * 100
    figures = {"line_pct_per_v": largest_magnitude(legs)[1]}
    for port, value in legs.items():
        figures[f"{port.lower()}_pct_per_v"] = value
    return figures


def temp_figures(data: dict, block: dict, leg: str = "OUT1") -> dict:
    """Box-method temperature coefficient of one leg, over the current at 27 C."""
    if leg not in leg_ports(block):
        raise MeasureError(f"the block has no leg {leg}")
    temperature = sweep_vector(data, "temp-sweep", TEMP_SPAN)
    current = [value * 1e6 for value in vector(data, f"i(v{leg.lower()})")]
    if len(current) != len(temperature):
        raise MeasureError("sweep and values differ in length")
    points = {f"{leg} point {index} ({degrees:g} C)": value
              for index, (degrees, value) in enumerate(zip(temperature, current))}
    lowest, highest = least(points)[1], greatest(points)[1]
    nominal = sweep_value(temperature, current, TEMP_NOMINAL)
    if nominal == 0:
        raise MeasureError(f"{leg} carries no current at {TEMP_NOMINAL:g} C")
    low, high = TEMP_SPAN
    name = leg.lower()
    return {
        "tc_ppm_per_k":      (highest - lowest) / abs(nominal) / (high - low) * 1e6,
        f"{name}_min_ua":    lowest,
        f"{name}_max_ua":    highest,
        f"{name}_27c_ua":    nominal,
    }


# ------------------------------------------------------------------------------
# Output compliance
# ------------------------------------------------------------------------------

def compliance_figures(data: dict, block: dict) -> dict:
    """Largest current change of each output over the compliance sweep, as a
    magnitude in percent of its current at the reference point."""
    output = sweep_vector(data, "v(vleg)", COMPLIANCE_SPAN)
    changes = {}
    for port in output_ports(block):
        current = vector(data, f"i(v{port.lower()})")
        reference = sweep_value(output, current, COMPLIANCE_REFERENCE)
        if reference == 0:
            raise MeasureError(f"{port} carries no current at {COMPLIANCE_REFERENCE:g} V")
        changes[port] = max(abs(value - reference) for value in current) / abs(reference) * 100
    figures = {"compliance_pct": greatest(changes)[1]}
    for port, value in changes.items():
        figures[f"{port.lower()}_compliance_pct"] = value
    return figures


# ------------------------------------------------------------------------------
# Mismatch and TAC code steps
# ------------------------------------------------------------------------------

def mismatch_figures(data: dict, block: dict) -> dict:
    """First leg minus last leg over the mean of every leg, and that mean."""
    legs = sorted(leg_ports(block), key=lambda port: int(port[3:]))
    if len(legs) < 2:
        raise MeasureError("a leg pair needs two OUTn ports")
    current = _checked({port: vector(data, f"i(v{port.lower()})")[0] * 1e6 for port in legs})
    mean = sum(current.values()) / len(current)
    if mean <= 0:
        raise MeasureError(f"the mean leg current is {mean:g} uA")
    return {
        "leg_delta_pct":  (current[legs[0]] - current[legs[-1]]) / mean * 100,
        "leg_mean_ua":    mean,
        "leg_spread_pct": (greatest(current)[1] - least(current)[1]) / mean * 100,
    }


def _running_integral(times: list[float], values: list[float]) -> list[float]:
    """Trapezoidal integral of values from the first sample to each sample."""
    total, running = 0.0, [0.0]
    for index in range(1, len(times)):
        total += (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2
        running.append(total)
    return running


def _integral_to(times: list[float], values: list[float], running: list[float],
                 when: float) -> float:
    """Integral of the piecewise-linear values from the first sample to when."""
    index = min(max(bisect.bisect_right(times, when) - 1, 0), len(times) - 2)
    t0, t1 = times[index], times[index + 1]
    if t1 == t0:
        return running[index]
    span = when - t0
    slope = (values[index + 1] - values[index]) / (t1 - t0)
    return running[index] + values[index] * span + slope * span * span / 2


def step_window(times: list[float], name: str, start: float, end: float) -> None:
    """Fails unless a step's window holds samples, is no shorter than the average
    and lies in the run with the average before its edge."""
    if not end - start >= DISTURB_WINDOW:
        raise MeasureError(f"step {name}: window {start:g} s to {end:g} s is empty or shorter "
                           f"than the {DISTURB_WINDOW * 1e9:g} ns average")
    if start - DISTURB_WINDOW < times[0] or end > times[-1]:
        raise MeasureError(f"step {name}: window {start - DISTURB_WINDOW:g} s to {end:g} s is "
                           f"outside the run ({times[0]:g} to {times[-1]:g} s)")
    if bisect.bisect_right(times, end) == bisect.bisect_left(times, start):
        raise MeasureError(f"step {name}: no samples from {start:g} s to {end:g} s")


def average_change(times: list[float], values: list[float], start: float,
                   end: float) -> tuple[float, float]:
    """The 100 ns average just before start, and the largest move from it of a
    100 ns average that starts between start and end - 100 ns.

    The windows slide in steps of 10 ns and over a running integral, so that a
    change that falls across two fixed tiles is still seen whole.
    """
    running = _running_integral(times, values)

    def average(begin: float) -> float:
        return (_integral_to(times, values, running, begin + DISTURB_WINDOW)
                - _integral_to(times, values, running, begin)) / DISTURB_WINDOW

    before = average(start - DISTURB_WINDOW)
    last = end - DISTURB_WINDOW
    count = int((last - start) / DISTURB_STRIDE + 1e-9)
    begins = [start + index * DISTURB_STRIDE for index in range(count + 1)] + [last]
    return before, max(abs(average(begin) - before) for begin in begins)


def disturbance_pct(times: list[float], currents: dict, steps: dict) -> dict:
    """The disturbance of each output at each edge, in % and keyed "STEP:PORT": the
    largest change of its 100 ns average against its mean over the 100 ns that
    end at the edge's start, the window sliding in steps of 10 ns from the edge's
    start to the end of the step's window.

    This is the one measurement of the three disturbance rows (TAC code steps,
    supply steps and output crosstalk). steps maps each edge's name to (start,
    end): the edge starts at start, and its window closes at end, before the next
    edge.
    """
    if not steps:
        raise MeasureError("no step")
    if not currents:
        raise MeasureError("no output current")
    disturbed = {}
    for name, (start, end) in steps.items():
        step_window(times, name, start, end)
        for port, current in currents.items():
            if len(current) != len(times):
                raise MeasureError(f"{port}: {len(current)} samples against "
                                   f"{len(times)} times")
            average_before, change = average_change(times, current, start, end)
            if value_at(times, current, start) == 0 or average_before == 0:
                raise MeasureError(f"{port} carries no current before step {name}")
            disturbed[f"{name}:{port}"] = change / abs(average_before) * 100
    return disturbed


def _in_window(times: list[float], values: list[float], start: float, end: float) -> list[float]:
    inside = [value for time, value in zip(times, values) if start < time < end]
    return [value_at(times, values, start)] + inside + [value_at(times, values, end)]


def tac_step_figures(data: dict, block: dict, steps: dict) -> dict:
    """Leg disturbance and excursions, steered-mirror headroom and TAC_OUT
    settling after each code step.

    steps maps each step's name to (start, end). The code starts to move at start,
    and the step's window closes at end, before the next step. TAC_OUT is no other
    leg, so it takes no part in the leg figures.
    """
    if not tac_ports(block):
        raise MeasureError(f"the block has no {TAC_PORT}")
    if not steps:
        raise MeasureError("no code step")
    ports = block["ports"]
    times = vector(data, "time")
    tac = vector(data, f"i(v{TAC_PORT.lower()})")
    legs = {port: vector(data, f"i(v{port.lower()})") for port in leg_ports(block)}
    supply = vector(data, f"v({SUPPLY_PORT.lower()})")
    steered = {net: node_voltage(data, voltage(net, ports)) for net in steered_nodes(block)}
    cascode = (node_voltage(data, voltage(TAC_CASCODE_NET, ports))
               if has_net(block, TAC_CASCODE_NET) else None)
    series = [tac, supply, *legs.values(), *steered.values()]
    if cascode is not None:
        series.append(cascode)
    if len(times) < 2 or any(len(values) != len(times) for values in series):
        raise MeasureError("empty or mismatched time vector")

    excursions, figures = {}, {}
    disturbances = disturbance_pct(times, legs, steps)
    for name, (start, end) in steps.items():
        # other legs, peak
        moved = {}
        for port, current in legs.items():
            before = value_at(times, current, start)
            window = [before] + [value for time, value in zip(times, current)
                                 if start <= time <= end]
            largest = max(abs(value - before) for value in window)
            moved[f"{name}:{port}"] = largest / abs(before) * 100
        excursions.update(moved)
        figures[f"tac_step_{name}_pct"] = greatest(moved)[1]
        figures[f"leg_disturb_{name}_pct"] = greatest(
            {key: value for key, value in disturbances.items() if key.startswith(f"{name}:")})[1]

        # steered mirrors and their cascode line
        headroom = {}
        for net, node in steered.items():
            drop = [high - low for high, low in zip(supply, node)]
            headroom[f"{name}:{net}"] = min(_in_window(times, drop, start, end))
        figures[f"steered_vsd_min_{name}_v"] = least(headroom)[1]
        if cascode is not None:
            before = value_at(times, cascode, start)
            figures[f"pct_lift_{name}_mv"] = max(abs(value - before) for value in
                                                 _in_window(times, cascode, start, end)) * 1e3

        # TAC_OUT
        tac_before = value_at(times, tac, start)
        if tac_before == 0:
            raise MeasureError(f"{TAC_PORT} carries no current before step {name}")
        figures[f"tac_{name}_ratio"] = value_at(times, tac, end) / tac_before
        figures[f"tac_settle_{name}_us"] = settling_time(times, tac, start, end) * 1e6
    figures["tac_step_pct"] = greatest(excursions)[1]
    figures["leg_disturb_pct"] = greatest(disturbances)[1]
    return figures


def supply_step_case(data: dict, block: dict, steps: dict) -> dict:
    """Figures of one supply_step run, by name: the disturbance of every output
    (the legs and TAC_OUT) at each edge, the slowest output's 1 % settling time
    after each edge, and the largest move of VDD minus each PMOS gate line.

    steps maps each edge's name to (start, end) as for disturbance_pct. An output
    that is not back within 1 % of its final value one average before its
    window closes has not settled before the next edge, and fails.
    """
    ports = block["ports"]
    times = vector(data, "time")
    outputs = {port: vector(data, f"i(v{port.lower()})") for port in output_ports(block)}
    supply = vector(data, f"v({SUPPLY_PORT.lower()})")
    if len(times) < 2 or len(supply) != len(times):
        raise MeasureError("empty or mismatched time vector")
    figures = {}
    disturbed = disturbance_pct(times, outputs, steps)
    for name, (start, end) in steps.items():
        ours = {key: value for key, value in disturbed.items() if key.startswith(f"{name}:")}
        figures[f"leg_disturb_{name}_pct"] = greatest(ours)[1]
        settle = {}
        for port, current in outputs.items():
            settle[port] = settling_time(times, current, start, end)
            if settle[port] > end - start - DISTURB_WINDOW:
                raise MeasureError(f"{port} has not settled within 1 % "
                                   f"{DISTURB_WINDOW * 1e9:g} ns before the window of step "
                                   f"{name} closes at {end:g} s")
        figures[f"settle_{name}_us"] = greatest(settle)[1] * 1e6
        for net in SUPPLY_LINES:
            if not has_net(block, net):
                continue
            line = node_voltage(data, voltage(net, ports))
            drop = [high - low for high, low in zip(supply, line)]
            before = value_at(times, drop, start)
            figures[f"vsg_{net.lower()}_{name}_mv"] = max(
                abs(value - before) for value in _in_window(times, drop, start, end)) * 1e3
    figures["leg_disturb_pct"] = greatest(disturbed)[1]
    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in steps)
    return figures


def supply_step_figures(cases: dict, block: dict, steps: dict) -> dict:
    """Figures of the supply_step bench over its cases (TAC codes): each case's
    figures under its name, and the worst disturbance and slowest settling over
    all of them."""
    if not cases:
        raise MeasureError("no supply_step case")
    figures = {}
    for case, data in cases.items():
        for name, value in supply_step_case(data, block, steps).items():
            figures[f"{case}_{name}"] = value
    figures["leg_disturb_pct"] = greatest(
        {case: figures[f"{case}_leg_disturb_pct"] for case in cases})[1]
    figures["settle_us"] = greatest({case: figures[f"{case}_settle_us"] for case in cases})[1]
    return figures


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def break_loop(text: str, cell: str, gate: str, drain: str) -> str:
    """The netlist with the gate of the one device with its gate on gate and a
    channel end on drain moved to a new port brk_f, and the gate net itself made a
    port, for voltage injection. Extraction gives each finger of a device a line of
    its own, so lines that join the same nets with the same model and L are taken as
    fingers of that one device and all moved."""
    lines, inside, found, header = [], False, [], None
    for raw in text.splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, header = True, len(lines)
            lines.append(raw)
            continue
        if inside and head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and "=" not in words[2]:
            # extraction may swap drain and source
            if words[2].lower() == gate.lower() and drain.lower() in (words[1].lower(),
                                                                      words[3].lower()):
                length = [word.lower() for word in words if word.lower().startswith("l=")]
                found.append((frozenset((words[1].lower(), words[3].lower())),
                              words[4].lower(), words[5].lower(), tuple(length)))
                words[2] = "brk_f"
                raw = " ".join(words)
        lines.append(raw)
    if header is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if len(set(found)) != 1:
        raise MeasureError(f"{len(set(found))} devices have their gate on {gate} and drain on "
                           f"{drain}, expected one")
    if any(line.lstrip().startswith("+") for line in lines):
        raise MeasureError("loop breaking does not read continuation lines")
    lines[header] = f"{lines[header]} {gate} brk_f"
    return "\n".join(lines) + "\n"


def loop_crossing(freq: list[float], mag_db: list[float], phase: list[float]):
    """Frequency and phase margin at the first fall of the loop gain through 0 dB,
    or None where the gain never reaches 0 dB from above."""
    if not (len(freq) == len(mag_db) == len(phase)) or len(freq) < 2:
        raise MeasureError("loop vectors are empty or of unequal length")
    for index in range(1, len(freq)):
        if mag_db[index - 1] >= 0 > mag_db[index]:
            share = mag_db[index - 1] / (mag_db[index - 1] - mag_db[index])
            f0, f1 = math.log10(freq[index - 1]), math.log10(freq[index])
            crossing = 10 ** (f0 + share * (f1 - f0))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return crossing, 180 + angle
    return None


def loop_figures(data: dict, name: str) -> dict:
    freq = vector(data, "frequency")
    mag = vector(data, "mag")
    phase = vector(data, "ph")
    figures = {f"{name}_gain_db": mag[0], f"{name}_peak_db": max(mag)}
    crossing = loop_crossing(freq, mag, phase)
    if crossing is not None:
        figures[f"{name}_ugf_khz"] = crossing[0] / 1e3
        figures[f"{name}_pm_deg"] = crossing[1]
    return figures


# ------------------------------------------------------------------------------
# Monte Carlo statistics
# ------------------------------------------------------------------------------

def sample_statistics(values: list[float]) -> dict:
    """Sigma (n - 1), sigma over mean and mean -/+ 3 sigma of a figure's samples."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, at least 2 are needed")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a sample is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if mean == 0:
        raise MeasureError("the samples have a mean of zero")
    return {"sigma": sigma, "sigma_over_mean": sigma / abs(mean),
            "minus_3sigma": mean - 3 * sigma, "plus_3sigma": mean + 3 * sigma}
