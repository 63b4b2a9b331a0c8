# ==============================================================================
# devices.py    Device tables from ngspice and their lookups
# ==============================================================================

import hashlib
import itertools
import math
import queue
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping

from jolt_bias import JoltError


class DeviceError(JoltError):
    pass


# ------------------------------------------------------------------------------
# Characterisation grid
# ------------------------------------------------------------------------------

DECK_DIR    = Path(__file__).resolve().parent / "decks"
TABLE_DIR   = Path(__file__).resolve().parents[2] / "tables"
BUILD_DIR   = Path("build") / "characterise"
MAX_WORKERS = 3

TEMPERATURES   = (-40, 27, 85)
HBT_CORNERS    = ("typ", "bcs", "wcs")
RES_CORNERS    = ("typ", "bcs", "wcs")
MOS_CORNERS    = ("tt", "ss", "ff")

# 10 nA to 10 uA, three log steps per decade, rounded to three digits
CURRENTS       = tuple(float(f"{1e-8 * 10 ** (k / 3):.3g}") for k in range(10))

BRANCH_CURRENT = 0.5e-6
DVBE_PAIRS     = ((1, 8), (8, 64))

RPPD_WIDTHS    = (0.5, 1.0)
RPPD_LENGTHS   = (5.0, 10.0, 20.0)

MOS_SIZES      = ((1.0, 10.0), (2.0, 4.0), (8.7, 6.3))
MOS_DEVICES    = ("sg13_hv_nmos", "sg13_hv_pmos")

# 1 nA/um to 10 uA/um, four log steps per decade, rounded to three digits
DENSITIES      = tuple(float(f"{1e-9 * 10 ** (k / 4):.3g}") for k in range(17))

GMID_LENGTHS   = (0.5, 1.0, 2.0, 4.0, 6.3, 10.0)
GMID_WIDTH     = 10.0
GMID_VDS       = 1.0
MODEL_LENGTHS  = (0.45, 10.0)

# accepted servo and convergence errors of one gm/ID point
VDS_TOLERANCE     = 1e-4
CURRENT_TOLERANCE = 1e-3
GMID_DIGITS       = 6


# ------------------------------------------------------------------------------
# Table layouts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Layout:
    file_name: str
    deck:      str
    columns:   tuple[str, ...]
    axes:      tuple[tuple[str, ...], ...]
    notes:     tuple[str, ...] = ()


LAYOUTS = {
    "vbe": Layout(
        file_name = "npn13g2_vbe.csv",
        deck      = "npn13g2_vbe.sp",
        columns   = ("corner", "t_c", "i_a", "vbe_v"),
        axes      = (("corner",), ("t_c",), ("i_a",)),
        notes     = ("one diode-connected npn13G2 unit (Nx=1), substrate at 0 V",),
    ),
    "dvbe": Layout(
        file_name = "npn13g2_dvbe.csv",
        deck      = "npn13g2_dvbe.sp",
        columns   = ("corner", "t_c", "q1_units", "q2_units", "branch_a",
                     "vbe_q1_v", "vbe_q2_v", "dvbe_v"),
        axes      = (("corner",), ("t_c",), ("q1_units", "q2_units")),
        notes     = ("diode-connected arrays of Nx=1 units, equal current in both branches",),
    ),
    "rppd": Layout(
        file_name = "rppd_r.csv",
        deck      = "rppd_r.sp",
        columns   = ("corner", "t_c", "w_um", "l_um", "r_ohm"),
        axes      = (("corner",), ("t_c",), ("w_um",), ("l_um",)),
        notes     = ("one rppd strip with b=0 and 0.1 V across it",),
    ),
    "mos": Layout(
        file_name = "mos_op.csv",
        deck      = "mos_op.sp",
        columns   = ("device", "corner", "t_c", "w_um", "l_um", "i_a", "vgs_v", "gm_id"),
        axes      = (("device",), ("corner",), ("t_c",), ("w_um", "l_um"), ("i_a",)),
        notes     = ("diode-connected, ng=1, vgs_v is the gate-source magnitude, gm_id in 1/V",),
    ),
    "gmid": Layout(
        file_name = "mos_gmid.csv",
        deck      = "mos_gmid.sp",
        columns   = ("device", "corner", "l_um", "t_c", "id_per_w", "gm_id", "vgs", "gds_id",
                     "vdsat"),
        axes      = (("device",), ("corner",), ("l_um",), ("t_c",), ("id_per_w",)),
        notes     = (f"w={GMID_WIDTH:g}u, ng=1, drain current forced, |Vds| held at {GMID_VDS:g} V "
                     "by a gate servo, body tied to source",
                     "id_per_w in A/um, gm_id and gds_id in 1/V, vgs and vdsat magnitudes in V, "
                     "vdsat is the PSP output vdss",
                     "long sg13_hv_pmos at the highest densities needs a vgs above the 3.3 V supply"),
    ),
}

