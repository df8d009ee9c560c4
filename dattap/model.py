import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import taxel

class ParameterError(Exception):
    """A parameter file that is missing, garbled or out of range."""


# PARAMETERS

@dataclass
class Section:
    """One range of the input stage, level stage and transconductor."""

    feedback_f: float  # effective feedback capacitance, loop gain included
    diff_park_v: float  # diff just after release at 0 N
    offset_v: float
    exc_shift_v: list  # diff above diff_park, rising
    exc_log_a: list  # ln I_exc there, from the level stage's sweep


@dataclass
class Neuron:
    leak_a: float  # input current below which the membrane never reaches threshold
    charge_c: float  # membrane charge per spike at 1 nA in
    charge_power: float  # growth of that charge with the input current
    refractory_s: float


@dataclass
class Mismatch:
    """Pelgrom coefficients of the kit and the slope factors at the bias points."""

    avt_nfet_vum: float
    avt_pfet_vum: float
    mim_per_um: float  # relative sigma of a MIM unit times the root of its area
    nut_nfet_v: float  # n U_T of an nfet unit at its bias
    nut_pfet_v: float
    areas_um2: dict  # device name: W L, for every device in the current ratio
    mim_area_um2: float
    switch_s: float  # conductance of the off T-switch into the gate near zero bias


@dataclass
class Point:
    """The parked channel at one supply and temperature, fine range, 0 N."""

    vdd_v: float
    temp_c: float
    gate_v: float  # the gate's balance point
    park_v: float
    copy_v: float  # the plate driver's twin
    plate_v: float
    device_c: float  # the input device's own gate charge
    rest_a: float  # I_exc
    leak_v: float  # the neuron's biases
    thr_v: float
    refr_v: float


@dataclass
class Parameters:
    corner: str
    vdd_v: float
    temp_c: float
    drive_v: float  # parked gate voltage over PLATE
    section_b_f: float  # B's unit, on park in fine
    fine: Section
    wide: Section
    neuron: Neuron
    mismatch: Mismatch
    points: list  # Point at the corner and around it, and on the supply and temperature grid
    force_noise_n: float  # rms over 1 to 100 Hz, an estimate from .noise

    def section(self, span):
        if span not in ("fine", "wide"):
            raise ValueError(f"no range '{span}'")
        return getattr(self, span)


POSITIVE = {"feedback_f", "leak_a", "charge_c", "avt_nfet_vum", "avt_pfet_vum",
            "mim_per_um", "nut_nfet_v", "nut_pfet_v", "mim_area_um2", "vdd_v", "drive_v",
            "section_b_f", "rest_a"}
TABLES = {"fine": Section, "wide": Section, "neuron": Neuron, "mismatch": Mismatch}


