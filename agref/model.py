import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
T_REFERENCE_C = 27.0  # resistors held here when resistor_tc is off

ERRORS = ("offset", "gain", "vc2_load", "beta", "resistor_tc")
SHIFTS = ("vbe1", "vbe2", "ra1", "ra2", "r3", "r4", "r5", "offset")
RESISTORS = ("ra1", "ra2", "r3", "r4", "r5")
SHIFT_STEP = 1e-4  # V, central differences

SCAN_CURRENTS = np.logspace(-12, -2, 81)  # A, Q1's branch
OUT_OF_RANGE = 10.0  # V, residual when Q2 would carry no current
SETTLE_LIMIT = 50
SETTLE_TOLERANCE = 1e-13  # relative change of a unit's resistance


class ModelError(ValueError):
    pass


# DESIGN

@dataclass(frozen=True)
class Design:
    q1_units: int = 16
    q2_units: int = 128
    ra_units: int = 9  # Ra1 and Ra2 each
    r3_units: int = 3
    r4_units: int = 7
    r5_units: int = 46

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ModelError(f"design {field.name} is {value!r}, it must be a positive whole number")

    def resistor_units(self):
        return {"ra1": self.ra_units, "ra2": self.ra_units, "r3": self.r3_units,
                "r4": self.r4_units, "r5": self.r5_units}


DESIGN = Design()


# PARAMETERS

@dataclass(frozen=True, eq=False)
class NpnUnit:
    temps_c: np.ndarray
    vbe_v: np.ndarray
    ic_a: np.ndarray  # a row for each temperature
    ib_a: np.ndarray


@dataclass(frozen=True, eq=False)
class RppdUnit:
    temps_c: np.ndarray
    current_a: np.ndarray  # low, high
    ohm: np.ndarray  # a row for each temperature, a column for each current


@dataclass(frozen=True, eq=False)
class Amplifier:
    temps_c: np.ndarray
    offset_v: np.ndarray
    vref_v: np.ndarray  # output level at which the offset was measured
    gain: np.ndarray


@dataclass(frozen=True, eq=False)
class Vc2Load:
    temps_c: np.ndarray
    current_a: np.ndarray


@dataclass(frozen=True)
class Noise:
    freq_hz: float
    amplifier_in_v: float
    npn_unit_v: dict  # q1, q2
    rppd_unit_v: dict  # ra1 to r5


@dataclass(frozen=True)
class Mismatch:
    npn_area: float
    rppd_unit: float
    offset_v: float


@dataclass(frozen=True, eq=False)
class Parameters:
    temp_c: float
    npn_unit: NpnUnit
    rppd_unit: RppdUnit
    amplifier: Amplifier
    vc2_load: Vc2Load
    noise: Noise
    mismatch: Mismatch


@dataclass(frozen=True)
class OperatingPoint:
    vref: float
    vbg: float
    va: float
    vb: float
    vc2: float
    i1: float
    i2: float
    i_r4: float
    i_r5: float
    vbe1: float
    vbe2: float
    nvt1: float  # d vbe / d ln ic of one unit
    nvt2: float


# PARAMETER READER

def _position(index):
    return "".join(f"[{int(number)}]" for number in index)