TEXT_COLUMNS = {"corner", "device"}


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

# The npn13G2 thermal node gives a singular-matrix warning in the first Newton
# pass at 85 C, which gmin stepping recovers, so only failure messages count.
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|aborted|interrupted|iteration limit|timestep too small"
    r"|not available|no such vector|no simulations run|unknown subckt"
    r"|unknown model|unknown device|unknown parameter|could not find|cannot open|can't open",
    re.IGNORECASE,
)
_VALUE   = re.compile(r"^\s*([A-Za-z_@][\w@().\[\]:#-]*)\s*=\s*(\S+)\s*$")
_ROW     = "@row"
_VERSION = re.compile(r"\bngspice-(\S+)\s+done\b")


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DeviceError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DeviceError(f"{what}: {text!r} is not a finite number")
    return value


def parse_output(text: str, fields: tuple[str, ...]) -> list[dict[str, float]]:
    """Rows of an ngspice run, each opened by an @row line and filled by print lines."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if _ERROR.search(line):
            raise DeviceError(f"ngspice output line {number}: {line.strip()}")

        if line.startswith(_ROW):
            row = {}
            for item in line.split()[1:]:
                name, equals, value = item.partition("=")
                if not equals or not name:
                    raise DeviceError(f"ngspice output line {number}: garbled row key {item!r}")
                row[name] = _number(value, f"ngspice output line {number}")
            rows.append(row)
            continue

        match = _VALUE.match(line)
        if match:
            if not rows:
                raise DeviceError(f"ngspice output line {number}: value before the first row")
            rows[-1][match.group(1)] = _number(match.group(2), f"ngspice output line {number}")

    if not rows:
        raise DeviceError("ngspice output holds no rows")
    for index, row in enumerate(rows, start=1):
        missing = [name for name in fields if name not in row]
        if missing:
            raise DeviceError(f"ngspice output row {index} has no value for {', '.join(missing)}")
    return rows


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

_MARKER = re.compile(r"\{\{(\w+)\}\}")


def render(template: str, values: Mapping[str, str]) -> str:
    """Fills the {{name}} markers of a deck template."""
    used = set(_MARKER.findall(template))
    missing = used - set(values)
    if missing:
        raise DeviceError(f"deck template needs {', '.join(sorted(missing))}")
    unused = set(values) - used
    if unused:
        raise DeviceError(f"deck template has no marker for {', '.join(sorted(unused))}")
    return _MARKER.sub(lambda match: str(values[match.group(1)]), template)


@dataclass(frozen=True)
class Run:
    name:   str
    deck:   str
    values: Mapping[str, str]
    fields: tuple[str, ...]


def _deck_text(deck: str, values: Mapping[str, str]) -> str:
    path = DECK_DIR / deck
    try:
        template = path.read_text()
    except OSError as error:
        raise DeviceError(f"deck template {path} cannot be read ({error.strerror})") from None
    title, _, body = render(template, values).partition("\n")
    return f"{title}\n* rendered by jolt_bias.devices from src/jolt_bias/decks/{deck}\n{body}"


def run_deck(kit, run: Run, folder: Path) -> tuple[list[dict[str, float]], str]:
    """Runs one rendered deck in batch mode in its folder and parses the rows."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{run.name}.sp"
    deck_path.write_text(_deck_text(run.deck, run.values))
    kit.write_spiceinit(folder)

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=kit.ngspice_env(), capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{run.name}.log").write_text(output)

    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise DeviceError(f"ngspice run {run.name} ended with status {result.returncode}: {tail}")
    try:
        rows = parse_output(output, run.fields)
    except DeviceError as error:
        raise DeviceError(f"run {run.name}: {error}") from None
    version = _VERSION.search(output)
    return rows, version.group(1) if version else "unknown"


