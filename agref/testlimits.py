import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agref import model

TEST_TEMP_C = 27.0
TEMP_TOLERANCE_C = 2.0  # the handler's hold on the die temperature
PAD_BUDGET_V = 1e-3  # the pad reads within 1 mV of its node (vbe_at_pad)
SIGMAS = 4.0
VREF_RANGE_V = (1.164, 1.236)  # vout_corners, at every temperature
CORNERS = ("tt", "slow_cold", "fast_hot")
RANGE_C = (-40.0, 85.0)
QUANTITIES = ("vbe", "ptat", "vref")


@dataclass(frozen=True)
class Limit:
    name: str
    nominal_v: float  # typical corner at the test temperature
    sigma_v: float  # mismatch, typical corner
    expected_low_v: float  # process corners, four sigma
    expected_high_v: float
    slope_v_per_c: float
    guard_v: float
    low_v: float
    high_v: float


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
        if self.vptat.shape != self.vptat_temps.shape or self.vptat_samples.size < 2:
            raise LimitError(f"{where}: PTAT table and samples are incomplete")

    def value(self, quantity, temp_c):
        if quantity == "ptat":
            if not self.vptat_temps[0] <= temp_c <= self.vptat_temps[-1]:
                raise LimitError(f"{temp_c:g} C is outside the PTAT table of {self.name}")
            return float(np.interp(temp_c, self.vptat_temps, self.vptat))
        point = model.operating_point(self.params, temp_c)
        return point.vc2 if quantity == "vbe" else point.vref

    def sigma(self, quantity, temp_c):
        if quantity == "ptat":
            return float(np.std(self.vptat_samples, ddof=1))
        total, _ = model.sigma(self.params, temp_c, output="vc2" if quantity == "vbe" else "vref")
        return total

    def slope(self, quantity, temp_c, step=1.0):
        return (self.value(quantity, temp_c + step) - self.value(quantity, temp_c - step)) / (2 * step)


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
            corners[name] = Corner(name, corner, f"{path}, corner '{name}'")
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise LimitError(f"no parameters for corner {', '.join(missing)}")
    return corners


# LIMITS

def limits(corners, temp_c=TEST_TEMP_C):
    typical = corners["tt"]
    result = {}
    for quantity in QUANTITIES:
        values = [corners[name].value(quantity, temp_c) for name in CORNERS]
        sigma = typical.sigma(quantity, temp_c)
        slope = typical.slope(quantity, temp_c)
        guard = PAD_BUDGET_V + TEMP_TOLERANCE_C * abs(slope)
        expected_low = min(values) - SIGMAS * sigma
        expected_high = max(values) + SIGMAS * sigma

        if quantity == "vref":
            # the window keeps every passing part inside the output range at
            # every temperature, so it is the range less the model's drift
            drift_up, drift_down = vref_drift(corners, temp_c)
            low = VREF_RANGE_V[0] + drift_down + guard
            high = VREF_RANGE_V[1] - drift_up - guard
        else:
            # a wrong VBE or PTAT voltage marks a broken core, so these limits
            # only widen the expected spread by the measurement's own error
            low = expected_low - guard
            high = expected_high + guard
        if low >= high:
            raise LimitError(f"{quantity}: no test window is left ({low:.4f} to {high:.4f} V)")
        result[quantity] = Limit(quantity, values[0], sigma, expected_low, expected_high, slope, guard, low, high)
    return result


def vref_drift(corners, temp_c, points=26):
    """Largest rise and fall of vref from temp_c over the temperature range, any corner."""
    temps = np.linspace(*RANGE_C, points)
    rise = fall = 0.0
    for corner in corners.values():
        curve = model.vref_curve(corner.params, temps)
        at_test = model.vref_curve(corner.params, [temp_c])[0]
        rise = max(rise, float(np.max(curve - at_test)))
        fall = max(fall, float(np.max(at_test - curve)))
    return rise, fall


# REPORT

NAMES = {"vbe": "VBE (vc2, code 01)", "ptat": "PTAT (vptat, code 10)", "vref": "vref (code 11)"}


def table(result, source):
    lines = [f"Generated by agref/testlimits.py from {source}. Do not edit.", "",
             f"Test temperature {TEST_TEMP_C:g} C (held within {TEMP_TOLERANCE_C:g} C), "
             f"pad error budget {PAD_BUDGET_V * 1e3:g} mV, spread {SIGMAS:g} sigma.", "",
             "| Pad source | Typical (V) | Sigma (mV) | Expected (V) | Slope (mV/C) | Guard band (mV) "
             "| Low limit (V) | High limit (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        limit = result[quantity]
        lines.append(
            f"| {NAMES[quantity]} | {limit.nominal_v:.4f} | {limit.sigma_v * 1e3:.2f} "
            f"| {limit.expected_low_v:.4f} to {limit.expected_high_v:.4f} | {limit.slope_v_per_c * 1e3:+.3f} "
            f"| {limit.guard_v * 1e3:.2f} | {limit.low_v:.4f} | {limit.high_v:.4f} |")
    vref = result["vref"]
    above = (vref.high_v - (vref.expected_high_v - SIGMAS * vref.sigma_v)) / vref.sigma_v
    below = ((vref.expected_low_v + SIGMAS * vref.sigma_v) - vref.low_v) / vref.sigma_v
    lines += ["", f"The vref window leaves {above:.1f} sigma above the highest corner and {below:.1f} sigma "
              "below the lowest, at the test temperature."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) < 3 or arguments[0] != "--source":
        print("usage: python3 -m agref.testlimits --source 'RUN' PARAMETERS.json ...")
        return 1
    try:
        result = limits(read_corners(arguments[2:]))
    except (LimitError, model.ModelError) as error:
        print(f"ERROR: {error}")
        return 1
    print(table(result, arguments[1]), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
