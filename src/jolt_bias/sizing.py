# ==============================================================================
# sizing.py    PTAT loop, start-up and leg sizing
# ==============================================================================

import math
import re
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from jolt_bias import JoltError
from jolt_bias import devices


class SizingError(JoltError):
    pass


_CONVERGENCE = re.compile(r"timestep too small|gmin stepping failed|source stepping failed"
                          r"|iteration limit|no such vector|not available", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Fixed device choices
# ------------------------------------------------------------------------------

# Sizes set from direct operating-point runs of the v0 loop at every corner
# (a PMOS unit in moderate inversion at 0.5 uA, cascodes short and wide).
MIRROR_W_UM       = 6.0
MIRROR_L_UM       = 6.0
CASCODE_W_UM      = 6.0
CASCODE_L_UM      = 1.0
FORCING_CASC_W_UM = 10.0
FORCING_CASC_L_UM = 2.0
NC_DIODE_W_UM     = 0.5
NC_DIODE_L_UM     = 10.0

# Copies of I_P into the NC diode: NC carries the gates of the forcing and
# summing cascodes, and with one copy it took 5 us to recover after a brown-out
# while the loop ran at a fraction of its current on a low NC.
NC_BIAS_UNITS     = 2

# Units of the weak mirror into NC as well, so that NC rises without I_P: after a
# brown-out to 0.3 V the PTAT loop crept up from about a quarter of its current
# for 10 us, its forcing cascode starved by a low NC that only I_P charges
# (extracted, slow_cold and 27 C: 11.1 us without them, 7.6 us with five).
NC_WEAK_UNITS     = 5
DETECTOR_W_UM     = 2.0
DETECTOR_L_UM     = 8.0
# The PC bias is a stack of two diode units on one copy of I_P. The units are
# 2/6 um so that the leg cascodes (LEG_CASCODE_*) keep their drain saturated at
# OUT = 2.5 V, VDD = 3.0 V and 85 C (0.13 V to 0.18 V in the schematic trials of
# issue 21, against 0.04 V with 1/6 um units), while the leg mirrors keep 0.2 V
# at -40 C.
PC_DIODE_W_UM     = 2.0
PC_DIODE_L_UM     = 6.0
PC_DIODE_COUNT    = 2

# PC is decoupled to VDD by a MIM capacitor, so that the line follows a supply
# step with its PMOS cascodes' sources: without it VDD - PC moved by 22 mV for a
# 100 mV step at fast_hot and 85 C, with it by 2.3 mV (schematic trials).
PC_CAP_W_UM       = 25.0
INJECTOR_W_UM     = 1.0
INJECTOR_L_UM     = 4.0
WEAK_W_UM         = 0.3
WEAK_L_UM         = 10.0
WEAK_MIRROR_W_UM  = 2.0
WEAK_MIRROR_L_UM  = 10.0

# The stack carries WEAK_MIRROR_RATIO times the weak current into as many diode
# units as that, to keep it short: ngspice missed the operating point of a stack
# of 200 devices at the ff and ss corners, and the block's at -40 C with stacks
# of 24 to 30, while stacks of 20 to 22 converged at every corner.
WEAK_MIRROR_RATIO = 10

# D is charged by DETECTOR_UNITS mirror units of the weak current and held low by
# as many sink units of the detector copy of I_P, so the trip ratio is that of one
# unit while D charges ten times faster than from a single unit.
DETECTOR_UNITS    = 10

# CTAT generator and summing node, set from operating-point and loop-gain runs
# at every corner (pass device in strong inversion to keep the loop's gain
# through R2 low, Miller capacitor a MIM so that it holds its value at -40 C)
AMP_PAIR_W_UM     = 2.0
AMP_PAIR_L_UM     = 10.0
AMP_LOAD_W_UM     = 2.0
AMP_LOAD_L_UM     = 10.0
AMP_STAGE2_W_UM   = 4.0
AMP_STAGE2_L_UM   = 4.0

# Copies of I_P that load the second stage: G rises only on them, and with one
# the CTAT generator took 4 us to 6 us to leave a start with G near VSS.
AMP_STAGE2_UNITS  = 2
MILLER_W_UM       = 25.0
MILLER_L_UM       = 25.0
# The CTAT current flows from a PMOS diode on PGC (PASS_*) through an NMOS pass
# device (PASS_N_*) into R2, and the amplifier drives the NMOS gate G. G is then
# referred to VSS like the amplifier's second stage, and PGC, a diode line, follows
# VDD; with a PMOS pass device G held its old voltage through a supply step. The
# diode and its copy are 10/10 um, in moderate inversion: a diode of 1/10 um needs
# a source-gate voltage of 1.6 V at slow_cold and -40 C, which leaves its cascode
# off, and 6/6 um units doubled the copy's share of the random error (0.187 % to
# 0.391 % of the leg in the sizing report).
PASS_W_UM         = 10.0
PASS_L_UM         = 10.0
PASS_CASCODE_W_UM = 4.0
PASS_N_W_UM       = 4.0
PASS_N_L_UM       = 2.0
SUM_W_UM          = 10.0
SUM_L_UM          = 10.0
SUM_CASCODE_L_UM  = 2.0
LEG_UNIT_L_UM     = 6.3

# Cascode of each leg and TAC unit. Its drain junction in the VDD n-well and its
# overlap to PC carry a supply step straight onto the output (architecture
# section 2.9), so it is the smallest device that stays saturated: the budget is
# 17.7 fF on a leg and 5.9 fF on TAC_OUT at code 0 with four drains.
LEG_CASCODE_W_UM  = 1.0
LEG_CASCODE_L_UM  = 0.45
LEG_DUMMIES       = 6
SWITCH_W_UM       = 1.0
SWITCH_L_UM       = 0.5

# The steered gates' switches to VDD are weak: both switches of a gate conduct for
# a moment when the code changes, and strong ones then pour about four times the
# gate charge from VDD onto PCT.
SWITCH_VDD_W_UM   = 0.3
SWITCH_VDD_L_UM   = 2.0
LOGIC_PMOS_W_UM   = 1.0
LOGIC_NMOS_W_UM   = 0.5
LOGIC_L_UM        = 0.5

# Leg headroom: the mirror device needs its saturation voltage plus this margin,
# and the cascode this much, between VDD and the highest output voltage
MIRROR_MARGIN_V   = 0.1
CASCODE_DROP_V    = 0.15
HEADROOM_SPARE_V  = 0.05

# Pelgrom coefficients of sg13_hv_pmos (kit mismatch library), V um and fraction um
PMOS_AVT          = 4.5e-3
PMOS_ABETA        = 4e-3
R2_STRIP_L_UM     = 19.0

# Mix converged when the box spread and the centring error are both below this
MIX_TOLERANCE     = 0.002

# Solver settings for block operating points, tried in turn where one stops in
# gmin stepping; KLU alone converges at most corners, a lower gmin at the rest.
OP_SETTINGS       = (".options klu", ".options klu gmin=1e-13", ".options klu gmin=1e-14")

# Forcing pair drawn at a 1:3 aspect ratio, its length kept inside the model's
# valid range for sg13_hv_nmos (L up to 10 um)
FORCING_ASPECT    = 3.0
MODEL_L_MAX_UM    = 10.0

# R1 strips
STRIP_W_UM        = 0.5
STRIP_L_MAX_UM    = 20.0

# The kit models the spread of an npn13G2 as 10 % of emitter area per
# instance whatever its Nx, so the ratio is built from unit instances.
HBT_AREA_SPREAD   = 0.10
HBT_UNIT_STEP     = 4

# Pelgrom coefficient of sg13_hv_nmos on Vth, in V um (kit mismatch library)
NMOS_AVT          = 7e-3

# Detector node held low by the copy of I_P while the weak current is measured
DETECTOR_HOLD_V   = 0.02

# Detector node released from VSS: the injector threshold is taken where an
# injector conducts this current per square, and D must reach it in this time
# at the weakest corner.
KICK_CAP_W_UM      = 8.2
THRESHOLD_A_PER_SQ = 100e-9
D_CROSS_BUDGET_US  = 2.0
D_CROSS_STOP_US    = 20.0

# Wiring of D in the extracted block, which the crossing deck adds to the drawn
# devices: 232.6 fF in the layout with ten mirror and ten sink units on D
D_WIRE_F           = 233e-15

# Cascode gate NC charged from VSS by its bias copies: its wiring in the extracted
# block (175.5 fF), the cascode channel ends held at their operating voltages,
# and half a volt below which the diode on NC carries no current, so that the
# charge up to there gives NC's capacitance
NC_WIRE_F          = 176e-15
NC_CASCODE_DRAIN_V = 1.2
NC_CASCODE_SOURCE_V = 0.6
NC_HALF_V          = 0.5
NC_STOP_US         = 20.0

# Cascode line PCT of the steered TAC units: its MIM capacitor keeps the lift
# from the steered gate charge of all switched units below PCT_LIFT_V. The
# charge is measured on CTEST_F, large enough that the line hardly moves.
PCT_LIFT_V        = 0.05
CTEST_F           = 10e-12

# Wiring of each switched gate net, which moves with the gate: the extracted CA
# and CB nets of the drawn block carry 50 fF to 86 fF each.
STEERED_WIRE_F    = 70e-15
CMIM_F_PER_UM2    = 1.5e-15

# Second detector: a sense unit on PG against this fraction of one unit's share
# of the summing current, drawn as a narrower copy of the summing diode
SENSE_FRACTION    = 0.8

CORNERS_PROCESS   = ("tt", "ss", "ff")
CORNERS_RES       = ("typ", "bcs", "wcs")
CORNERS_HBT       = ("typ", "bcs", "wcs")


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Sized:
    name:                  str
    branch_current_ua:     float
    dvbe_mv:               float
    r1_ohm:                float
    r1_strips:             int
    r1_strip_w_um:         float
    r1_strip_l_um:         float
    q1_units:              int
    q2_units:              int
    dvbe_sigma:            float
    forcing_w_um:          float
    forcing_l_um:          float
    forcing_sigma:         float
    mirror_w_um:           float
    mirror_l_um:           float
    cascode_w_um:          float
    cascode_l_um:          float
    leg_count:             int
    leg_units:             int
    leg_current_ua:        float
    weak_count:            int
    weak_w_um:             float
    weak_l_um:             float
    weak_typ_na:           float
    weak_max_na:           float
    weak_min_na:           float
    d_cap_ff:              float
    d_cross_typ_us:        float
    d_cross_max_us:        float
    ip_min_ua:             float
    trip_ratio:            float
    trip_margin:           float
    q3_units:              int
    r2_ohm:                float
    r2_strips:             int
    r2_strip_l_um:         float
    pass_w_um:             float
    pass_l_um:             float
    pass_n_w_um:           float
    pass_n_l_um:           float
    ctat_copy_w_um:        float
    ptat_copy_w_um:        float
    cc_w_um:               float
    cc_l_um:               float
    leg_unit_w_um:         float
    leg_unit_l_um:         float
    leg_cascode_w_um:      float
    leg_cascode_l_um:      float
    leg_sigma:             float
    leg_headroom_v:        float
    tac_units:             int
    steered_charge_fc:     float
    pct_cap_w_um:          float
    pct_cap_l_um:          float
    pct_lift_mv:           float
    pc_cap_w_um:           float
    mix_passes:            int
    leg_tt_ua:             dict
    leg_corner_min_ua:     float
    leg_corner_max_ua:     float
    idd_corner_max_ua:     float
    extras:                dict = field(default_factory=dict)

    @property
    def circuit(self):
        from jolt_bias import circuit
        return circuit.build(self)

    def write_toml(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [
            "# generated by jolt_bias.sizing (jolt-bias size), do not edit",
            "",
            "[sized]",
        ]
        values = asdict(self)
        extras = values.pop("extras")
        width = max(len(key) for key in values)
        for key, value in values.items():
            lines.append(f"{key:<{width}} = {_toml_value(value)}")
        if extras:
            lines += ["", "[sized.extras]"]
            for key, value in extras.items():
                lines.append(f"{key} = {_toml_value(value)}")
        path.write_text("\n".join(lines) + "\n")
        return path


def read_toml(path) -> Sized:
    """A sized result as written by Sized.write_toml, with every field present and of its type."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: file not found") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None
    values = table.get("sized")
    if not isinstance(values, dict) or set(table) != {"sized"}:
        raise SizingError(f"{path}: expected a single [sized] table")

    fields = {item.name: item for item in Sized.__dataclass_fields__.values()}
    unknown = sorted(set(values) - set(fields))
    missing = sorted(name for name, item in fields.items()
                     if name not in values and name != "extras")
    if unknown:
        raise SizingError(f"{path}: unknown key {unknown[0]}")
    if missing:
        raise SizingError(f"{path}: no {missing[0]}")
    for name, value in values.items():
        kind = fields[name].type
        accepted = (int, float) if kind is float else kind
        if isinstance(value, bool) or not isinstance(value, accepted):
            raise SizingError(f"{path}: {name} = {value!r} is not of type {kind.__name__}")
    return Sized(**{name: float(value) if fields[name].type is float else value
                    for name, value in values.items()})


def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return f"{value:.6g}" if "e" not in f"{value:.6g}" else repr(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f'"{key}" = {_toml_value(item)}' for key, item in value.items()) + "}"
    return str(value)


# ------------------------------------------------------------------------------
# Sizing rules
# ------------------------------------------------------------------------------

def dvbe_sigma(q1_units: int, ratio: int, spread: float = HBT_AREA_SPREAD) -> float:
    """Relative sigma of dVbe from independent per-instance area spreads."""
    q2_units = q1_units * ratio
    return math.sqrt(spread ** 2 / q1_units + spread ** 2 / q2_units) / math.log(ratio)


def choose_hbt_units(sigma_limit: float, ratio: int, max_units: int,
                     step: int = HBT_UNIT_STEP) -> int:
    """Smallest Q1 count, in steps that allow a common centroid, meeting the dVbe budget."""
    for units in range(step, max_units + 1, step):
        if dvbe_sigma(units, ratio) <= sigma_limit:
            return units
    raise SizingError(
        f"no Q1 count up to {max_units} meets a dVbe sigma of {sigma_limit:g} "
        f"(at {max_units} units it is {dvbe_sigma(max_units, ratio):.4f})")


def forcing_pair(area_um2: float, aspect: float = FORCING_ASPECT,
                 l_max: float = MODEL_L_MAX_UM) -> tuple[float, float]:
    """W and L of one forcing device, rounded to 0.1 um, L at most l_max."""
    length = min(round(math.sqrt(area_um2 * aspect), 1), l_max)
    return round(area_um2 / length, 1), length


def forcing_sigma(w_um: float, l_um: float, dvbe_v: float, avt: float = NMOS_AVT) -> float:
    """Relative sigma of I_P from the Vth offset of the forcing pair."""
    return math.sqrt(2) * avt / math.sqrt(w_um * l_um) / dvbe_v


def r1_strips(tables, r1_ohm: float, t_c: float,
              w_um: float = STRIP_W_UM, l_max: float = STRIP_L_MAX_UM) -> tuple[int, float]:
    """Number of equal rppd strips of at most l_max, and their length."""
    per_strip = tables.rppd_r(w_um, l_max, t_c, "typ")
    count = math.ceil(r1_ohm / per_strip)
    short, long = 5.0, l_max
    r_short = tables.rppd_r(w_um, short, t_c, "typ")
    r_long  = tables.rppd_r(w_um, long, t_c, "typ")
    target  = r1_ohm / count
    length  = short + (target - r_short) * (long - short) / (r_long - r_short)
    if length < short:
        raise SizingError(f"R1 of {r1_ohm:g} ohm needs a strip of {length:.2f} um, "
                          f"shorter than the {short:g} um the tables start at")
    return count, round(length, 2)


def check_trip(ip_min_a: float, weak_max_a: float, margin: float) -> float:
    """Ratio of the lowest I_P to the highest weak current; fails below the margin."""
    for name, value in (("lowest I_P", ip_min_a), ("highest weak current", weak_max_a)):
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise SizingError(f"start-up check: {name} is {value!r}, not a positive current")
    ratio = ip_min_a / weak_max_a
    if ratio < margin:
        raise SizingError(
            f"start-up detector: lowest I_P {ip_min_a * 1e9:.1f} nA is only {ratio:.2f} times "
            f"the highest weak current {weak_max_a * 1e9:.1f} nA, below the margin {margin:g}")
    return ratio


def lowest_ip(tables, strips: int, w_um: float, l_um: float, q1_units: int,
              temperatures) -> tuple[float, str]:
    """Lowest I_P = dVbe/R1 over every HBT corner, resistor corner and temperature."""
    worst = None
    for t_c in temperatures:
        for hbt in CORNERS_HBT:
            for res in CORNERS_RES:
                r1 = strips * tables.rppd_r(w_um, l_um, t_c, res)
                ip = tables.dvbe(t_c, hbt, q1_units) / r1
                if worst is None or ip < worst[0]:
                    worst = (ip, f"hbt {hbt}, res {res}, {t_c:g} C")
    return worst


# ------------------------------------------------------------------------------
# Leg units
# ------------------------------------------------------------------------------

def leg_pair_sigma(gm_id: float, area_um2: float) -> float:
    """Relative sigma of the current difference of two legs of the given unit area sum."""
    if area_um2 <= 0:
        raise SizingError(f"leg area {area_um2:g} um2 is not positive")
    return math.sqrt(2 / area_um2) * math.hypot(gm_id * PMOS_AVT, PMOS_ABETA)


def size_leg_unit(tables, unit_a: float, units: int, sigma_limit: float, headroom_v: float,
                  t_hot: float, l_um: float = LEG_UNIT_L_UM) -> tuple[float, float, float]:
    """Narrowest leg unit, in 0.1 um steps of W, whose leg-to-leg sigma meets the
    limit and whose mirror and cascode fit the headroom at the hot corners with
    HEADROOM_SPARE_V to spare."""
    if headroom_v <= 0:
        raise SizingError(f"no headroom for the leg ({headroom_v:g} V)")
    for tenths in range(10, 501):
        width = tenths / 10
        density = unit_a / width
        try:
            gm_id = tables.gmid_at("sg13_hv_pmos", l_um, density, 27, "tt")
            vdsat = max(tables.vdsat_at("sg13_hv_pmos", l_um, density, t_hot, corner)
                        for corner in ("tt", "ss", "ff"))
        except devices.DeviceError:
            continue
        sigma = leg_pair_sigma(gm_id, units * width * l_um)
        need = vdsat + MIRROR_MARGIN_V + CASCODE_DROP_V
        if sigma <= sigma_limit and need + HEADROOM_SPARE_V <= headroom_v:
            return width, sigma, headroom_v - need
    raise SizingError(f"no leg unit of L = {l_um:g} um up to W = 50 um meets a leg-to-leg sigma "
                      f"of {sigma_limit:g} within {headroom_v:g} V of headroom")


# ------------------------------------------------------------------------------
# Weak start-up current
# ------------------------------------------------------------------------------

def mos_size(w_um: float, l_um: float, fingers: int = 1) -> str:
    return f"w={w_um:g}u l={l_um:g}u ng={fingers} m=1"


def weak_stack_lines(count: int, w_um: float = WEAK_W_UM, l_um: float = WEAK_L_UM,
                     top: str = "wg") -> str:
    """The weak stack, gates at VDD, from the mirror's diode node top to VSS."""
    nodes = [top] + [f"s{index}" for index in range(1, count)] + ["0"]
    return "\n".join(
        f"XW{index} {nodes[index]} vdd {nodes[index + 1]} 0 sg13_hv_nmos {mos_size(w_um, l_um)}"
        for index in range(count))


def weak_mirror_lines(drain: str = "d", top: str = "wg", outputs: int = 1) -> str:
    """The mirror's diode units on top and outputs output units into drain."""
    size = mos_size(WEAK_MIRROR_W_UM, WEAK_MIRROR_L_UM)
    diode = [f"XWD{index} {top} {top} vdd vdd sg13_hv_pmos {size}"
             for index in range(1, WEAK_MIRROR_RATIO + 1)]
    output = [f"XWM{index} {drain} {top} vdd vdd sg13_hv_pmos {size}"
              for index in range(1, outputs + 1)]
    return "\n".join(diode + output)


def detector_lines() -> str:
    """The detector's sink units on D, their gates held off, and D's wiring."""
    sink = [f"XMS{index} d 0 0 0 sg13_hv_nmos {mos_size(DETECTOR_W_UM, DETECTOR_L_UM)}"
            for index in range(1, DETECTOR_UNITS + 1)]
    return "\n".join(sink + [f"CDW d 0 {D_WIRE_F:g}"])


def weak_currents(kit, count: int, temperatures, supplies, build_dir, workers=3,
                  l_um: float = WEAK_L_UM):
    """Mirrored weak current into the held detector node at every MOS corner,
    temperature and supply, as {(corner, t, v): A}."""
    runs = []
    for corner in CORNERS_PROCESS:
        runs.append(devices.Run(
            f"weak_{corner}_{count}_{l_um:g}", "weak_stack.sp",
            {"libraries": kit.mos_hv.line(corner),
             "temperatures": " ".join(f"{t:g}" for t in temperatures),
             "supplies": " ".join(f"{v:g}" for v in supplies),
             "v_detector": f"{DETECTOR_HOLD_V:g}",
             "stack": weak_stack_lines(count, l_um=l_um),
             "mirror": weak_mirror_lines()},
            ("t_c", "vdd_v", "weak_a")))
    results = devices._run_all(kit, runs, Path(build_dir), workers)
    currents = {}
    for corner, (rows, _) in zip(CORNERS_PROCESS, results):
        if len(rows) != len(temperatures) * len(supplies):
            raise SizingError(f"weak-current run at {corner} returned {len(rows)} rows")
        for row in rows:
            currents[(corner, row["t_c"], row["vdd_v"])] = abs(row["weak_a"])
    return currents


def size_weak_stack(kit, target_a: float, temperatures, supplies, t_nom, v_nom,
                    build_dir, guess: int = 22):
    """Stack length whose typical current is at or below the target."""
    first = weak_currents(kit, guess, temperatures, supplies, build_dir)
    typical = first[("tt", float(t_nom), float(v_nom))]
    count = max(1, math.ceil(guess * typical / target_a))
    currents = first if count == guess else weak_currents(
        kit, count, temperatures, supplies, build_dir)
    while currents[("tt", float(t_nom), float(v_nom))] > target_a:
        count += 1
        currents = weak_currents(kit, count, temperatures, supplies, build_dir)
    return count, currents


def detector_crossing(kit, count: int, points: dict, build_dir, injectors: int) -> dict:
    """Release of the detector node from VSS at each named (corner, t, vdd) point:
    the time until the injectors reach their threshold, D's voltage then, and the
    mean charging current and charge, as {name: row}."""
    width, length = INJECTOR_W_UM, INJECTOR_L_UM
    threshold = injectors * THRESHOLD_A_PER_SQ * width / length
    injector_lines = "\n".join(
        f"XMI{index} injd d 0 0 sg13_hv_nmos {mos_size(width, length)}"
        for index in range(1, injectors + 1))
    runs = []
    for name, (corner, t_c, vdd) in points.items():
        runs.append(devices.Run(
            f"detector_{name}_{count}", "detector_node.sp",
            {"libraries": kit.mos_hv.line(corner) + f"\n.lib {kit.model_dir / 'cornerCAP.lib'} cap_typ",
             "vdd": f"{vdd:g}", "temperature": f"{t_c:g}",
             "stack": weak_stack_lines(count),
             "mirror": weak_mirror_lines("dm", outputs=DETECTOR_UNITS),
             "detector": detector_lines(),
             "injectors": injector_lines, "threshold": f"{-threshold:.6g}",
             "kick": f"XCK vdd d cap_cmim w={KICK_CAP_W_UM:g}u l={KICK_CAP_W_UM:g}u m=1",
             "stop": f"{D_CROSS_STOP_US:g}u"},
            ("t_c", "t_cross", "v_cross", "i_mean", "q_c")))
    results = devices._run_all(kit, runs, Path(build_dir), min(len(runs), 3))
    return _positive_rows(points, results, "detector", ("t_cross", "v_cross", "q_c"),
                          f"D did not reach the injector threshold within {D_CROSS_STOP_US:g} us")


def _positive_rows(points: dict, results: list, what: str, keys: tuple, problem: str) -> dict:
    """The one row of each named run, every key of it a positive number."""
    found = {}
    for name, (rows, _) in zip(points, results):
        if len(rows) != 1:
            raise SizingError(f"{what} run {name} returned {len(rows)} rows")
        row = rows[0]
        for key in keys:
            if not math.isfinite(row[key]) or row[key] <= 0:
                raise SizingError(f"{what} run {name}: {key} = {row[key]:g}, {problem}")
        found[name] = row
    return found


def nc_charge(kit, points: dict, bias: dict, sink_w_um: float, build_dir) -> dict:
    """Release of the cascode gate NC from VSS at each named (corner, t) point on
    bias[name] amperes: the time to 90 % of its final voltage, that voltage and
    NC's capacitance, as {name: row}."""
    cascodes = "\n".join([
        f"XFC cd nc cs 0 sg13_hv_nmos {mos_size(FORCING_CASC_W_UM, FORCING_CASC_L_UM)}",
        f"XMC cd nc cs 0 sg13_hv_nmos {mos_size(SUM_W_UM, SUM_CASCODE_L_UM)}",
        f"XKC cd nc cs 0 sg13_hv_nmos {mos_size(sink_w_um, SUM_CASCODE_L_UM)}"])
    runs = []
    for name, (corner, t_c) in points.items():
        runs.append(devices.Run(
            f"nc_{name}", "nc_node.sp",
            {"libraries": corner_libraries(kit, corner), "vdd": f"{corner['vdd']:g}",
             "temperature": f"{t_c:g}", "bias": f"{bias[name]:.6g}",
             "diode_size": mos_size(NC_DIODE_W_UM, NC_DIODE_L_UM),
             "drain_v": f"{NC_CASCODE_DRAIN_V:g}", "source_v": f"{NC_CASCODE_SOURCE_V:g}",
             "cascodes": cascodes, "wire": f"{NC_WIRE_F:g}", "half_v": f"{NC_HALF_V:g}",
             "stop": f"{NC_STOP_US:g}u"},
            ("t_c", "t_rise", "v_final", "c_nc")))
    results = devices._run_all(kit, runs, Path(build_dir), min(len(runs), 3))
    return _positive_rows(points, results, "NC", ("t_rise", "v_final", "c_nc"),
                          f"NC did not settle within {NC_STOP_US:g} us")


def crossing_margin(t_cross_s: float, budget_us: float = D_CROSS_BUDGET_US) -> float:
    """Budget left for D to reach the injector threshold, in us; negative when over."""
    if not math.isfinite(t_cross_s) or t_cross_s <= 0:
        raise SizingError(f"detector crossing time {t_cross_s!r} is not a positive time")
    return budget_us - t_cross_s * 1e6


# ------------------------------------------------------------------------------
# Cascode line of the steered TAC units
# ------------------------------------------------------------------------------

def steered_charge(kit, corners: list[dict], temperatures, bias_a: float, unit_a: float,
                   unit_w_um: float, build_dir, wire_f: float = STEERED_WIRE_F) -> float:
    """Largest charge that one steered unit moves onto its cascode line when it is
    switched, over the corners of the limits and every temperature, in C, with
    wire_f of wiring on each switched gate net."""
    diode = "\n".join(
        f"XD{index} {node} pct {source} vdd sg13_hv_pmos "
        f"{mos_size(PC_DIODE_W_UM, PC_DIODE_L_UM)}"
        for index, (node, source) in enumerate(
            zip(["pct"] + [f"pb{i}" for i in range(1, PC_DIODE_COUNT)],
                [f"pb{i}" for i in range(1, PC_DIODE_COUNT)] + ["vdd"]), start=1))
    runs = [devices.Run(
        f"steered_{corner['name']}", "steered_charge.sp",
        {"libraries": corner_libraries(kit, corner), "vdd": f"{corner['vdd']:g}",
         "temperatures": " ".join(f"{t:g}" for t in temperatures),
         "bias": f"{bias_a:.6g}", "unit": f"{unit_a:.6g}", "diode": diode,
         "ctest": f"{CTEST_F:g}", "wire": f"{wire_f:g}",
         "unit_size": mos_size(unit_w_um, LEG_UNIT_L_UM),
         "cascode_size": mos_size(LEG_CASCODE_W_UM, LEG_CASCODE_L_UM),
         "switch_size": mos_size(SWITCH_W_UM, SWITCH_L_UM),
         "switch_vdd_size": mos_size(SWITCH_VDD_W_UM, SWITCH_VDD_L_UM)},
        ("t_c", "q_c", "v_line")) for corner in corners]
    results = devices._run_all(kit, runs, Path(build_dir), min(len(runs), 3))
    charges = []
    for corner, (rows, _) in zip(corners, results):
        if len(rows) != len(temperatures):
            raise SizingError(f"steered-charge run at {corner['name']} returned {len(rows)} rows")
        for row in rows:
            if not math.isfinite(row["q_c"]) or row["q_c"] <= 0:
                raise SizingError(f"steered-charge run at {corner['name']}, {row['t_c']:g} C: "
                                  f"charge {row['q_c']:g} C is not positive")
            charges.append(row["q_c"])
    return max(charges)


def mim_capacitance(side_um: float) -> float:
    return CMIM_F_PER_UM2 * side_um * side_um


def pct_capacitor_side(charge_c: float, lift_v: float = PCT_LIFT_V) -> float:
    """Side of the square MIM capacitor on PCT, in um rounded up to 0.1 um, for
    a lift below lift_v from charge_c."""
    if not math.isfinite(charge_c) or charge_c <= 0:
        raise SizingError(f"steered charge {charge_c!r} C is not positive")
    side = math.sqrt(charge_c / lift_v / CMIM_F_PER_UM2)
    return math.ceil(round(side * 10, 6)) / 10


# ------------------------------------------------------------------------------
# Zero-TC mix
# ------------------------------------------------------------------------------

def solve_mix(ptat: dict, ctat: dict, centre: float, gain: float = 1.0) -> tuple[float, float]:
    """PTAT copy ratio and CTAT scale that make the leg equal at both temperature
    ends and equal to centre at the nominal one.

    ptat and ctat hold the unit PTAT and CTAT contributions at three
    temperatures (lowest, nominal, highest), gain the leg current per summed
    current.
    """
    low, nom, high = sorted(ptat)
    if sorted(ctat) != [low, nom, high]:
        raise SizingError("PTAT and CTAT currents are not given at the same temperatures")
    rise_p = ptat[high] - ptat[low]
    rise_c = ctat[high] - ctat[low]
    if not (rise_p > 0 and rise_c < 0):
        raise SizingError(
            f"no zero-TC mix: the PTAT part changes by {rise_p:.4g} A and the CTAT part by "
            f"{rise_c:.4g} A from {low:g} C to {high:g} C")
    if gain <= 0:
        raise SizingError(f"leg gain {gain:g} is not positive")
    # k * rise_p + c * rise_c = 0 and gain * (k * ptat[nom] + c * ctat[nom]) = centre
    ratio = -rise_c / rise_p
    scale = centre / gain / (ratio * ptat[nom] + ctat[nom])
    return ratio * scale, scale


def limits_corners(path) -> list[dict]:
    """Corners of the locked limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    corners = data.get("corner")
    if not corners:
        raise SizingError(f"{path}: no [[corner]] entries")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise SizingError(f"{path}: corner {corner.get('name', '?')} has no {key}")
    return corners


def corner_libraries(kit, corner: dict) -> str:
    res, hbt, cap = (corner.get(key, "typ") for key in ("res", "hbt", "cap"))
    lines = kit.corner_libs(corner["process"], res, hbt)
    lines.append(f".lib {kit.model_dir / 'cornerCAP.lib'} cap_{cap}")
    return "\n".join(lines)


def write_block(circuit, folder, tag: str, source: str):
    """The block's netlist in a run folder, its data and the bench's instance lines."""
    from jolt_bias import views

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (folder / f"{tag}.spice").resolve()
    data = circuit.as_dict()
    netlist.write_text(views.spice_text(data, source))
    ports = " ".join({"VDD": "vdd", "VSS": "0"}.get(port, port.lower()) for port in data["ports"])
    lines = [f"XDUT {ports} {data['name']}"]
    for port in data["ports"]:
        if port.startswith("OUT") or port == "TAC_OUT":
            lines.append(f"V{port} {port.lower()} vleg 0")
        elif port.startswith("TAC_CODE"):
            # code 3, both inputs at the supply
            lines.append(f"E{port} {port.lower()} 0 vdd 0 1")
    return netlist, data, "\n".join(lines)


def block_currents(kit, circuit, corners: list[dict], temperatures, build_dir, tag: str):
    """Leg, supply, PTAT-copy, CTAT-copy, sense-unit and leg-unit currents of the
    block at each corner and temperature, as {(corner, t): row}."""
    folder = Path(build_dir)
    netlist, data, dut = write_block(circuit, folder, tag, "jolt_bias.sizing")
    def runs_for(options):
        return [devices.Run(
            f"{tag}_{corner['name']}", "block_op.sp",
            {"libraries": corner_libraries(kit, corner), "netlist": str(netlist),
             "vdd": f"{corner['vdd']:g}", "dut": dut, "options": options,
             "temperatures": " ".join(f"{t:g}" for t in temperatures),
             "ptat_copy": "xmp9", "ctat_copy": "xmpk", "sense_unit": "xmsu",
             "leg_unit": "xml1_1"},
            ("t_c", "leg_a", "idd_a", "ptat_a", "ctat_a", "sense_a", "unit_a"))
            for corner in corners]

    results = [None] * len(corners)
    failures = []
    for options in OP_SETTINGS:
        pending = [index for index, result in enumerate(results) if result is None]
        if not pending:
            break
        runs = runs_for(options)
        for index in pending:
            try:
                results[index] = devices._run_all(kit, [runs[index]], folder, 1)[0]
            except devices.DeviceError as error:
                if not _CONVERGENCE.search(str(error)):
                    raise
                failures.append(f"{corners[index]['name']} [{options}]: {error}")
    missing = [corners[index]["name"] for index, result in enumerate(results) if result is None]
    if missing:
        raise SizingError(f"block operating point did not converge at {', '.join(missing)}: "
                          + " | ".join(failures))
    table = {}
    for corner, (rows, _) in zip(corners, results):
        if len(rows) != len(temperatures):
            raise SizingError(f"block run at {corner['name']} returned {len(rows)} rows")
        for row in rows:
            table[(corner["name"], row["t_c"])] = row
    return table


# ------------------------------------------------------------------------------
# Sizing pass
# ------------------------------------------------------------------------------

def run(spec, kit, tables=None, build_dir="build/sizing") -> Sized:
    tables = tables or devices.Tables()
    ptat, legs, start = spec.ptat, spec.legs, spec.startup
    t_nom = spec.temperature.nom
    temperatures = (spec.temperature.min, spec.temperature.nom, spec.temperature.max)
    supplies = (spec.supply.vdd_min, spec.supply.vdd_nom, spec.supply.vdd_max)
    branch = ptat.branch_current_ua * 1e-6

    # HBT arrays
    q1 = choose_hbt_units(ptat.delta_vbe_sigma, ptat.hbt_ratio, ptat.q1_units)
    if ptat.hbt_ratio != 8:
        raise SizingError(f"ptat.hbt_ratio {ptat.hbt_ratio}: the dVbe table holds the 8:1 ratio only")
    dvbe = tables.dvbe(t_nom, "typ", q1)

    # R1
    r1 = dvbe / branch
    strips, strip_l = r1_strips(tables, r1, t_nom)

    # forcing pair
    forcing_w, forcing_l = forcing_pair(ptat.forcing_area_um2)
    sigma_forcing = forcing_sigma(forcing_w, forcing_l, dvbe)

    # start-up
    weak_count, weak = size_weak_stack(kit, start.weak_current_na * 1e-9, temperatures,
                                       supplies, t_nom, spec.supply.vdd_nom, build_dir)
    weak_where = max(weak, key=weak.get)
    weak_least = min(weak, key=weak.get)
    weak_max = weak[weak_where]
    ip_min, ip_where = lowest_ip(tables, strips, STRIP_W_UM, strip_l, q1, temperatures)
    ratio = check_trip(ip_min, weak_max, start.trip_margin)
    typical = ("tt", float(t_nom), float(spec.supply.vdd_nom))
    crossing = detector_crossing(kit, weak_count, {"typ": typical, "least": weak_least},
                                 build_dir, 4 if legs.tac_units else 3)
    d_cap = crossing["typ"]["q_c"] / crossing["typ"]["v_cross"]

    # NC from VSS on its bias copies, typical and at the lowest I_P
    limit_corners = {corner["name"]: corner for corner in limits_corners(_limits_path(spec))}
    if "tt" not in limit_corners or "slow_cold" not in limit_corners:
        raise SizingError("the limits file needs the corners tt and slow_cold for NC's budget")
    nc = nc_charge(kit, {"typ": (limit_corners["tt"], t_nom),
                         "least": (limit_corners["slow_cold"], min(temperatures))},
                   {"typ": NC_BIAS_UNITS * branch, "least": NC_BIAS_UNITS * ip_min},
                   round(SUM_W_UM * SENSE_FRACTION / legs.units, 2), build_dir)

    # leg units
    leg_w, leg_sigma, headroom = size_leg_unit(
        tables, legs.current_ua / legs.units * 1e-6, legs.units, legs.mismatch_sigma,
        spec.supply.vdd_min - legs.compliance_max, spec.temperature.max)

    # cascode line of the steered TAC units
    charge = steered_charge(kit, limits_corners(_limits_path(spec)), temperatures, branch,
                            legs.current_ua / legs.units * 1e-6, leg_w, build_dir)
    steered = max(legs.tac_units - 1, 0)
    pct_side = pct_capacitor_side(steered * charge) if steered else 0.0

    values = dict(
        name=spec.block.name,
        branch_current_ua=ptat.branch_current_ua,
        dvbe_mv=round(dvbe * 1e3, 3),
        r1_ohm=round(r1, 1),
        r1_strips=strips,
        r1_strip_w_um=STRIP_W_UM,
        r1_strip_l_um=strip_l,
        q1_units=q1,
        q2_units=q1 * ptat.hbt_ratio,
        dvbe_sigma=round(dvbe_sigma(q1, ptat.hbt_ratio), 5),
        forcing_w_um=forcing_w,
        forcing_l_um=forcing_l,
        forcing_sigma=round(sigma_forcing, 5),
        mirror_w_um=MIRROR_W_UM,
        mirror_l_um=MIRROR_L_UM,
        cascode_w_um=CASCODE_W_UM,
        cascode_l_um=CASCODE_L_UM,
        leg_count=legs.count,
        leg_units=legs.units,
        leg_current_ua=legs.current_ua,
        weak_count=weak_count,
        weak_w_um=WEAK_W_UM,
        weak_l_um=WEAK_L_UM,
        weak_typ_na=round(weak[typical] * 1e9, 2),
        weak_max_na=round(weak_max * 1e9, 2),
        weak_min_na=round(weak[weak_least] * 1e9, 2),
        d_cap_ff=round(d_cap * 1e15, 2),
        d_cross_typ_us=round(crossing["typ"]["t_cross"] * 1e6, 3),
        d_cross_max_us=round(crossing["least"]["t_cross"] * 1e6, 3),
        ip_min_ua=round(ip_min * 1e6, 4),
        trip_ratio=round(ratio, 3),
        trip_margin=start.trip_margin,
        q3_units=spec.ctat.q3_units,
        pass_w_um=PASS_W_UM,
        pass_l_um=PASS_L_UM,
        pass_n_w_um=PASS_N_W_UM,
        pass_n_l_um=PASS_N_L_UM,
        ctat_copy_w_um=PASS_W_UM,
        cc_w_um=MILLER_W_UM,
        cc_l_um=MILLER_L_UM,
        leg_unit_w_um=leg_w,
        leg_unit_l_um=LEG_UNIT_L_UM,
        leg_cascode_w_um=LEG_CASCODE_W_UM,
        leg_cascode_l_um=LEG_CASCODE_L_UM,
        leg_sigma=round(leg_sigma, 5),
        leg_headroom_v=round(headroom, 3),
        tac_units=legs.tac_units,
        steered_charge_fc=round(charge * 1e15, 2),
        pct_cap_w_um=pct_side,
        pct_cap_l_um=pct_side,
        pct_lift_mv=round(steered * charge / mim_capacitance(pct_side) * 1e3, 2) if steered
        else 0.0,
        pc_cap_w_um=PC_CAP_W_UM,
        extras={"ip_min_at": ip_where,
                "weak_max_at": f"mos {weak_where[0]}, {weak_where[1]:g} C, {weak_where[2]:g} V",
                "weak_min_at": f"mos {weak_least[0]}, {weak_least[1]:g} C, {weak_least[2]:g} V",
                "nc_cap_ff": round(nc["typ"]["c_nc"] * 1e15, 2),
                "nc_v": round(nc["typ"]["v_final"], 4),
                "nc_rise_typ_us": round(nc["typ"]["t_rise"] * 1e6, 3),
                "nc_rise_max_us": round(nc["least"]["t_rise"] * 1e6, 3),
                "nc_rise_max_at": f"slow_cold, {min(temperatures):g} C"},
    )
    return size_mix(spec, kit, tables, values, strips, strip_l, q1, build_dir)


def strip_length(tables, r_total: float, count: int, t_c: float,
                 w_um: float = STRIP_W_UM, l_max: float = STRIP_L_MAX_UM) -> float:
    """Length of count equal strips that sum to r_total, from the table."""
    short, long = 5.0, l_max
    r_short = tables.rppd_r(w_um, short, t_c, "typ")
    r_long  = tables.rppd_r(w_um, long, t_c, "typ")
    length = short + (r_total / count - r_short) * (long - short) / (r_long - r_short)
    if not short <= length <= l_max:
        raise SizingError(f"{count} strips of {r_total:.0f} ohm in all need {length:.2f} um each, "
                          f"outside {short:g} to {l_max:g} um")
    return round(length, 2)


def size_mix(spec, kit, tables, values: dict, strips: int, strip_l: float, q1: int,
             build_dir) -> Sized:
    """R2 and the PTAT copy for a flat leg current, checked at every corner."""
    from jolt_bias import circuit as circuit_module

    t_nom = spec.temperature.nom
    ends = (spec.temperature.min, t_nom, spec.temperature.max)
    branch = spec.ptat.branch_current_ua * 1e-6
    centre = spec.mix.centre_ua * 1e-6
    q3 = spec.ctat.q3_units

    # R2 for the wanted CTAT current, as strips of a fixed count
    vbe3 = tables.vbe(branch / q3, t_nom, "typ")
    r2 = vbe3 / (spec.ctat.current_ua * 1e-6)
    r2_count = math.ceil(r2 / tables.rppd_r(STRIP_W_UM, R2_STRIP_L_UM, t_nom, "typ"))

    # first mix from the tables
    def r_of(count, length, t_c):
        return count * tables.rppd_r(STRIP_W_UM, length, t_c, "typ")

    ptat_unit = {t: tables.dvbe(t, "typ", q1) / r_of(strips, strip_l, t) for t in ends}
    r2_l = strip_length(tables, r2, r2_count, t_nom)
    ctat_unit = {t: tables.vbe(ptat_unit[t] / q3, t, "typ") / r_of(r2_count, r2_l, t)
                 for t in ends}
    ratio, scale = solve_mix(ptat_unit, ctat_unit, centre)
    ptat_copy = ratio * MIRROR_W_UM
    r2 = r2 / scale

    # simulation passes at the typical corner
    corners = limits_corners(_limits_path(spec))
    typical = [corner for corner in corners if corner["name"] == "tt"]
    if not typical:
        raise SizingError("the limits file has no corner named tt")
    history = []
    for number in range(1, spec.mix.passes + 1):
        r2_l = strip_length(tables, r2, r2_count, t_nom)
        values.update(r2_ohm=round(r2, 1), r2_strips=r2_count, r2_strip_l_um=r2_l,
                      ptat_copy_w_um=round(ptat_copy, 2), mix_passes=number,
                      leg_tt_ua={}, leg_corner_min_ua=0.0, leg_corner_max_ua=0.0,
                      idd_corner_max_ua=0.0)
        sized = Sized(**values)
        rows = block_currents(kit, circuit_module.build(sized), typical, ends,
                              Path(build_dir) / "mix", f"pass{number}")
        leg = {t: rows[("tt", float(t))]["leg_a"] for t in ends}
        spread = (leg[ends[2]] - leg[ends[0]]) / leg[t_nom]
        error = leg[t_nom] / centre - 1
        history.append((number, leg, spread, error))
        if abs(spread) < MIX_TOLERANCE and abs(error) < MIX_TOLERANCE:
            break
        if number == spec.mix.passes:
            break
        copy_ratio = sized.ptat_copy_w_um / MIRROR_W_UM
        ptat_sim = {t: rows[("tt", float(t))]["ptat_a"] / copy_ratio for t in ends}
        ctat_sim = {t: rows[("tt", float(t))]["ctat_a"] for t in ends}
        gain = leg[t_nom] / (rows[("tt", float(t_nom))]["ptat_a"]
                             + rows[("tt", float(t_nom))]["ctat_a"])
        ratio, scale = solve_mix(ptat_sim, ctat_sim, centre, gain)
        ptat_copy = ratio * MIRROR_W_UM
        r2 = sized.r2_ohm / scale

    # check at every corner and temperature of the limits
    rows = block_currents(kit, circuit_module.build(sized), corners, ends,
                          Path(build_dir) / "check", "check")
    legs = {key: row["leg_a"] for key, row in rows.items()}
    low_key, high_key = min(legs, key=legs.get), max(legs, key=legs.get)
    idd_key = max(rows, key=lambda key: rows[key]["idd_a"])

    # The sense unit carries what the second detector's saturated sink takes,
    # so its share of a leg unit is the detector's trip point on the block.
    trips = {key: row["sense_a"] / row["unit_a"] for key, row in rows.items()}
    trip_low, trip_high = min(trips, key=trips.get), max(trips, key=trips.get)
    sized.leg_tt_ua = {f"{t:g}": round(leg[t] * 1e6, 4) for t in ends}
    sized.leg_corner_min_ua = round(legs[low_key] * 1e6, 4)
    sized.leg_corner_max_ua = round(legs[high_key] * 1e6, 4)
    sized.idd_corner_max_ua = round(rows[idd_key]["idd_a"] * 1e6, 3)
    sized.extras.update({
        "mix_spread_pct": round(history[-1][2] * 100, 3),
        "mix_centring_pct": round(history[-1][3] * 100, 3),
        "leg_corner_min_at": f"{low_key[0]}, {low_key[1]:g} C",
        "leg_corner_max_at": f"{high_key[0]}, {high_key[1]:g} C",
        "idd_corner_max_at": f"{idd_key[0]}, {idd_key[1]:g} C",
        "sense_trip_min": round(trips[trip_low], 4),
        "sense_trip_max": round(trips[trip_high], 4),
        "sense_trip_min_at": f"{trip_low[0]}, {trip_low[1]:g} C",
        "sense_trip_max_at": f"{trip_high[0]}, {trip_high[1]:g} C",
    })
    bounds = leg_bounds(_limits_path(spec))
    if legs[low_key] < bounds[0] * 1e-6 or legs[high_key] > bounds[1] * 1e-6:
        raise SizingError(
            f"leg current {sized.leg_corner_min_ua:g} to {sized.leg_corner_max_ua:g} uA over the "
            f"corners ({sized.extras['leg_corner_min_at']}; {sized.extras['leg_corner_max_at']}) "
            f"is outside the rows leg_current_min and leg_current_max ({bounds[0]:g} to "
            f"{bounds[1]:g} uA) after {sized.mix_passes} passes")
    return sized


def _limits_path(spec) -> Path:
    path = Path(spec.block.limits)
    if path.is_absolute() or path.exists():
        return path
    for folder in Path(spec.path).resolve().parents:
        if (folder / path).exists():
            return folder / path
    raise SizingError(f"limits file {spec.block.limits} not found from {spec.path}")


def leg_bounds(path) -> tuple[float, float]:
    """Lowest and highest leg current of the limits, in uA."""
    data = tomllib.loads(Path(path).read_text())
    rows = {row.get("figure"): row for row in data.get("spec", [])}
    try:
        return rows["dc.leg_min_ua"]["min"], rows["dc.leg_max_ua"]["max"]
    except KeyError as error:
        raise SizingError(f"{path}: no leg current row with {error}") from None