def _run_all(kit, runs: list[Run], build_dir: Path, workers: int):
    if not 1 <= workers <= MAX_WORKERS:
        raise DeviceError(f"workers must be 1 to {MAX_WORKERS}, got {workers}")

    # one folder per worker, handed out by a queue
    folders = queue.Queue()
    for index in range(workers):
        folders.put(Path(build_dir) / f"worker{index}")

    def work(run):
        folder = folders.get()
        try:
            return run_deck(kit, run, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(work, runs))


def _expect_keys(run: Run, rows, expected: list[dict[str, float]]):
    found = [{name: row[name] for name in expected[0]} for row in rows]
    if found != expected:
        raise DeviceError(f"run {run.name} returned rows {found}, expected {expected}")


# ------------------------------------------------------------------------------
# gm/ID points
# ------------------------------------------------------------------------------

def _significant(value: float) -> float:
    return float(f"{value:.{GMID_DIGITS}g}")


def gmid_records(run: Run, corner: str, l_um: float, rows) -> list[tuple]:
    """Table rows of one gm/ID run, failing on a point the servo did not hold."""
    expected = [{"t_c": float(t), "id_per_w": density}
                for t in TEMPERATURES for density in DENSITIES]
    _expect_keys(run, rows, expected)

    table = []
    for device, prefix in zip(MOS_DEVICES, ("nmos", "pmos")):
        for row in rows:
            point = f"{device} t_c={row['t_c']:g} id_per_w={row['id_per_w']:g}"
            drain = row["id_per_w"] * GMID_WIDTH
            vds = row[f"{prefix}_vds"]
            if not abs(vds - GMID_VDS) <= VDS_TOLERANCE:
                raise DeviceError(f"run {run.name}: {point} has |Vds| {vds:.6g} V, "
                                  f"the servo holds {GMID_VDS:g} V")
            model_drain = abs(row[f"{prefix}_id"])
            if not abs(model_drain / drain - 1.0) <= CURRENT_TOLERANCE:
                raise DeviceError(f"run {run.name}: {point} has a model drain current "
                                  f"{model_drain:.6g} A against {drain:.6g} A forced")
            table.append((device, corner, l_um, row["t_c"], row["id_per_w"],
                          _significant(row[f"{prefix}_gm"] / drain),
                          _significant(row[f"{prefix}_vgs"]),
                          _significant(row[f"{prefix}_gds"] / drain),
                          _significant(row[f"{prefix}_vdsat"])))
    return table


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def _plan(kit) -> dict[str, list[tuple[Run, Callable]]]:
    temperatures = " ".join(str(t) for t in TEMPERATURES)
    currents     = " ".join(repr(i) for i in CURRENTS)
    plan = {name: [] for name in LAYOUTS}

    # npn13G2 Vbe
    for corner in HBT_CORNERS:
        run = Run(f"vbe_{corner}", LAYOUTS["vbe"].deck,
                  {"libraries": kit.hbt.line(corner), "temperatures": temperatures,
                   "currents": currents},
                  ("t_c", "i_a", "v(a)"))
        expected = [{"t_c": float(t), "i_a": i} for t in TEMPERATURES for i in CURRENTS]

        def rows_vbe(rows, run=run, corner=corner, expected=expected):
            _expect_keys(run, rows, expected)
            return [(corner, row["t_c"], row["i_a"], row["v(a)"]) for row in rows]
        plan["vbe"].append((run, rows_vbe))

    # npn13G2 dVbe
    for corner in HBT_CORNERS:
        run = Run(f"dvbe_{corner}", LAYOUTS["dvbe"].deck,
                  {"libraries": kit.hbt.line(corner), "temperatures": temperatures,
                   "branch_current": repr(BRANCH_CURRENT)},
                  ("t_c", "v(u1)", "v(u8)", "v(u64)"))
        expected = [{"t_c": float(t)} for t in TEMPERATURES]

        def rows_dvbe(rows, run=run, corner=corner, expected=expected):
            _expect_keys(run, rows, expected)
            table = []
            for row in rows:
                for q1_units, q2_units in DVBE_PAIRS:
                    vbe_q1 = row[f"v(u{q1_units})"]
                    vbe_q2 = row[f"v(u{q2_units})"]
                    table.append((corner, row["t_c"], q1_units, q2_units, BRANCH_CURRENT,
                                  vbe_q1, vbe_q2, vbe_q1 - vbe_q2))
            return table
        plan["dvbe"].append((run, rows_dvbe))

    # rppd strips
    for corner, w_um, l_um in itertools.product(RES_CORNERS, RPPD_WIDTHS, RPPD_LENGTHS):
        run = Run(f"rppd_{corner}_w{w_um:g}_l{l_um:g}", LAYOUTS["rppd"].deck,
                  {"libraries": kit.res.line(corner), "temperatures": temperatures,
                   "w_um": f"{w_um:g}", "l_um": f"{l_um:g}"},
                  ("t_c", "r_ohm"))
        expected = [{"t_c": float(t)} for t in TEMPERATURES]

        def rows_rppd(rows, run=run, corner=corner, w_um=w_um, l_um=l_um, expected=expected):
            _expect_keys(run, rows, expected)
            return [(corner, row["t_c"], w_um, l_um, row["r_ohm"]) for row in rows]
        plan["rppd"].append((run, rows_rppd))

    # hv MOS diodes
    for corner, (w_um, l_um) in itertools.product(MOS_CORNERS, MOS_SIZES):
        run = Run(f"mos_{corner}_w{w_um:g}_l{l_um:g}", LAYOUTS["mos"].deck,
                  {"libraries": kit.mos_hv.line(corner), "temperatures": temperatures,
                   "currents": currents, "w_um": f"{w_um:g}", "l_um": f"{l_um:g}"},
                  ("t_c", "i_a", "nmos_vgs", "nmos_gm_id", "pmos_vgs", "pmos_gm_id"))
        expected = [{"t_c": float(t), "i_a": i} for t in TEMPERATURES for i in CURRENTS]

        def rows_mos(rows, run=run, corner=corner, w_um=w_um, l_um=l_um, expected=expected):
            _expect_keys(run, rows, expected)
            table = []
            for device, prefix in zip(MOS_DEVICES, ("nmos", "pmos")):
                for row in rows:
                    table.append((device, corner, row["t_c"], w_um, l_um, row["i_a"],
                                  row[f"{prefix}_vgs"], row[f"{prefix}_gm_id"]))
            return table
        plan["mos"].append((run, rows_mos))

    # hv MOS gm/ID at fixed Vds
    shortest, longest = MODEL_LENGTHS
    for l_um in GMID_LENGTHS:
        if not shortest <= l_um <= longest:
            raise DeviceError(f"gm/ID length l_um={l_um:g} is outside the model range "
                              f"{shortest:g} to {longest:g} um")
    densities = " ".join(repr(density) for density in DENSITIES)
    fields = ("t_c", "id_per_w") + tuple(
        f"{prefix}_{name}" for prefix in ("nmos", "pmos")
        for name in ("id", "vgs", "vds", "gm", "gds", "vdsat"))
    for corner, l_um in itertools.product(MOS_CORNERS, GMID_LENGTHS):
        run = Run(f"gmid_{corner}_l{l_um:g}", LAYOUTS["gmid"].deck,
                  {"libraries": kit.mos_hv.line(corner), "temperatures": temperatures,
                   "densities": densities, "w_um": f"{GMID_WIDTH:g}", "l_um": f"{l_um:g}",
                   "vds_v": f"{GMID_VDS:g}"},
                  fields)

        def rows_gmid(rows, run=run, corner=corner, l_um=l_um):
            return gmid_records(run, corner, l_um, rows)
        plan["gmid"].append((run, rows_gmid))

    return plan


