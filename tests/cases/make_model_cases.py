import json
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN_OVER_Q = 8.617333262e-5
ELECTRON = 1.602176634e-19
KELVIN = 273.15
T_NOMINAL = 300.15
GAP_V = 1.01  # vbe falls about 1.44 mV/C at 0.625 uA a unit, as in the design review

TEMPS = [-40.0, -10.0, 27.0, 55.0, 85.0]
VBE = np.round(np.arange(0.40, 0.9001, 0.02), 3)
CURRENTS = [5e-6, 30e-6]

# temperature, saturation current, beta and rppd unit at 27 C, amplifier offset
CORNERS = {
    "tt": (27.0, 5.6e-18, 100.0, 1830.0, 62e-6),
    "slow_cold": (-40.0, 4.5e-18, 70.0, 2010.0, 80e-6),
    "fast_hot": (85.0, 6.7e-18, 140.0, 1650.0, 45e-6),
}


def rounded(values):
    return np.vectorize(lambda value: float(f"{value:.9g}"))(np.asarray(values, dtype=float)).tolist()


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def saturation(is_27, temp_c):
    kelvin = temp_c + KELVIN
    return is_27 * (kelvin / T_NOMINAL) ** 3 * math.exp(GAP_V / BOLTZMANN_OVER_Q * (1 / T_NOMINAL - 1 / kelvin))


def beta(beta_27, temp_c):
    return beta_27 * ((temp_c + KELVIN) / T_NOMINAL) ** 1.5


def rppd(ohm_27, temp_c, current):
    # a weak rise with current stands in for self-heating
    return ohm_27 * (1 - 1.5e-4 * (temp_c - 27) + 4e-7 * (temp_c - 27) ** 2) * (1 + 20 * current)


def corner(temp_c, is_27, beta_27, ohm_27, offset_v):
    ic = [[saturation(is_27, t) * math.exp(v / thermal_voltage(t)) for v in VBE] for t in TEMPS]
    ib = [[value / beta(beta_27, t) for value in row] for t, row in zip(TEMPS, ic)]

    # shot noise of one unit fed from a current source, at Q1's and Q2's unit currents
    branch = thermal_voltage(temp_c) * math.log(8) / (3 * ohm_27)
    unit_noise = {name: thermal_voltage(temp_c) * math.sqrt(2 * ELECTRON / (branch / units))
                  for name, units in (("q1", 16), ("q2", 128))}
    resistor_noise = math.sqrt(4 * BOLTZMANN_OVER_Q * ELECTRON * (temp_c + KELVIN) * ohm_27)

    return {
        "temp_c": temp_c,
        "npn_unit": {"temps_c": TEMPS, "vbe_v": VBE.tolist(), "ic_a": rounded(ic), "ib_a": rounded(ib)},
        "rppd_unit": {"temps_c": TEMPS, "current_a": CURRENTS,
                      "ohm": rounded([[rppd(ohm_27, t, i) for i in CURRENTS] for t in TEMPS])},
        "amplifier": {"temps_c": TEMPS, "offset_v": [offset_v] * len(TEMPS),
                      "vref_v": [1.1995] * len(TEMPS), "gain": [2400.0, 2450.0, 2380.0, 2300.0, 2200.0]},
        "vc2_load": {"temps_c": TEMPS, "current_a": rounded([12.5e-6 / beta(beta_27, t) for t in TEMPS])},
        "noise": {"freq_hz": 10000, "amplifier_in_v": 14e-9,
                  "npn_unit_v": {name: float(f"{value:.6g}") for name, value in unit_noise.items()},
                  "rppd_unit_v": dict.fromkeys(("ra1", "ra2", "r3", "r4", "r5"), float(f"{resistor_noise:.6g}"))},
        "mismatch": {"npn_area": 0.1, "rppd_unit": 0.005, "offset_v": 0.6e-3},
    }


cases = {name: corner(*values) for name, values in CORNERS.items()}
(HERE / "model_corners.json").write_text(json.dumps(cases, indent=1) + "\n")
