# ==============================================================================
# spec.py    Reader of bias-tree specifications
# ==============================================================================

import math
import os
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from jolt_bias import JoltError, kit


class SpecError(JoltError):
    pass


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    name:   str
    kit:    str
    limits: str


@dataclass(frozen=True)
class Supply:
    vdd_nom: float
    vdd_min: float
    vdd_max: float


@dataclass(frozen=True)
class Temperature:
    min: float
    nom: float
    max: float


@dataclass(frozen=True)
class Ptat:
    branch_current_ua: float
    hbt_ratio:         int
    q1_units:          int
    delta_vbe_sigma:   float
    forcing_area_um2:  float


@dataclass(frozen=True)
class Ctat:
    q3_units:   int
    current_ua: float


@dataclass(frozen=True)
class Mix:
    centre_ua: float
    passes:    int


@dataclass(frozen=True)
class Legs:
    count:          int
    units:          int
    tac_units:      int
    current_ua:     float
    compliance_min: float
    compliance_max: float
    mismatch_sigma: float


@dataclass(frozen=True)
class Startup:
    weak_current_na: float
    trip_margin:     float


@dataclass(frozen=True)
class Spec:
    path:        Path
    block:       Block
    supply:      Supply
    temperature: Temperature
    ptat:        Ptat
    ctat:        Ctat
    mix:         Mix
    legs:        Legs
    startup:     Startup


SECTIONS = {
    "block":       Block,
    "supply":      Supply,
    "temperature": Temperature,
    "ptat":        Ptat,
    "ctat":        Ctat,
    "mix":         Mix,
    "legs":        Legs,
    "startup":     Startup,
}

# single-field bounds, the upper one exclusive
BOUNDS = {
    # field                       low      low_ok  high
    "supply.vdd_min":            (0,       False,  None),
    "temperature.min":           (-273.15, False,  None),
    "ptat.branch_current_ua":    (0,       False,  None),
    "ptat.hbt_ratio":            (2,       True,   None),
    "ptat.q1_units":             (1,       True,   None),
    "ptat.delta_vbe_sigma":      (0,       False,  1),
    "ptat.forcing_area_um2":     (0,       False,  None),
    "ctat.q3_units":             (1,       True,   None),
    "ctat.current_ua":           (0,       False,  None),
    "mix.centre_ua":             (0,       False,  None),
    "mix.passes":                (1,       True,   None),
    "legs.count":                (1,       True,   None),
    "legs.units":                (1,       True,   None),
    "legs.tac_units":            (0,       True,   None),
    "legs.current_ua":           (0,       False,  None),
    "legs.compliance_min":       (0,       True,   None),
    "legs.mismatch_sigma":       (0,       False,  1),
    "startup.weak_current_na":   (0,       False,  None),
    "startup.trip_margin":       (1,       False,  None),
}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path: str | os.PathLike, pdk_root: str | os.PathLike | None = None) -> Spec:
    path = Path(path)
    data = _read(path)

    unknown = sorted(set(data) - set(SECTIONS))
    if unknown:
        raise SpecError(f"{path}: unknown section [{unknown[0]}]")
    sections = {name: _section(path, data, name, cls) for name, cls in SECTIONS.items()}
    spec = Spec(path=path, **sections)

    _check_bounds(spec)
    _check_order(spec)

    try:
        kit.find(spec.block.kit, pdk_root)
    except kit.KitError as error:
        raise SpecError(f"{path}: block.kit {spec.block.kit!r} cannot be used ({error})") from None
    return spec


def _read(path: Path) -> dict:
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None
    except ValueError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def _section(path: Path, data: dict, name: str, cls: type):
    if name not in data:
        raise SpecError(f"{path}: missing section [{name}]")
    table = data[name]
    if not isinstance(table, dict):
        raise SpecError(f"{path}: [{name}] must be a table, not a value")

    known = {field.name for field in fields(cls)}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SpecError(f"{path}: unknown field {name}.{unknown[0]}")

    values = {}
    for field in fields(cls):
        where = f"{name}.{field.name}"
        if field.name not in table:
            raise SpecError(f"{path}: missing field {where}")
        values[field.name] = _value(path, where, table[field.name], field.type)
    return cls(**values)


def _value(path: Path, where: str, raw, kind: type):
    if kind is float:
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise SpecError(f"{path}: {where} must be a number (got {raw!r})")
        if not math.isfinite(raw):
            raise SpecError(f"{path}: {where} must be finite (got {raw!r})")
        return float(raw)
    if kind is int:
        if isinstance(raw, bool) or not isinstance(raw, int):
            raise SpecError(f"{path}: {where} must be an integer (got {raw!r})")
        return raw
    if not isinstance(raw, str):
        raise SpecError(f"{path}: {where} must be a string (got {raw!r})")
    if not raw.strip():
        raise SpecError(f"{path}: {where} must not be empty")
    return raw


# ------------------------------------------------------------------------------
# Range checks
# ------------------------------------------------------------------------------

def _get(spec: Spec, where: str):
    section, name = where.split(".")
    return getattr(getattr(spec, section), name)


def _check_bounds(spec: Spec) -> None:
    for where, (low, low_ok, high) in BOUNDS.items():
        value = _get(spec, where)
        if low_ok and value < low:
            raise SpecError(f"{spec.path}: {where} must be at least {low} (got {value})")
        if not low_ok and value <= low:
            raise SpecError(f"{spec.path}: {where} must be greater than {low} (got {value})")
        if high is not None and value >= high:
            raise SpecError(f"{spec.path}: {where} must be below {high} (got {value})")


def _check_order(spec: Spec) -> None:
    # lower, upper, strict
    pairs = (
        ("supply.vdd_min",       "supply.vdd_nom",       False),
        ("supply.vdd_nom",       "supply.vdd_max",       False),
        ("temperature.min",      "temperature.nom",      False),
        ("temperature.nom",      "temperature.max",      False),
        ("legs.compliance_min",  "legs.compliance_max",  True),
        ("legs.compliance_max",  "supply.vdd_min",       True),
    )
    for lower, upper, strict in pairs:
        low, high = _get(spec, lower), _get(spec, upper)
        if low > high or (strict and low == high):
            relation = "below" if strict else "at most"
            raise SpecError(f"{spec.path}: {lower} ({low}) must be {relation} {upper} ({high})")

    # Only the nominal point is checked here, because the corner currents are known
    # only after characterisation.
    trip_ua = spec.startup.weak_current_na * spec.startup.trip_margin / 1000
    if trip_ua >= spec.ptat.branch_current_ua:
        raise SpecError(
            f"{spec.path}: startup.weak_current_na times startup.trip_margin ({trip_ua:g} uA) "
            f"must be below ptat.branch_current_ua ({spec.ptat.branch_current_ua:g} uA)"
        )