def _kit_release(kit) -> str:
    """The first release heading of the kit's changelog, if there is one."""
    try:
        lines = (Path(kit.root) / "CHANGELOG.md").read_text(errors="replace").splitlines()
    except OSError:
        return "not readable"
    for line in lines:
        if line.startswith("## "):
            return line[3:].strip()
    return "not readable"


def _models_digest(library) -> str:
    digest = hashlib.sha256()
    for path in (library.path, *library.includes):
        try:
            digest.update(Path(path).read_bytes())
        except OSError as error:
            raise DeviceError(f"model file {path} cannot be read ({error.strerror})") from None
    return digest.hexdigest()[:16]


def _format(value) -> str:
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{value:g}"
    return f"{value:.9g}"


def _write_table(out_dir: Path, layout: Layout, header: list[str], rows: list[tuple]):
    lines = [f"# {line}" for line in header]
    lines.append(",".join(layout.columns))
    lines.extend(",".join(_format(value) for value in row) for row in rows)
    path = Path(out_dir) / layout.file_name
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def characterise(kit, out_dir, workers: int = MAX_WORKERS, build_dir=BUILD_DIR,
                 only: tuple[str, ...] | None = None) -> dict[str, Path]:
    """Runs every deck at every corner and writes the CSV tables into out_dir."""
    plan = _plan(kit)
    names = tuple(LAYOUTS) if only is None else tuple(only)
    unknown = [name for name in names if name not in LAYOUTS]
    if unknown:
        raise DeviceError(f"no table named {', '.join(unknown)} (tables: {', '.join(LAYOUTS)})")

    runs = [(name, run, rows) for name in names for run, rows in plan[name]]
    results = _run_all(kit, [run for _, run, _ in runs], Path(build_dir), workers)
    versions = sorted({version for _, version in results})

    # every run has passed before any table is written
    tables = {name: [] for name in names}
    for (name, _, convert), (rows, _) in zip(runs, results):
        tables[name].extend(convert(rows))

    libraries = {"vbe": kit.hbt, "dvbe": kit.hbt, "rppd": kit.res, "mos": kit.mos_hv,
                 "gmid": kit.mos_hv}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names:
        layout = LAYOUTS[name]
        library = libraries[name]
        header = [
            f"generated by jolt_bias.devices.characterise from src/jolt_bias/decks/{layout.deck}",
            f"kit {kit.name}, changelog heading {_kit_release(kit)}",
            f"models {library.path.name} and its includes, sha256 {_models_digest(library)}",
            f"simulator ngspice-{', ngspice-'.join(versions)}",
            *layout.notes,
        ]
        _write_table(out_dir, layout, header, tables[name])
        written[name] = out_dir / layout.file_name
    return written