def _build(kind, data, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: expected a table")
    names = [f for f in kind.__dataclass_fields__]
    missing = [n for n in names if n not in data]
    extra = [n for n in data if n not in names]
    if missing or extra:
        raise ParameterError(f"{where}: missing {missing or 'none'}, unknown {extra or 'none'}")
    if kind is Section and len(data["exc_shift_v"] or []) != len(data["exc_log_a"] or []):
        raise ParameterError(f"{where}: exc_shift_v and exc_log_a differ in length")
    values = {}
    for name in names:
        value = data[name]
        if name == "areas_um2":
            if not isinstance(value, dict) or not value:
                raise ParameterError(f"{where}.{name}: expected a table of device areas")
            for device, area in value.items():
                if not _number(area) or area <= 0:
                    raise ParameterError(f"{where}.{name}.{device}: {area!r} is not a positive area")
        elif name in ("exc_shift_v", "exc_log_a"):
            if (not isinstance(value, list) or len(value) < 2
                    or not all(_number(v) for v in value)):
                raise ParameterError(f"{where}.{name}: expected a list of at least two numbers")
            if name == "exc_shift_v" and any(b <= a for a, b in zip(value, value[1:])):
                raise ParameterError(f"{where}.{name}: must rise")
        elif name == "corner":
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{where}.corner: expected a name")
        elif not _number(value):
            raise ParameterError(f"{where}.{name}: {value!r} is not a finite number")
        elif name in POSITIVE and value <= 0:
            raise ParameterError(f"{where}.{name}: {value!r} must be positive")
        values[name] = value
    return kind(**values)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def from_dict(data):
    if not isinstance(data, dict):
        raise ParameterError("parameters: expected a table")
    data = dict(data)
    for key, kind in TABLES.items():
        if key not in data:
            raise ParameterError(f"parameters: missing '{key}'")
        data[key] = _build(kind, data[key], key)
    if "points" not in data:
        raise ParameterError("parameters: missing 'points'")
    if not isinstance(data["points"], list) or not data["points"]:
        raise ParameterError("points: expected a list of operating points")
    data["points"] = [_build(Point, q, f"points[{k}]") for k, q in enumerate(data["points"])]
    fields = {k: v for k, v in data.items() if k not in TABLES and k != "points"}
    plain = _build(_Plain, fields, "parameters")
    return Parameters(**asdict(plain), **{key: data[key] for key in (*TABLES, "points")})


@dataclass
class _Plain:
    corner: str
    vdd_v: float
    temp_c: float
    drive_v: float
    section_b_f: float
    force_noise_n: float


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON: {error}") from error
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


# INPUT STAGE

def diff_shift(p, force, span, feedback_scale=1.0):
    """diff above its park point: the taxel's charge over the feedback capacitance."""
    charge = taxel.charge(0.0, force, p.drive_v)
    return charge / (p.section(span).feedback_f * feedback_scale)


# LEVEL STAGE AND TRANSCONDUCTOR

def excitation(p, force, span, log_error=0.0, feedback_scale=1.0):
    """I_exc in amperes. The translinear loop makes it exponential in diff, with
    the local e-fold voltage taken between the points of the level stage's sweep.
    The sweep stops where I_exc passes the ceiling that the level stage can
    follow, and I_exc is held there beyond it."""
    s = p.section(span)
    x = diff_shift(p, force, span, feedback_scale)
    if np.any(x < s.exc_shift_v[0]):
        raise ParameterError(f"{span}: diff shift below the level stage's sweep")
    return np.exp(np.interp(x, s.exc_shift_v, s.exc_log_a) + log_error)


# NEURON

def spike_charge(p, current):
    """Membrane charge per spike. The positive feedback must outgrow the input
    before it fires, so the firing point, and the charge, rise slowly with it."""
    return p.neuron.charge_c * (np.asarray(current, dtype=float) / 1e-9) ** p.neuron.charge_power


def rate(p, current, leak_scale=1.0):
    """Spike rate in hertz: one membrane charge per interval on the current above
    the leak, plus the refractory period. Below the leak it never fires."""
    n = p.neuron
    current = np.asarray(current, dtype=float)
    above = current - n.leak_a * leak_scale
    with np.errstate(divide="ignore", invalid="ignore"):
        interval = n.refractory_s + spike_charge(p, current) / above
        return np.where(above > 0, 1.0 / interval, 0.0)


# CHANNEL

def transfer(p, forces, span, log_error=0.0, leak_scale=1.0, feedback_scale=1.0):
    return rate(p, excitation(p, forces, span, log_error, feedback_scale), leak_scale)


def idle_ratio(p, span, log_error=0.0, leak_scale=1.0):
    return float(excitation(p, 0.0, span, log_error) / (p.neuron.leak_a * leak_scale))


def onset(p, span, top):
    """Least force at which the channel fires, where I_exc first passes the
    neuron's leak, found on a 1 mN grid and interpolated in ln I_exc."""
    forces = np.arange(0.0, top + 5e-4, 1e-3)
    logs = np.log(excitation(p, forces, span)) - math.log(p.neuron.leak_a)
    above = np.flatnonzero(logs > 0)
    if above.size == 0:
        raise ParameterError(f"{span}: I_exc stays below the leak up to {top:g} N")
    k = int(above[0])
    if k == 0:
        return 0.0
    share = -logs[k - 1] / (logs[k] - logs[k - 1])
    return float(forces[k - 1] + share * (forces[k] - forces[k - 1]))


def fine_slope(rates_half, rates_five):
    return (np.asarray(rates_five) - np.asarray(rates_half)) / 4.5


WIDE_LEVELS = np.arange(0.0, 21.0, 2.0)


def wide_steps(rates):
    """Least rise over the 2 N steps, rates given at WIDE_LEVELS along the last axis."""
    return np.min(np.diff(rates, axis=-1), axis=-1)


# MISMATCH
# Each device's threshold error moves the current it carries, or the V_SG it
# sets, by its own share of n U_T. Units in parallel add their currents. The
# signs follow the translinear loop: the stack's two V_SG set the sum of
# V_SG2 and V_SG3, so I_exc goes as I_off squared over I_1.

RATIO = {
    "reference": ("XMref1", "XMref2"),
    "nbias": ("XMnbp1", "XMnbp2"),
    "nbias_diode": ("XMnbn",),
    "input": ("XMndiff",),
    "park_sink": ("XMnpark",),
    "replica_sink": ("XMrsink",),
    "offset_source": ("XMofp",),
    "offset_diode": ("XMofn1", "XMofn2"),
    "fine_sink": ("XMoff",),
    "wide_chain": ("XMoffw1", "XMoffw2", "XMoffw3", "XMoffw4", "XMoffw5", "XMoffw6"),
    "replica_offset": ("XMroff1", "XMroff2"),
    "leak_diode": tuple(f"XMlkn{k}" for k in range(1, 9)),
    "leak": ("XMleak",),
}
PFETS = {"XMref1", "XMref2", "XMnbp1", "XMnbp2", "XMofp", "XMpdiff", "XMppark", "XMp1", "XMp2",
         "XMp3", "XMstu", "XMstl", "XMrdiff", "XMrp1", "XMrp2", "XMrstu", "XMrstl", "XMrp3a",
         "XMrp3b"}
NFETS = {"XMnbn", "XMndiff", "XMnpark", "XMrsink", "XMofn1", "XMofn2", "XMoff", "XMroff1",
         "XMroff2", "XMleak"} | set(RATIO["wide_chain"]) | set(RATIO["leak_diode"])
DEVICES = sorted(PFETS | NFETS)
WIDE_SHARE = 1.0 / 7.0  # share of the wide sink in its six-unit chain
FEEDBACK_UNITS = {"fine": ("XCa1", "XCa2"), "wide": ("XCa1", "XCa2", "XCb")}


def draw(p, samples, seed):
    """Threshold errors in volts for every device, samples along axis 0."""
    generator = np.random.default_rng(seed)
    m = p.mismatch
    missing = [d for d in DEVICES if d not in m.areas_um2]
    if missing:
        raise ParameterError(f"mismatch.areas_um2: no area for {', '.join(missing)}")
    errors = {}
    for device in DEVICES:
        avt = m.avt_pfet_vum if device in PFETS else m.avt_nfet_vum
        errors[device] = generator.normal(0.0, avt / math.sqrt(m.areas_um2[device]), samples)
    sigma = m.mim_per_um / math.sqrt(m.mim_area_um2)
    for unit in ("XCa1", "XCa2", "XCb"):
        errors[unit] = generator.normal(0.0, sigma, samples)
    return errors


def _weak(p, errors, device):
    """Threshold error in units of n U_T, positive for a weaker device."""
    n = p.mismatch.nut_pfet_v if device in PFETS else p.mismatch.nut_nfet_v
    return errors[device] / n


def _group(p, errors, devices):
    """ln of a group's current at fixed V_GS over its nominal."""
    weak = np.array([_weak(p, errors, d) for d in devices])
    return np.log(np.mean(np.exp(-weak), axis=0))


def ratio_errors(p, errors):
    """ln I_exc(0 N) in each range and ln I_leak over nominal, and the park offset in volts."""
    g = lambda name: _group(p, errors, RATIO[name])
    w = lambda device: _weak(p, errors, device)

    nbias = g("nbias") - g("reference")
    input_current = nbias + g("input") - g("nbias_diode")
    park_current = nbias + g("park_sink") - g("nbias_diode")
    replica_current = nbias + g("replica_sink") - g("nbias_diode")

    offset_source = g("offset_source") - g("reference")
    fine_off = offset_source + g("fine_sink") - g("offset_diode")
    chain = offset_source + g("wide_chain") - g("offset_diode")
    wide_off = np.log((1 - WIDE_SHARE) * np.exp(fine_off) + WIDE_SHARE * np.exp(chain))
    replica_off = offset_source + g("replica_offset") - g("offset_diode")

    first = input_current - w("XMp1") + w("XMpdiff")
    loop = w("XMstu") + w("XMstl") - w("XMp2") - w("XMp3")
    exc_fine = loop + 2 * fine_off - first
    exc_wide = loop + 2 * wide_off - first

    replica_first = replica_current - w("XMrp1") + w("XMrdiff")
    replica_loop = (w("XMrstu") + w("XMrstl") - w("XMrp2")
                    + _group(p, errors, ("XMrp3a", "XMrp3b")))
    replica = replica_loop + 2 * replica_off - replica_first
    leak = replica + g("leak") - g("leak_diode")

    park_offset = (errors["XMppark"] - errors["XMpdiff"]
                   + p.mismatch.nut_pfet_v * (park_current - input_current))
    return {"exc_fine": exc_fine, "exc_wide": exc_wide, "leak": leak, "park_offset_v": park_offset}


def feedback_scales(errors):
    scale = {}
    for span, units in FEEDBACK_UNITS.items():
        scale[span] = np.mean([1 + errors[u] for u in units], axis=0)
    return scale


# HOLDING AT 0 N

def hold_drift(p, park_offset_v, seconds=0.1):
    """Newtons of charge that the T-switch leaks off the gate over `seconds` at 0 N."""
    charge_per_newton = taxel.slope(0.0) * p.drive_v
    return np.abs(p.mismatch.switch_s * park_offset_v) * seconds / charge_per_newton


# SUPPLY AND TEMPERATURE

GRID_VDD = (1.62, 1.8, 1.98)  # V, the curve's spread
GRID_TEMP = (0.0, 27.0, 70.0)  # C
SUPPLY_STEP = 0.01  # V
WARMING = 5.0  # K, each side of the corner's temperature
KELVIN = 273.15


def point(p, vdd, temp):
    found = [q for q in p.points if abs(q.vdd_v - vdd) < 1e-6 and abs(q.temp_c - temp) < 1e-6]
    if len(found) != 1:
        raise ParameterError(f"points: {len(found)} at {vdd:g} V and {temp:g} C, expected one")
    return found[0]


def gate_charge(p, q):
    """Charge on the gate other than section A's: the taxel at 0 N to PLATE,
    section B to park, and the input device's own gate charge."""
    return (taxel.capacitance(0.0) * (q.gate_v - q.plate_v)
            + p.section_b_f * (q.gate_v - q.park_v) + q.device_c)


def zero_shift(p, q, start):
    """Newtons that a parked channel at 0 N in fine reads after moving from
    start to q, positive where it reads as a press."""
    return float((gate_charge(p, q) - gate_charge(p, start)) / (taxel.slope(0.0) * p.drive_v))


def zero_supply(p):
    """Shift after a supply step of SUPPLY_STEP up from the corner."""
    start = point(p, p.vdd_v, p.temp_c)
    return zero_shift(p, point(p, p.vdd_v + SUPPLY_STEP, p.temp_c), start)


def zero_temperature(p):
    """Shift per kelvin over WARMING either side of the corner."""
    cold = point(p, p.vdd_v, p.temp_c - WARMING)
    hot = point(p, p.vdd_v, p.temp_c + WARMING)
    return zero_shift(p, hot, cold) / (2 * WARMING)


def excitation_at(p, q, force=5.0):
    """I_exc in fine at q, a point of the corner's process. The diff shift
    follows the drive, the level stage's e-folds go as 1/T, and I_exc at rest
    follows its block run."""
    s = p.fine
    start = point(p, p.vdd_v, p.temp_c)
    drive = (q.gate_v - q.plate_v) / (start.gate_v - start.plate_v)
    shift = diff_shift(p, force, "fine") * drive
    if shift < s.exc_shift_v[0]:
        raise ParameterError("fine: diff shift below the level stage's sweep")
    rest = np.interp(0.0, s.exc_shift_v, s.exc_log_a)
    rise = (np.interp(shift, s.exc_shift_v, s.exc_log_a) - rest) * (p.temp_c + KELVIN) / (q.temp_c + KELVIN)
    return math.exp(rest + rise) * q.rest_a / start.rest_a


def curve_spread(rates):
    """Highest over lowest of the rates at the grid's points."""
    rates = np.asarray(rates, dtype=float)
    if rates.size != len(GRID_VDD) * len(GRID_TEMP):
        raise ParameterError(f"spread: {rates.size} rates for {len(GRID_VDD) * len(GRID_TEMP)} points")
    if not np.all(np.isfinite(rates) & (rates > 0)):
        raise ParameterError("spread: no rate at some point of the grid")
    return float(rates.max() / rates.min())


# YIELD

LIMITS = {"fine_slope": 15.0, "idle_spikes": 1.0, "wide_steps": 3.0, "holding": 1.0}


def monte_carlo(p, samples, seed):
    """Per-sample figures of the rows that mismatch moves."""
    errors = draw(p, samples, seed)
    e = ratio_errors(p, errors)
    scale = feedback_scales(errors)
    leak = np.exp(e["leak"])

    def rates(forces, span):
        forces = np.asarray(forces, dtype=float)
        current = excitation(p, forces[None, :], span, e[f"exc_{span}"][:, None],
                             scale[span][:, None])
        return rate(p, current, leak[:, None])

    fine = rates([0.0, 0.5, 5.0], "fine")
    wide = rates(WIDE_LEVELS, "wide")
    return {
        "fine_slope_hz_per_n": fine_slope(fine[:, 1], fine[:, 2]),
        "fine_idle_spikes": np.floor(fine[:, 0] * 1.0),
        "wide_idle_spikes": np.floor(wide[:, 0] * 1.0),
        "wide_step_min_hz": wide_steps(wide),
        "idle_ratio_fine": np.exp(e["exc_fine"]) / leak * idle_ratio(p, "fine"),
        "idle_ratio_wide": np.exp(e["exc_wide"]) / leak * idle_ratio(p, "wide"),
        "hold_0n_n": hold_drift(p, e["park_offset_v"]),
    }


def yields(figures):
    return {
        "fine_slope": float(np.mean(figures["fine_slope_hz_per_n"] >= LIMITS["fine_slope"])),
        "fine_idle": float(np.mean(figures["fine_idle_spikes"] <= LIMITS["idle_spikes"])),
        "wide_idle": float(np.mean(figures["wide_idle_spikes"] <= LIMITS["idle_spikes"])),
        "wide_steps": float(np.mean(figures["wide_step_min_hz"] >= LIMITS["wide_steps"])),
        "holding_0n": float(np.mean(figures["hold_0n_n"] < LIMITS["holding"])),
    }


def sigma_over_mean(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / np.mean(values))
