# ==============================================================================
# measure.py    Bench figures from ngspice results
# ==============================================================================

import math
import re
from pathlib import Path

from jolt_bias import JoltError


class MeasureError(JoltError):
    pass


# Probed nets of the block
DETECTOR_NET = "D"
GROUND_PORT  = "VSS"
SUPPLY_PORT  = "VDD"

# Band of the start-up settling time, as a fraction of the final leg current
SETTLE_BAND  = 0.01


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
    """Ports and kit-device instances of one subcircuit of a SPICE netlist."""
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
    return {"ports": ports, "devices": devices}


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
    """NMOS devices with the gate on the detector node and the source on ground.

    The bench replica of an injector holds its source and body at ground, so a
    device of any other source is not taken for one.
    """
    found = []
    for device in block["devices"]:
        if device["model"].lower() != "sg13_hv_nmos" or len(device["nets"]) != 4:
            continue
        drain, gate, source, body = (net.upper() for net in device["nets"])
        if (gate == detector.upper() and drain != detector.upper()
                and source == GROUND_PORT and body == GROUND_PORT):
            found.append(device)
    if not found:
        raise MeasureError(f"no sg13_hv_nmos has its gate on {detector} and its source on "
                           f"{GROUND_PORT}")
    return found


def probe(net: str, ports: list[str], instance: str = "xdut") -> str:
    """ngspice name of a block net seen from the bench (extraction lower-cases inner nets)."""
    if net.upper() == GROUND_PORT:
        return "0"
    if net.upper() in (port.upper() for port in ports):
        return net.lower()
    return f"{instance}.{net}".lower()


def voltage(net: str, ports: list[str]) -> str:
    node = probe(net, ports)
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


def dc_figures(data: dict, block: dict) -> dict:
    ports = block["ports"]
    legs = {port: vector(data, f"i(v{port.lower()})")[0] * 1e6 for port in leg_ports(block)}
    vce = {f"{collector}-{emitter}": (node_voltage(data, voltage(collector, ports))[0]
                                      - node_voltage(data, voltage(emitter, ports))[0])
           for collector, emitter in hbt_terminals(block)}
    injected = {device["name"]: -vector(data, f"i(vrep_{device['name'].lower()})")[0] * 1e9
                for device in injectors(block)}
    figures = {
        "leg_min_ua":      least(legs)[1],
        "leg_max_ua":      greatest(legs)[1],
        "idd_ua":          -vector(data, "i(vdd)")[0] * 1e6,
        "vce_max_v":       greatest(vce)[1],
        "injector_max_na": greatest(injected)[1],
        "detector_v":      node_voltage(data, voltage(DETECTOR_NET, ports))[0],
    }
    return figures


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


def startup_case(data: dict, block: dict, valid: float) -> dict:
    """Leg currents 10 us and 12 us after the supply is valid, the 1 % settling
    time of the slowest leg and the highest Vce."""
    ports = block["ports"]
    times = vector(data, "time")
    legs, settle = {}, {}
    for port in leg_ports(block):
        current = vector(data, f"i(v{port.lower()})")
        legs[port] = (value_at(times, current, valid + 10e-6) * 1e6,
                      value_at(times, current, valid + 12e-6) * 1e6)
        settle[port] = settling_time(times, current, valid, valid + 12e-6) * 1e6
    vce = {}
    for collector, emitter in hbt_terminals(block):
        top = node_voltage(data, voltage(collector, ports))
        bottom = node_voltage(data, voltage(emitter, ports))
        vce[f"{collector}-{emitter}"] = max(a - b for a, b in zip(top, bottom))
    return {"legs": legs, "settle_us": greatest(settle)[1], "vce_max_v": greatest(vce)[1]}


def startup_figures(cases: dict) -> dict:
    """Figures over every start case, each case as returned by startup_case."""
    if not cases:
        raise MeasureError("no start-up case")
    at_10 = {f"{case}:{leg}": pair[0] for case, result in cases.items()
             for leg, pair in result["legs"].items()}
    changes = {f"{case}:{leg}": pair for case, result in cases.items()
               for leg, pair in result["legs"].items()}
    return {
        "ileg_min_ua": least(at_10)[1],
        "ileg_max_ua": greatest(at_10)[1],
        "settle_pct":  largest_change(changes)[1],
        "vce_max_v":   greatest({case: result["vce_max_v"] for case, result in cases.items()})[1],
        "settle_time_us": greatest({case: result["settle_us"] for case, result in cases.items()})[1],
    }