# ------------------------------------------------------------------------------
# Table reading
# ------------------------------------------------------------------------------

_RELATIVE = 1e-9


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=_RELATIVE, abs_tol=0.0)


class Table:
    """One committed table, checked for a complete grid of its axes."""

    def __init__(self, path: Path, layout: Layout):
        self.path   = Path(path)
        self.layout = layout
        self.rows   = {}
        self.values = {}
        self._read()

    def _fail(self, message: str):
        raise DeviceError(f"{self.path.name}: {message}")

    def _read(self):
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise DeviceError(f"table {self.path} is missing") from None
        except (OSError, UnicodeDecodeError) as error:
            raise DeviceError(f"table {self.path} cannot be read ({error})") from None

        lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
                 if line.strip() and not line.lstrip().startswith("#")]
        if not lines:
            self._fail("holds no header and no rows")
        columns = tuple(name.strip() for name in lines[0][1].split(","))
        if columns != self.layout.columns:
            self._fail(f"header {','.join(columns)} is not {','.join(self.layout.columns)}")
        if len(lines) == 1:
            self._fail("holds no rows")

        axis_columns = [name for group in self.layout.axes for name in group]
        for number, line in lines[1:]:
            cells = [cell.strip() for cell in line.split(",")]
            if len(cells) != len(columns):
                self._fail(f"line {number} has {len(cells)} fields, expected {len(columns)}")
            record = {}
            for name, cell in zip(columns, cells):
                if name in TEXT_COLUMNS:
                    if not cell:
                        self._fail(f"line {number} has an empty {name}")
                    record[name] = cell
                else:
                    record[name] = _number(cell, f"{self.path.name} line {number} column {name}")
            key = tuple(record[name] for name in axis_columns)
            if key in self.rows:
                self._fail(f"line {number} repeats the point {key}")
            self.rows[key] = record

        # complete grid over the axes
        for group in self.layout.axes:
            self.values[group] = sorted({tuple(record[name] for name in group)
                                         for record in self.rows.values()})
        expected = math.prod(len(values) for values in self.values.values())
        if expected != len(self.rows):
            self._fail(f"holds {len(self.rows)} points, a complete grid has {expected}")

    def axis(self, name: str) -> list:
        for group, values in self.values.items():
            if group == (name,):
                return [value[0] for value in values]
        raise DeviceError(f"{self.path.name} has no axis {name}")

    def match(self, group: tuple[str, ...], wanted: tuple) -> tuple:
        """The grid value of a text or exact axis, or an error naming the axis."""
        for value in self.values[group]:
            if all(v == w if isinstance(v, str) else _same(v, w) for v, w in zip(value, wanted)):
                return value
        shown = ", ".join("x".join(_format(v) for v in value) for value in self.values[group])
        wanted_text = " ".join(f"{name}={w}" for name, w in zip(group, wanted))
        self._fail(f"{'/'.join(group)} not in the table ({wanted_text}, table has {shown})")

    def bracket(self, name: str, x: float, transform: Callable[[float], float] = float):
        """Neighbouring grid points of x on one axis and the weight of the upper one."""
        points = self.axis(name)
        low, high = points[0], points[-1]
        if not (x >= low or _same(x, low)) or not (x <= high or _same(x, high)):
            self._fail(f"{name}={x:g} outside the table range {_format(low)} to {_format(high)}")
        if len(points) == 1:
            return [(points[0], 1.0)]
        for lower, upper in zip(points, points[1:]):
            if x <= upper or _same(x, upper):
                if _same(x, lower):
                    return [(lower, 1.0)]
                if _same(x, upper):
                    return [(upper, 1.0)]
                weight = (transform(x) - transform(lower)) / (transform(upper) - transform(lower))
                return [(lower, 1.0 - weight), (upper, weight)]
        self._fail(f"{name}={x:g} has no neighbours in the table")

    def lookup(self, column: str, fixed: Mapping[tuple[str, ...], tuple],
               axes: list[tuple[str, float, Callable[[float], float]]]) -> float:
        """Multilinear interpolation over the given axes at fixed values of the others."""
        exact = {group: self.match(group, wanted) for group, wanted in fixed.items()}
        brackets = [[(name, point, weight) for point, weight in self.bracket(name, x, transform)]
                    for name, x, transform in axes]

        total = 0.0
        for combination in itertools.product(*brackets):
            weight = math.prod(item[2] for item in combination)
            point = {name: value for name, value, _ in combination}
            key = []
            for group in self.layout.axes:
                if group in exact:
                    key.extend(exact[group])
                else:
                    key.extend(point[name] for name in group)
            total += weight * self.rows[tuple(key)][column]
        return total


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def _log(x: float) -> float:
    return math.log(x)