class _Reader:
    def __init__(self, where):
        self.where = where

    def fail(self, name, problem):
        raise ModelError(f"{self.where}: {name} {problem}")

    def get(self, table, name):
        value = table
        for key in name.split("."):
            if not isinstance(value, dict):
                self.fail(name, "is missing, its parent is not an object")
            if key not in value:
                self.fail(name, "is missing")
            value = value[key]
        return value

    def number(self, table, name, least=None):
        value = self.get(table, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(name, f"is {value!r}, not a finite number")
        value = float(value)
        if least == "positive" and value <= 0:
            self.fail(name, f"is {value:g}, it must be positive")
        if least == "zero" and value < 0:
            self.fail(name, f"is {value:g}, it must not be negative")
        return value

    def array(self, table, name, dimensions, least=None):
        value = self.get(table, name)
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            self.fail(name, "is not a numeric list or a full table")
        if array.ndim != dimensions or array.size == 0:
            kind = "a list of numbers" if dimensions == 1 else "a table (a list of rows)"
            self.fail(name, f"must be {kind}")
        bad = np.argwhere(~np.isfinite(array))
        if bad.size:
            self.fail(f"{name}{_position(bad[0])}", "is not finite")
        if least == "positive":
            bad = np.argwhere(array <= 0)
            if bad.size:
                self.fail(f"{name}{_position(bad[0])}", f"is {array[tuple(bad[0])]:g}, it must be positive")
        if least == "zero":
            bad = np.argwhere(array < 0)
            if bad.size:
                self.fail(f"{name}{_position(bad[0])}", f"is {array[tuple(bad[0])]:g}, it must not be negative")
        return array

    def ascending(self, table, name, least_points=1):
        grid = self.array(table, name, 1)
        if grid.size < least_points:
            self.fail(name, f"has {grid.size} points, at least {least_points} are needed")
        steps = np.flatnonzero(np.diff(grid) <= 0)
        if steps.size:
            self.fail(name, f"is not strictly ascending at index {steps[0] + 1}")
        return grid

    def shaped(self, table, name, shape, meaning, least=None):
        array = self.array(table, name, len(shape), least)
        if array.shape != shape:
            self.fail(name, f"has shape {array.shape}, expected {shape} ({meaning})")
        return array


def _read_npn(read, data):
    temps = read.ascending(data, "npn_unit.temps_c")
    vbe = read.ascending(data, "npn_unit.vbe_v", least_points=2)
    shape = (temps.size, vbe.size)
    ic = read.shaped(data, "npn_unit.ic_a", shape, "temps_c by vbe_v", "positive")
    ib = read.shaped(data, "npn_unit.ib_a", shape, "temps_c by vbe_v")

    bad = np.argwhere(ib <= 0)
    if bad.size:
        read.fail(f"npn_unit.ib_a{_position(bad[0])}", f"is {ib[tuple(bad[0])]:g}, so beta is not positive")
    for name, current in (("npn_unit.ic_a", ic), ("npn_unit.ib_a", ic + ib)):
        bad = np.argwhere(np.diff(current, axis=1) <= 0)
        if bad.size:
            row, column = bad[0]
            what = "ic" if name.endswith("ic_a") else "ic + ib"
            read.fail(f"{name}[{row}]", f"does not rise with vbe_v ({what} falls or holds at index {column + 1})")
    return NpnUnit(temps, vbe, ic, ib)


def _read_rppd(read, data):
    temps = read.ascending(data, "rppd_unit.temps_c")
    current = read.shaped(data, "rppd_unit.current_a", (2,), "low and high current", "positive")
    if current[1] <= current[0]:
        read.fail("rppd_unit.current_a", "must be ascending (low, then high)")
    ohm = read.shaped(data, "rppd_unit.ohm", (temps.size, 2), "temps_c by current_a", "positive")
    return RppdUnit(temps, current, ohm)


def _read_amplifier(read, data):
    temps = read.ascending(data, "amplifier.temps_c")
    shape = (temps.size,)
    return Amplifier(
        temps_c=temps,
        offset_v=read.shaped(data, "amplifier.offset_v", shape, "one a temperature"),
        vref_v=read.shaped(data, "amplifier.vref_v", shape, "one a temperature", "positive"),
        gain=read.shaped(data, "amplifier.gain", shape, "one a temperature", "positive"),
    )


def _read_load(read, data):
    temps = read.ascending(data, "vc2_load.temps_c")
    current = read.shaped(data, "vc2_load.current_a", (temps.size,), "one a temperature", "zero")
    return Vc2Load(temps, current)


def _read_noise(read, data):
    return Noise(
        freq_hz=read.number(data, "noise.freq_hz", "positive"),
        amplifier_in_v=read.number(data, "noise.amplifier_in_v", "zero"),
        npn_unit_v={name: read.number(data, f"noise.npn_unit_v.{name}", "zero") for name in ("q1", "q2")},
        rppd_unit_v={name: read.number(data, f"noise.rppd_unit_v.{name}", "zero") for name in RESISTORS},
    )


def _read_mismatch(read, data):
    return Mismatch(
        npn_area=read.number(data, "mismatch.npn_area", "zero"),
        rppd_unit=read.number(data, "mismatch.rppd_unit", "zero"),
        offset_v=read.number(data, "mismatch.offset_v", "zero"),
    )


def parameters_from_dict(data, where="parameters"):
    """Check one corner's parameters and return them as arrays."""
    read = _Reader(where)
    if not isinstance(data, dict):
        raise ModelError(f"{where}: the corner is not an object")
    return Parameters(
        temp_c=read.number(data, "temp_c"),
        npn_unit=_read_npn(read, data),
        rppd_unit=_read_rppd(read, data),
        amplifier=_read_amplifier(read, data),
        vc2_load=_read_load(read, data),
        noise=_read_noise(read, data),
        mismatch=_read_mismatch(read, data),
    )


def load_parameters(path, corner):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None

    if not isinstance(data, dict):
        raise ModelError(f"{path}: expected an object keyed by corner name")
    if corner not in data:
        raise ModelError(f"no parameters for corner '{corner}' in {path}")
    return parameters_from_dict(data[corner], where=f"{path}, corner '{corner}'")


# TABLES AT ONE TEMPERATURE

def _span(temps, temp_c, name):
    """Grid rows around temp_c with their weights, leaving out rows of weight zero."""
    if not temps[0] <= temp_c <= temps[-1]:
        raise ModelError(f"{temp_c:g} C is outside the {name} grid ({temps[0]:g} to {temps[-1]:g} C)")
    if temps.size == 1:
        return [(0, 1.0)]
    upper = min(int(np.searchsorted(temps, temp_c, side="right")), temps.size - 1)
    lower = upper - 1
    share = float((temp_c - temps[lower]) / (temps[upper] - temps[lower]))
    return [(row, weight) for row, weight in ((lower, 1 - share), (upper, share)) if weight > 0]


def _at(temps, values, temp_c, name):
    return sum(weight * float(values[row]) for row, weight in _span(temps, temp_c, name))


def _extended(x, grid, values):
    """Linear interpolation that carries the end segments on beyond the grid."""
    if x < grid[0]:
        return values[0] + (x - grid[0]) * (values[1] - values[0]) / (grid[1] - grid[0])
    if x > grid[-1]:
        return values[-1] + (x - grid[-1]) * (values[-1] - values[-2]) / (grid[-1] - grid[-2])
    return float(np.interp(x, grid, values))


class _Diode:
    """One diode-connected npn unit: VBE and d VBE / d ln ic against its total current."""

    def __init__(self, unit, temp_c, with_base):
        self.vbe_v = unit.vbe_v
        self.rows = []
        for row, weight in _span(unit.temps_c, temp_c, "npn_unit"):
            current = unit.ic_a[row] + unit.ib_a[row] if with_base else unit.ic_a[row]
            slope = np.gradient(unit.vbe_v, np.log(unit.ic_a[row]))
            self.rows.append((weight, np.log(current), slope, float(unit.temps_c[row])))

    def __call__(self, current):
        log_current = math.log(current)
        vbe = nvt = 0.0
        for weight, log_table, slope, _ in self.rows:
            row_vbe = _extended(log_current, log_table, self.vbe_v)
            vbe += weight * row_vbe
            nvt += weight * float(np.interp(row_vbe, self.vbe_v, slope))
        return vbe, nvt

    def check(self, current, name):
        log_current = math.log(current)
        for _, log_table, _, temp_c in self.rows:
            if not log_table[0] <= log_current <= log_table[-1]:
                raise ModelError(
                    f"{name}'s unit current {current:.4g} A lies outside the npn_unit table at {temp_c:g} C")


class _Resistor:
    """One rppd unit against its current."""

    def __init__(self, unit, temp_c):
        rows = _span(unit.temps_c, temp_c, "rppd_unit")
        self.low, self.high = (float(value) for value in sum(weight * unit.ohm[row] for row, weight in rows))
        self.current_low, self.current_high = (float(value) for value in unit.current_a)

    def __call__(self, current):
        # Currents beyond the two measured points carry the line on rather
        # than clamp, because the dependence is weak and smooth.
        share = (current - self.current_low) / (self.current_high - self.current_low)
        return self.low + share * (self.high - self.low)


# OPERATING POINT

def _terms(errors):
    if isinstance(errors, str):
        raise ModelError(f"errors must be a collection of terms, got the string {errors!r}")
    unknown = sorted(set(errors) - set(ERRORS))
    if unknown:
        raise ModelError(f"unknown error term '{unknown[0]}', expected some of {', '.join(ERRORS)}")
    return set(errors)


def _shift_table(shifts):
    table = dict.fromkeys(SHIFTS, 0.0)
    for name, value in (shifts or {}).items():
        if name not in table:
            raise ModelError(f"unknown shift '{name}', expected one of {', '.join(SHIFTS)}")
        table[name] = float(value)
    return table


def _solve_core(ohms, diode, design, offset, inverse_gain, vref_m, load, shifts):
    if inverse_gain * ohms["r4"] / ohms["ra2"] >= 1:
        raise ModelError(f"amplifier gain {1 / inverse_gain:g} is too low to hold the loop")

    def balance(i1):
        vbe1, nvt1 = diode(i1 / design.q1_units)
        va = vbe1 + shifts["vbe1"]
        vbg = va + i1 * ohms["ra1"] + shifts["ra1"]
        i_r5 = (vbg - shifts["r5"]) / ohms["r5"]

        # vb follows vref through the gain term, and vref is linear in it,
        # so the term is solved in closed form at every step
        vb_held = va - offset
        i2_held = (vbg - vb_held - shifts["ra2"]) / ohms["ra2"]
        vref_held = vbg + ohms["r4"] * (i1 + i2_held + i_r5) + shifts["r4"]
        excess = (vref_held - vref_m) / (1 - inverse_gain * ohms["r4"] / ohms["ra2"])
        vb = vb_held - inverse_gain * excess
        i2 = i2_held + inverse_gain * excess / ohms["ra2"]
        vc2 = vb - i2 * ohms["r3"] - shifts["r3"]

        q2_current = i2 - load
        if q2_current <= 0:
            return OUT_OF_RANGE, None
        vbe2, nvt2 = diode(q2_current / design.q2_units)
        point = OperatingPoint(
            vref=vref_m + excess, vbg=vbg, va=va, vb=vb, vc2=vc2, i1=i1, i2=i2,
            i_r4=i1 + i2 + i_r5, i_r5=i_r5, vbe1=vbe1, vbe2=vbe2, nvt1=nvt1, nvt2=nvt2)
        return vc2 - vbe2 - shifts["vbe2"], point

    # Only crossings from positive to negative are operating points, and the
    # highest is the running core. A positive offset adds a crossing the
    # other way near zero current, which is the stalled core.
    residuals = [balance(current)[0] for current in SCAN_CURRENTS]
    crossings = [index for index in range(len(residuals) - 1) if residuals[index] > 0 >= residuals[index + 1]]
    if not crossings:
        raise ModelError(
            f"no operating point is bracketed between {SCAN_CURRENTS[0]:g} and {SCAN_CURRENTS[-1]:g} A")
    index = crossings[-1]
    i1 = brentq(lambda current: balance(current)[0], SCAN_CURRENTS[index], SCAN_CURRENTS[index + 1],
                xtol=1e-22, rtol=4 * np.finfo(float).eps, maxiter=200)
    return balance(i1)[1]


def operating_point(params, temp_c, design=DESIGN, errors=ERRORS, shifts=None):
    terms = _terms(errors)
    shifts = _shift_table(shifts)
    temp_c = float(temp_c)
    amplifier = params.amplifier

    # error terms
    diode = _Diode(params.npn_unit, temp_c, "beta" in terms)
    unit = _Resistor(params.rppd_unit, temp_c if "resistor_tc" in terms else T_REFERENCE_C)
    offset = shifts["offset"]
    if "offset" in terms:
        offset += _at(amplifier.temps_c, amplifier.offset_v, temp_c, "amplifier")
    inverse_gain = vref_m = 0.0
    if "gain" in terms:
        inverse_gain = 1 / _at(amplifier.temps_c, amplifier.gain, temp_c, "amplifier")
        vref_m = _at(amplifier.temps_c, amplifier.vref_v, temp_c, "amplifier")
    load = 0.0
    if "vc2_load" in terms:
        load = _at(params.vc2_load.temps_c, params.vc2_load.current_a, temp_c, "vc2_load")

    # resistors settle on their own currents
    units = design.resistor_units()
    currents = dict.fromkeys(units, unit.current_low)
    for _ in range(SETTLE_LIMIT):
        ohms = {name: units[name] * unit(currents[name]) for name in units}
        point = _solve_core(ohms, diode, design, offset, inverse_gain, vref_m, load, shifts)
        currents = {"ra1": point.i1, "ra2": point.i2, "r3": point.i2, "r4": point.i_r4, "r5": point.i_r5}
        if all(abs(units[name] * unit(currents[name]) - ohms[name]) <= SETTLE_TOLERANCE * ohms[name]
               for name in units):
            break
    else:
        raise ModelError(f"the resistor currents do not settle at {temp_c:g} C")

    diode.check(point.i1 / design.q1_units, "Q1")
    diode.check((point.i2 - load) / design.q2_units, "Q2")
    return point


def vref_curve(params, temps_c, design=DESIGN, errors=ERRORS):
    return np.array([operating_point(params, temp_c, design, errors).vref for temp_c in temps_c])


# ERRORS AND SENSITIVITIES

def error_budget(params, temp_c, design=DESIGN):
    """vref with every term minus vref without each one, in V."""
    full = operating_point(params, temp_c, design).vref
    budget = {}
    for term in ERRORS:
        others = tuple(other for other in ERRORS if other != term)
        budget[term] = full - operating_point(params, temp_c, design, others).vref
    return budget


def sensitivities(params, temp_c, design=DESIGN, output="vref"):
    """d output / d shift of every series source, by central difference."""
    gains = {}
    for name in SHIFTS:
        up = getattr(operating_point(params, temp_c, design, shifts={name: SHIFT_STEP}), output)
        down = getattr(operating_point(params, temp_c, design, shifts={name: -SHIFT_STEP}), output)
        gains[name] = (up - down) / (2 * SHIFT_STEP)
    return gains


# NOISE AND MISMATCH

def _root_sum(parts):
    return math.sqrt(sum(value ** 2 for value in parts.values()))


def noise_density(params, design=DESIGN):
    """Output noise at the corner's own temperature and noise frequency, in V/rtHz."""
    gains = sensitivities(params, params.temp_c, design)
    noise = params.noise
    units = design.resistor_units()

    # units in series add their powers, units in parallel divide the voltage
    parts = {
        "amplifier": abs(gains["offset"]) * noise.amplifier_in_v,
        "q1": abs(gains["vbe1"]) * noise.npn_unit_v["q1"] / math.sqrt(design.q1_units),
        "q2": abs(gains["vbe2"]) * noise.npn_unit_v["q2"] / math.sqrt(design.q2_units),
    }
    for name in RESISTORS:
        parts[name] = abs(gains[name]) * noise.rppd_unit_v[name] * math.sqrt(units[name])
    return _root_sum(parts), parts


def sigma_vref(params, temp_c, design=DESIGN):
    """One sigma of vref under mismatch, in V."""
    return sigma(params, temp_c, design, "vref")


def sigma(params, temp_c, design=DESIGN, output="vref"):
    """One sigma of a node of the core (vref, vbg, vc2) under mismatch, in V."""
    gains = sensitivities(params, temp_c, design, output)
    point = operating_point(params, temp_c, design)
    mismatch = params.mismatch
    units = design.resistor_units()
    drops = {"ra1": point.vbg - point.va, "ra2": point.vbg - point.vb, "r3": point.vb - point.vc2,
             "r4": point.vref - point.vbg, "r5": point.vbg}

    parts = {
        "amplifier": abs(gains["offset"]) * mismatch.offset_v,
        "q1": abs(gains["vbe1"]) * point.nvt1 * mismatch.npn_area / math.sqrt(design.q1_units),
        "q2": abs(gains["vbe2"]) * point.nvt2 * mismatch.npn_area / math.sqrt(design.q2_units),
    }
    for name in RESISTORS:
        parts[name] = abs(gains[name]) * drops[name] * mismatch.rppd_unit / math.sqrt(units[name])
    return _root_sum(parts), parts
