import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agref import model
from agref.model_bench import printed

TEST_TEMP_C = 27.0
TEMP_TOLERANCE_C = 2.0  # the handler's hold on the die temperature
RANGE_C = (-40.0, 85.0)
KELVIN = 273.15
PAD_BUDGET_V = 1e-3  # settling and the path's own error, the pad rows
SIGMAS = 4.0
VREF_RANGE_V = (1.164, 1.236)  # vout_corners, at every temperature
CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSED = ("hbt_wcs_res_bcs", "hbt_bcs_res_wcs")
QUANTITIES = ("vbe", "ptat", "vref")
RISO_OHM = {"vbe": 200e3, "ptat": 200e3, "vref": 300e3}
LEAST_SAMPLES = 2

# Mismatch terms of the model that move the core's PTAT voltage, so their
# share of the error scales with absolute temperature. The amplifier's
# offset, R4 and R5 give a share that holds over temperature.
PROPORTIONAL_PARTS = ("q1", "q2", "ra1", "ra2", "r3")


# TESTER INSTRUMENTS

@dataclass(frozen=True)
class Meter:
    input_ohm: float = 1e9  # least input resistance
    input_tolerance: float = 0.05  # of its calibrated input resistance
    leakage_a: float = 50e-12
    reading_error: float = 1e-4
    offset_v: float = 50e-6


@dataclass(frozen=True)
class Ammeter:
    reading_error: float = 2e-3
    offset_a: float = 0.2e-6


METER = Meter()
AMMETER = Ammeter()


# RESULTS

@dataclass(frozen=True)
class Guard:
    pad_v: float
    meter_v: float
    divider_v: float
    leakage_v: float
    temperature_v: float

    @property
    def total_v(self):
        return self.pad_v + self.meter_v + self.divider_v + self.leakage_v + self.temperature_v


@dataclass(frozen=True)
class Limit:
    name: str
    nominal_v: float  # typical corner at the test temperature
    sigma_v: float  # mismatch, typical corner
    proportional_v: float  # the share of sigma that scales with absolute temperature
    expected_low_v: float  # every corner, four sigma
    expected_high_v: float
    slope_v_per_c: float  # steepest corner
    guard: Guard
    low_v: float
    high_v: float


@dataclass(frozen=True)
class CurrentLimit:
    corner_a: dict
    sigma_a: float
    samples: int
    expected_low_a: float
    expected_high_a: float
    guard_a: float
    low_a: float
    high_a: float


class LimitError(ValueError):
    pass


# PAD VALUES FROM THE MODEL