def _reciprocal(x: float) -> float:
    return 1.0 / x


class Tables:
    """The committed device tables of one folder, read when first used."""

    def __init__(self, directory=TABLE_DIR):
        self.directory = Path(directory)
        self._tables = {}

    def table(self, name: str) -> Table:
        if name not in self._tables:
            self._tables[name] = Table(self.directory / LAYOUTS[name].file_name, LAYOUTS[name])
        return self._tables[name]

    def vbe(self, i_a: float, t_c: float, corner: str = "typ") -> float:
        """Vbe of one npn13G2 unit at collector current i_a, in V."""
        return self.table("vbe").lookup(
            "vbe_v", {("corner",): (corner,)},
            [("t_c", t_c, float), ("i_a", i_a, _log)],
        )

    def dvbe(self, t_c: float, corner: str = "typ", q1_units: int = 8) -> float:
        """dVbe of q1_units against 8 x q1_units at 0.5 uA per branch, in V."""
        return self.table("dvbe").lookup(
            "dvbe_v", {("corner",): (corner,), ("q1_units", "q2_units"): (q1_units, 8 * q1_units)},
            [("t_c", t_c, float)],
        )

    def rppd_r(self, w_um: float, l_um: float, t_c: float, corner: str = "typ") -> float:
        """Resistance of one rppd strip, linear in l and in 1/w between table points, in ohm."""
        return self.table("rppd").lookup(
            "r_ohm", {("corner",): (corner,)},
            [("t_c", t_c, float), ("w_um", w_um, _reciprocal), ("l_um", l_um, float)],
        )

    def sheet_resistance(self, w_um: float, t_c: float, corner: str = "typ") -> float:
        """rppd resistance per drawn square, from the slope of R against l, in ohm."""
        lengths = self.table("rppd").axis("l_um")
        short, long = lengths[0], lengths[-1]
        rise = self.rppd_r(w_um, long, t_c, corner) - self.rppd_r(w_um, short, t_c, corner)
        return rise / (long - short) * w_um

    def vgs(self, device: str, w_um: float, l_um: float, i_a: float, t_c: float,
            corner: str = "tt") -> float:
        """Gate-source magnitude of a diode-connected hv MOS device, in V."""
        return self._mos("vgs_v", device, w_um, l_um, i_a, t_c, corner)

    def gm_id(self, device: str, w_um: float, l_um: float, i_a: float, t_c: float,
              corner: str = "tt") -> float:
        """gm/ID of a diode-connected hv MOS device, in 1/V."""
        return self._mos("gm_id", device, w_um, l_um, i_a, t_c, corner)

    def _mos(self, column, device, w_um, l_um, i_a, t_c, corner) -> float:
        return self.table("mos").lookup(
            column,
            {("device",): (device,), ("corner",): (corner,), ("w_um", "l_um"): (w_um, l_um)},
            [("t_c", t_c, float), ("i_a", i_a, _log)],
        )

    def gmid_at(self, device: str, l_um: float, id_per_w: float, t_c: float,
                corner: str = "tt") -> float:
        """gm/ID at a drain current density in A/um, in 1/V."""
        return self._gmid("gm_id", device, l_um, id_per_w, t_c, corner)

    def vgs_at(self, device: str, l_um: float, id_per_w: float, t_c: float,
               corner: str = "tt") -> float:
        """Gate-source magnitude at a drain current density in A/um, in V."""
        return self._gmid("vgs", device, l_um, id_per_w, t_c, corner)

    def gds_id_at(self, device: str, l_um: float, id_per_w: float, t_c: float,
                  corner: str = "tt") -> float:
        """gds/ID at a drain current density in A/um, in 1/V."""
        return self._gmid("gds_id", device, l_um, id_per_w, t_c, corner)

    def vdsat_at(self, device: str, l_um: float, id_per_w: float, t_c: float,
                 corner: str = "tt") -> float:
        """Saturation voltage magnitude at a drain current density in A/um, in V."""
        return self._gmid("vdsat", device, l_um, id_per_w, t_c, corner)

    # Lengths are matched exactly, because gds/ID interpolated between table
    # lengths differed from a direct run by up to 74 % at tt and 27 C.
    def _gmid(self, column, device, l_um, id_per_w, t_c, corner) -> float:
        return self.table("gmid").lookup(
            column,
            {("device",): (device,), ("corner",): (corner,), ("l_um",): (l_um,)},
            [("t_c", t_c, float), ("id_per_w", id_per_w, _log)],
        )

    def id_per_w_for(self, device: str, l_um: float, gm_id: float, t_c: float,
                     corner: str = "tt") -> float:
        """Drain current density in A/um that gives gm_id, on the falling side of the curve."""
        table = self.table("gmid")
        densities = table.axis("id_per_w")
        curve = [self.gmid_at(device, l_um, density, t_c, corner) for density in densities]
        where = f"{device} l_um={l_um:g} t_c={t_c:g} {corner}"

        # Short devices reach their highest gm/ID a little above the lowest
        # density, so only the part from the peak upwards is inverted.
        peak = max(range(len(curve)), key=curve.__getitem__)
        if peak == len(curve) - 1:
            table._fail(f"gm_id of {where} rises up to the highest id_per_w")
        for k in range(peak, len(curve) - 1):
            if not curve[k + 1] < curve[k]:
                table._fail(f"gm_id of {where} does not fall between id_per_w="
                            f"{densities[k]:g} and {densities[k + 1]:g}")
        highest, lowest = curve[peak], curve[-1]
        if not (gm_id <= highest or _same(gm_id, highest)) \
                or not (gm_id >= lowest or _same(gm_id, lowest)):
            table._fail(f"gm_id={gm_id:g} outside the table range {lowest:.6g} to "
                        f"{highest:.6g} of {where}")

        k = next(k for k in range(peak, len(curve) - 1)
                 if gm_id >= curve[k + 1] or _same(gm_id, curve[k + 1]))
        weight = (curve[k] - gm_id) / (curve[k] - curve[k + 1])
        rise = math.log(densities[k + 1]) - math.log(densities[k])
        return math.exp(math.log(densities[k]) + weight * rise)

    def corners(self, name: str) -> list[str]:
        return self.table(name).axis("corner")

    def by_corner(self, quantity: str, *args) -> dict[str, float]:
        """One lookup repeated at every corner of its table."""
        tables = {"vbe": "vbe", "dvbe": "dvbe", "rppd_r": "rppd", "sheet_resistance": "rppd",
                  "vgs": "mos", "gm_id": "mos", "gmid_at": "gmid", "vgs_at": "gmid",
                  "gds_id_at": "gmid", "vdsat_at": "gmid", "id_per_w_for": "gmid"}
        if quantity not in tables:
            raise DeviceError(f"no lookup named {quantity}")
        function = getattr(self, quantity)
        return {corner: function(*args, corner=corner) for corner in self.corners(tables[quantity])}


def extremes(values: Mapping[str, float]) -> tuple[tuple[str, float], tuple[str, float]]:
    """The least and the greatest entry, the first one listed on a tie."""
    if not values:
        raise DeviceError("no values to pick the least and greatest from")
    items = list(values.items())
    least = greatest = items[0]
    for item in items[1:]:
        if item[1] < least[1]:
            least = item
        if item[1] > greatest[1]:
            greatest = item
    return least, greatest


# ------------------------------------------------------------------------------
# Default tables
# ------------------------------------------------------------------------------

_default = None


def default_tables() -> Tables:
    global _default
    if _default is None:
        _default = Tables(TABLE_DIR)
    return _default


def vbe(i_a: float, t_c: float, corner: str = "typ") -> float:
    return default_tables().vbe(i_a, t_c, corner)


def dvbe(t_c: float, corner: str = "typ", q1_units: int = 8) -> float:
    return default_tables().dvbe(t_c, corner, q1_units)


def rppd_r(w_um: float, l_um: float, t_c: float, corner: str = "typ") -> float:
    return default_tables().rppd_r(w_um, l_um, t_c, corner)


def sheet_resistance(w_um: float, t_c: float, corner: str = "typ") -> float:
    return default_tables().sheet_resistance(w_um, t_c, corner)