class Corner:
    def __init__(self, name, data, where):
        self.name = name
        self.params = model.parameters_from_dict(data, where=where)
        try:
            self.vptat_temps = np.asarray(data["vptat"]["temps_c"], dtype=float)
            self.vptat = np.asarray(data["vptat"]["volts"], dtype=float)
            self.vptat_samples = np.asarray(data["samples"]["vptat_v"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise LimitError(f"{where}: no usable PTAT data ({error})") from None
        if self.vptat.shape != self.vptat_temps.shape or self.vptat_samples.ndim != 1:
            raise LimitError(f"{where}: PTAT table and samples are incomplete")
        if self.vptat_samples.size < LEAST_SAMPLES or not np.all(np.isfinite(self.vptat_samples)):
            raise LimitError(f"{where}: fewer than {LEAST_SAMPLES} usable whole-circuit PTAT samples")

    def value(self, quantity, temp_c):
        if quantity == "ptat":
            if not self.vptat_temps[0] <= temp_c <= self.vptat_temps[-1]:
                raise LimitError(f"{temp_c:g} C is outside the PTAT table of {self.name}")
            return float(np.interp(temp_c, self.vptat_temps, self.vptat))
        point = model.operating_point(self.params, temp_c)
        return point.vc2 if quantity == "vbe" else point.vref

    def sigma(self, quantity):
        """One sigma at the test temperature and its share that scales with absolute temperature."""
        if quantity == "ptat":
            # vptat is the core current in rppd, so every share of its error is PTAT
            total = float(np.std(self.vptat_samples, ddof=1))
            return total, total
        total, parts = model.sigma(self.params, TEST_TEMP_C, output="vc2" if quantity == "vbe" else "vref")
        proportional = float(np.sqrt(sum(parts[name] ** 2 for name in PROPORTIONAL_PARTS)))
        return total, proportional

    def slope(self, quantity, temp_c, step=1.0):
        return (self.value(quantity, temp_c + step) - self.value(quantity, temp_c - step)) / (2 * step)

    def rppd_ohm(self, temp_c):
        unit = self.params.rppd_unit
        return float(np.interp(temp_c, unit.temps_c, unit.ohm[:, 0]))


def read_corners(paths):
    corners = {}
    for path in paths:
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LimitError(f"cannot read {path}: {error}") from None
        if not isinstance(data, dict):
            raise LimitError(f"{path}: expected an object keyed by corner name")
        for name, corner in data.items():
            where = f"{path}, corner '{name}'"
            corners[name] = Corner(name, corner, where)
            crossed = corner.get("crossed") if isinstance(corner, dict) else None
            for cross in CROSSED:
                if not isinstance(crossed, dict) or not isinstance(crossed.get(cross), dict):
                    raise LimitError(f"{where}: no unit tables of the crossed corner {cross}")
                tables = {key: crossed[cross].get(key) for key in ("npn_unit", "rppd_unit")}
                corners[f"{name} {cross}"] = Corner(f"{name} {cross}", dict(corner, **tables),
                                                    f"{where}, crossed {cross}")
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise LimitError(f"no parameters for corner {', '.join(missing)}")
    return corners


# SUPPLY CURRENT FROM THE STARTUP BENCH

def startup_current(folder):
    log = Path(folder) / "run.log"
    try:
        values = printed(log.read_text())
    except OSError as error:
        raise LimitError(f"cannot read {log}: {error.strerror or error}") from None
    if "idd_ua" not in values or not np.isfinite(values["idd_ua"]):
        raise LimitError(f"{log} holds no idd_ua")
    return values["idd_ua"] * 1e-6


def read_supply(folder):
    folder = Path(folder)
    corner_a = {name: startup_current(folder / name) for name in CORNERS}
    samples = [startup_current(path) for path in sorted(folder.glob("tt_sample_*"))]
    if len(samples) < LEAST_SAMPLES:
        raise LimitError(f"{folder} holds {len(samples)} mismatch samples at tt, at least {LEAST_SAMPLES} are needed")
    return corner_a, samples


def supply_limit(corner_a, samples_a, ammeter=AMMETER):
    sigma = float(np.std(samples_a, ddof=1))
    expected_low = min(corner_a.values()) - SIGMAS * sigma
    expected_high = max(corner_a.values()) + SIGMAS * sigma
    guard = ammeter.reading_error * expected_high + ammeter.offset_a
    return CurrentLimit(dict(corner_a), sigma, len(samples_a), expected_low, expected_high, guard,
                        expected_low - guard, expected_high + guard)


# LIMITS

def kelvin(temp_c):
    return temp_c + KELVIN


def riso_spread(corners):
    """Largest relative change of an rppd unit from the typical corner at 27 C, held temperatures."""
    reference = corners["tt"].rppd_ohm(TEST_TEMP_C)
    temps = (TEST_TEMP_C - TEMP_TOLERANCE_C, TEST_TEMP_C + TEMP_TOLERANCE_C)
    return max(abs(corner.rppd_ohm(temp_c) / reference - 1) for corner in corners.values() for temp_c in temps)


def guard_band(quantity, node_v, slope, proportional, spread, meter=METER):
    riso = RISO_OHM[quantity]
    # the reading is corrected by (riso + rmeter) / rmeter, so only the
    # uncertainty of both resistors is left
    return Guard(
        pad_v=PAD_BUDGET_V,
        meter_v=meter.reading_error * node_v + meter.offset_v,
        divider_v=node_v * riso / meter.input_ohm * (spread + meter.input_tolerance),
        leakage_v=meter.leakage_a * riso * (1 + spread),
        temperature_v=TEMP_TOLERANCE_C * (abs(slope) + SIGMAS * proportional / kelvin(TEST_TEMP_C)),
    )


def vref_bounds(corners, proportional, guard_v):
    """Window on vref at the test temperature that keeps a part in range at each end."""
    low, high = VREF_RANGE_V
    bounds = {TEST_TEMP_C: (low + guard_v, high - guard_v)}
    for temp_c in RANGE_C:
        shift = abs(kelvin(temp_c) / kelvin(TEST_TEMP_C) - 1) * SIGMAS * proportional
        drifts = [corner.value("vref", temp_c) - corner.value("vref", TEST_TEMP_C) for corner in corners.values()]
        bounds[temp_c] = (low - min(drifts) + shift + guard_v, high - max(drifts) - shift - guard_v)
    return bounds


def limits(corners, meter=METER):
    typical = corners["tt"]
    spread = riso_spread(corners)
    result = {}
    for quantity in QUANTITIES:
        values = [corner.value(quantity, TEST_TEMP_C) for corner in corners.values()]
        sigma, proportional = typical.sigma(quantity)
        slope = max((corner.slope(quantity, TEST_TEMP_C) for corner in corners.values()), key=abs)
        expected_low = min(values) - SIGMAS * sigma
        expected_high = max(values) + SIGMAS * sigma
        guard = guard_band(quantity, expected_high, slope, proportional, spread, meter)

        if quantity == "vref":
            bounds = vref_bounds(corners, proportional, guard.total_v)
            low = max(bound[0] for bound in bounds.values())
            high = min(bound[1] for bound in bounds.values())
        else:
            # a wrong VBE or PTAT voltage marks a broken core, so these limits
            # only widen the expected spread by the measurement's own error
            low = expected_low - guard.total_v
            high = expected_high + guard.total_v
        if low >= high:
            raise LimitError(f"{quantity}: no test window is left ({low:.4f} to {high:.4f} V)")
        result[quantity] = Limit(quantity, typical.value(quantity, TEST_TEMP_C), sigma, proportional,
                                 expected_low, expected_high, slope, guard, low, high)
    return result


# REPORT

NAMES = {"vbe": "VBE (vc2, code 01)", "ptat": "PTAT (vptat, code 10)", "vref": "vref (code 11)"}


def table(corners, result, supply, source, meter=METER):
    mv = 1e3
    lines = [f"Generated by agref/testlimits.py from {source}. Do not edit.", "",
             f"Test temperature {TEST_TEMP_C:g} C (held within {TEMP_TOLERANCE_C:g} C), vdd 3.3 V, "
             f"spread {SIGMAS:g} sigma of mismatch at tt.", "",
             "## Pad limits", "",
             "| Pad source | Typical (V) | Sigma (mV) | PTAT share (mV) | Expected (V) | Slope (mV/C) "
             "| Guard band (mV) | Low limit (V) | High limit (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        limit = result[quantity]
        lines.append(
            f"| {NAMES[quantity]} | {limit.nominal_v:.4f} | {limit.sigma_v * mv:.2f} | {limit.proportional_v * mv:.2f} "
            f"| {limit.expected_low_v:.4f} to {limit.expected_high_v:.4f} | {limit.slope_v_per_c * mv:+.3f} "
            f"| {limit.guard.total_v * mv:.2f} | {limit.low_v:.4f} | {limit.high_v:.4f} |")

    lines += ["", "The limits apply to the reading after the divider correction "
              f"vnode = vpad (Riso + Rmeter) / Rmeter, with Rmeter the meter's calibrated input resistance.",
              "", "## Guard bands", "",
              f"The rppd units move by at most {riso_spread(corners) * 100:.1f} % from the typical corner "
              "at 27 C over the corners and the held temperature, and Riso is taken to move alike.", "",
              "| Pad source | Pad budget (mV) | Meter accuracy (mV) | Divider (mV) | Leakage (mV) "
              "| Temperature (mV) | Total (mV) |", "|---|---|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        guard = result[quantity].guard
        lines.append(f"| {NAMES[quantity]} | {guard.pad_v * mv:.3f} | {guard.meter_v * mv:.3f} "
                     f"| {guard.divider_v * mv:.3f} | {guard.leakage_v * mv:.3f} | {guard.temperature_v * mv:.3f} "
                     f"| {guard.total_v * mv:.3f} |")

    vref = result["vref"]
    bounds = vref_bounds(corners, vref.proportional_v, vref.guard.total_v)
    lines += ["", "## vref window", "",
              "A part's PTAT share is held within four sigma and scaled by absolute temperature from 27 C. "
              "Each temperature gives the window that keeps every corner inside "
              f"{VREF_RANGE_V[0]:g} to {VREF_RANGE_V[1]:g} V there, and the limits are the narrowest.", "",
              "| Temperature (C) | Low bound (V) | High bound (V) |", "|---|---|---|"]
    for temp_c in (RANGE_C[0], TEST_TEMP_C, RANGE_C[1]):
        lines.append(f"| {temp_c:g} | {bounds[temp_c][0]:.4f} | {bounds[temp_c][1]:.4f} |")
    above = (vref.high_v - (vref.expected_high_v - SIGMAS * vref.sigma_v)) / vref.sigma_v
    below = ((vref.expected_low_v + SIGMAS * vref.sigma_v) - vref.low_v) / vref.sigma_v
    lines += ["", f"The window leaves {above:.1f} sigma above the highest corner and {below:.1f} sigma "
              "below the lowest, at the test temperature."]

    lines += ["", "## Corners", "",
              "| Corner | VBE (V) | PTAT (V) | vref (V) |", "|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | " + " | ".join(f"{corner.value(quantity, TEST_TEMP_C):.4f}"
                                                for quantity in QUANTITIES) + " |")
    lines += ["", "The crossed corners take the npn unit at one end of its range and the rppd unit at the other, "
              "with the rest of their run's parameters. They keep their run's PTAT table, because vptat is the "
              "core current in rppd and the resistor corner cancels in it."]

    ua = 1e6
    lines += ["", "## Supply current", "",
              "| Figure | uA |", "|---|---|"]
    lines += [f"| startup idd_ua at {name} | {value * ua:.1f} |" for name, value in supply.corner_a.items()]
    lines += [f"| Sigma of {supply.samples} samples at tt | {supply.sigma_a * ua:.2f} |",
              f"| Expected | {supply.expected_low_a * ua:.1f} to {supply.expected_high_a * ua:.1f} |",
              f"| Guard band | {supply.guard_a * ua:.2f} |",
              f"| Low limit | {supply.low_a * ua:.1f} |",
              f"| High limit | {supply.high_a * ua:.1f} |"]
    return "\n".join(lines) + "\n"


USAGE = "usage: python3 -m agref.testlimits --source 'RUN' --startup STARTUP_FOLDER PARAMETERS.json ..."


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) < 5 or arguments[0] != "--source" or arguments[2] != "--startup":
        print(USAGE)
        return 1
    try:
        corners = read_corners(arguments[4:])
        result = limits(corners)
        supply = supply_limit(*read_supply(arguments[3]))
    except (LimitError, model.ModelError) as error:
        print(f"ERROR: {error}")
        return 1
    print(table(corners, result, supply, arguments[1]), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