def vgs(device: str, w_um: float, l_um: float, i_a: float, t_c: float,
        corner: str = "tt") -> float:
    return default_tables().vgs(device, w_um, l_um, i_a, t_c, corner)


def gm_id(device: str, w_um: float, l_um: float, i_a: float, t_c: float,
          corner: str = "tt") -> float:
    return default_tables().gm_id(device, w_um, l_um, i_a, t_c, corner)


def gmid_at(device: str, l_um: float, id_per_w: float, t_c: float, corner: str = "tt") -> float:
    return default_tables().gmid_at(device, l_um, id_per_w, t_c, corner)


def vgs_at(device: str, l_um: float, id_per_w: float, t_c: float, corner: str = "tt") -> float:
    return default_tables().vgs_at(device, l_um, id_per_w, t_c, corner)


def gds_id_at(device: str, l_um: float, id_per_w: float, t_c: float, corner: str = "tt") -> float:
    return default_tables().gds_id_at(device, l_um, id_per_w, t_c, corner)


def vdsat_at(device: str, l_um: float, id_per_w: float, t_c: float, corner: str = "tt") -> float:
    return default_tables().vdsat_at(device, l_um, id_per_w, t_c, corner)


def id_per_w_for(device: str, l_um: float, gm_id: float, t_c: float, corner: str = "tt") -> float:
    return default_tables().id_per_w_for(device, l_um, gm_id, t_c, corner)
