import copy
import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from agref.model import (  # noqa: E402
    DESIGN, ERRORS, Design, ModelError, error_budget, load_parameters, noise_density, operating_point,
    parameters_from_dict, sensitivities, sigma_vref, vref_curve)

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
SATURATION_27 = 5.6e-18  # A, one npn unit
GAP_V = 1.12
UNIT_OHM = 1830.0
TEMPS = [-40.0, 27.0, 85.0]
VBE = np.linspace(0.3, 1.0, 71)
RESISTORS = ("ra1", "ra2", "r3", "r4", "r5")
UV = 1e-6


# IDEAL CORE

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def saturation(temp_c):
    kelvin = temp_c + KELVIN
    return SATURATION_27 * (kelvin / 300.15) ** 3 * math.exp(GAP_V / BOLTZMANN_OVER_Q * (1 / 300.15 - 1 / kelvin))


def ideal_corner(beta=1e12):
    """Exponential npn units, flat resistors, no offset, no load and a gain of 1e15."""
    ic = [[saturation(t) * math.exp(v / thermal_voltage(t)) for v in VBE] for t in TEMPS]
    flat = [0.0] * len(TEMPS)
    return {
        "temp_c": 27.0,
        "npn_unit": {"temps_c": list(TEMPS), "vbe_v": VBE.tolist(), "ic_a": ic,
                     "ib_a": [[value / beta for value in row] for row in ic]},
        "rppd_unit": {"temps_c": list(TEMPS), "current_a": [5e-6, 30e-6],
                      "ohm": [[UNIT_OHM, UNIT_OHM] for _ in TEMPS]},
        "amplifier": {"temps_c": list(TEMPS), "offset_v": list(flat), "vref_v": [1.2] * len(TEMPS),
                      "gain": [1e15] * len(TEMPS)},
        "vc2_load": {"temps_c": list(TEMPS), "current_a": list(flat)},
        "noise": {"freq_hz": 10000, "amplifier_in_v": 0.0, "npn_unit_v": {"q1": 0.0, "q2": 0.0},
                  "rppd_unit_v": dict.fromkeys(RESISTORS, 0.0)},
        "mismatch": {"npn_area": 0.0, "rppd_unit": 0.0, "offset_v": 0.0},
    }


def ideal(change=None, **options):
    data = ideal_corner(**options)
    if change:
        change(data)
    return parameters_from_dict(data, where="ideal")


def hand_core(design=DESIGN, temp_c=27.0, unit_ohm=UNIT_OHM):
    nvt = thermal_voltage(temp_c)
    ra, r3, r4, r5 = (units * unit_ohm for units in
                      (design.ra_units, design.r3_units, design.r4_units, design.r5_units))
    delta_vbe = nvt * math.log(design.q2_units / design.q1_units)
    current = delta_vbe / r3
    vbe1 = nvt * math.log(current / (design.q1_units * saturation(temp_c)))
    m = 1 + r4 / r5
    vref = m * (vbe1 + ra / r3 * delta_vbe) + 2 * r4 / r3 * delta_vbe
    return SimpleNamespace(nvt=nvt, current=current, vbe1=vbe1, vref=vref, m=m, ra=ra, r3=r3, r4=r4, r5=r5,
                           re=nvt / current)


def hand_gains(core):
    """Small-signal d vref / d source of the ideal core, each diode taken as re = nVT / I."""
    ra, r3, r4, r5, re, m = core.ra, core.r3, core.r4, core.r5, core.re, core.m

    # The loop gives va - vb = beta vref, so an offset vos needs vref = vos / beta.
    # vref reaches vbg through R4 against R5 and the two arms, and vbg reaches
    # va and vb through the arms' dividers.
    arms = 1 / (1 / r5 + 1 / (ra + re) + 1 / (ra + r3 + re))
    beta = arms / (r4 + arms) * (re / (ra + re) - (r3 + re) / (ra + r3 + re))

    # A source v in Ra1 makes I2 Ra = I1 Ra + v, and delta VBE = I2 R3 gives
    # re (dI1 - dI2) = R3 dI2. A source in Ra2 is the same with v negated
    # and without the direct step in vbg.
    di1_ra1 = -(re + r3) / (ra * r3)
    di2_ra1 = -re / (ra * r3)
    di1_ra2 = (re + r3) / (ra * r3)
    di2_ra2 = re / (ra * r3)

    # A source in series with Q1 adds to delta VBE, so I moves by v / R3 and
    # vref = M (VBE1 + Ra I) + 2 R4 I follows. Q2 and R3 share one path.
    series_q2 = -(m * (ra + re) + 2 * r4) / r3
    return {
        "offset": 1 / beta,
        "vbe1": m * (ra + r3 + re) / r3 + 2 * r4 / r3,
        "vbe2": series_q2,
        "ra1": m * ((re + ra) * di1_ra1 + 1) + r4 * (di1_ra1 + di2_ra1),
        "ra2": m * (re + ra) * di1_ra2 + r4 * (di1_ra2 + di2_ra2),
        "r3": series_q2,
        "r4": 1.0,
        "r5": -r4 / r5,
    }


# IDEAL CORE KNOWN ANSWERS

DESIGNS = [
    DESIGN,
    Design(r3_units=4),
    Design(q2_units=64),
    Design(q1_units=8),
    Design(ra_units=8, r4_units=6, r5_units=40),
]


@pytest.mark.parametrize("design", DESIGNS)
def test_ideal_core_matches_hand_formula(design):
    core = hand_core(design)
    point = operating_point(ideal(), 27.0, design, errors=())
    assert point.vref == pytest.approx(core.vref, abs=UV)
    assert point.i1 == pytest.approx(core.current, rel=1e-9)
    assert point.i2 == pytest.approx(core.current, rel=1e-9)
    assert point.vbe1 == pytest.approx(core.vbe1, abs=UV)
    assert point.vbg == pytest.approx(core.vbe1 + core.ra * core.current, abs=UV)
    assert point.va == pytest.approx(point.vb, abs=1e-12)
    assert point.i_r5 == pytest.approx(point.vbg / core.r5, rel=1e-12)
    assert point.i_r4 == pytest.approx(2 * core.current + point.i_r5, rel=1e-12)
    assert point.nvt1 == pytest.approx(core.nvt, rel=1e-6)
    assert point.nvt2 == pytest.approx(core.nvt, rel=1e-6)


def test_ideal_core_with_every_term_on():
    point = operating_point(ideal(), 27.0, errors=ERRORS)
    assert point.vref == pytest.approx(hand_core().vref, abs=UV)


def test_nominal_core_figures():
    # 1830 ohm units give 9.8 uA a branch and a feedback factor of 0.082
    point = operating_point(ideal(), 27.0)
    assert point.i1 == pytest.approx(9.8e-6, rel=0.01)
    assert abs(hand_gains(hand_core())["offset"]) == pytest.approx(12.2, rel=0.01)


@pytest.mark.parametrize(
    "design, ratio",
    [
        (Design(r3_units=4), 3 / 4),
        (Design(q2_units=64), math.log(4) / math.log(8)),
        (Design(ra_units=8, r4_units=6, r5_units=40), 1.0),
    ],
)
def test_branch_current_follows_unit_counts(design, ratio):
    nominal = operating_point(ideal(), 27.0, errors=())
    changed = operating_point(ideal(), 27.0, design, errors=())
    assert changed.i1 / nominal.i1 == pytest.approx(ratio, rel=1e-9)


def test_r4_and_r5_set_the_gain_of_vbg():
    # with the branch current fixed, vref - 2 R4 I = (1 + R4 / R5) vbg
    for design in (DESIGN, Design(r4_units=6, r5_units=40)):
        core = hand_core(design)
        point = operating_point(ideal(), 27.0, design, errors=())
        assert (point.vref - 2 * core.r4 * point.i1) / point.vbg == pytest.approx(core.m, rel=1e-9)


# ERROR TERMS

def test_offset_moves_vref_by_minus_the_noise_gain():
    # S_offset = 1 / beta from hand_gains, -12.18 for the ideal core, so
    # +1 mV of offset pulls vref down by about 12.2 mV
    gain = hand_gains(hand_core())["offset"]
    assert gain == pytest.approx(-12.18, abs=0.01)

    def offset(data):
        data["amplifier"]["offset_v"] = [1e-3] * len(TEMPS)

    budget = error_budget(ideal(offset), 27.0)
    assert budget["offset"] / 1e-3 == pytest.approx(gain, rel=0.01)
    assert sensitivities(ideal(), 27.0)["offset"] == pytest.approx(gain, rel=1e-4)


def test_offset_never_returns_the_stalled_core():
    # 5 mV of offset adds a crossing near zero current, where va runs down
    # with ln I1 while vb keeps 5 mV below it. The running core loses
    # vos (Ra + re + R3) / (R3 Ra) of its current, about 1.4 uA.
    def offset(data):
        data["amplifier"]["offset_v"] = [5e-3] * len(TEMPS)

    core = hand_core()
    point = operating_point(ideal(offset), 27.0)
    loss = 5e-3 * (core.ra + core.re + core.r3) / (core.r3 * core.ra)
    assert point.i1 == pytest.approx(core.current - loss, rel=0.02)
    assert point.va - point.vb == pytest.approx(5e-3, abs=1e-9)
    assert point.vref - core.vref == pytest.approx(5e-3 * hand_gains(core)["offset"], rel=0.05)


def hand_load_vref(load, design=DESIGN):
    """Ideal core with load drawn from vc2, I R3 = nVT ln(k2 I / (k1 (I - load)))."""
    core = hand_core(design)
    current = core.current
    for _ in range(200):
        current = core.nvt * math.log(design.q2_units * current / (design.q1_units * (current - load))) / core.r3
    vbe1 = core.nvt * math.log(current / (design.q1_units * saturation(27.0)))
    return core.m * (vbe1 + core.ra * current) + 2 * core.r4 * current


@pytest.mark.parametrize("load", [0.05e-6, 0.1e-6])
def test_vc2_load_term(load):
    # Current drawn from vc2 starves Q2, so delta VBE and the PTAT current
    # grow and vref rises.
    def loaded(amount):
        def change(data):
            data["vc2_load"]["current_a"] = [amount] * len(TEMPS)
        return error_budget(ideal(change), 27.0)["vc2_load"]

    single = loaded(load)
    double = loaded(2 * load)
    assert single == pytest.approx(hand_load_vref(load) - hand_core().vref, rel=1e-6)
    assert single > 0
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_beta_term():
    # with one beta the diode current is ic (1 + 1 / beta) in both devices, so
    # delta VBE holds and VBE1 falls by nVT ln(1 + 1 / beta)
    core = hand_core()
    budget = error_budget(ideal(beta=100.0), 27.0)
    assert budget["beta"] == pytest.approx(-core.m * core.nvt * math.log(1.01), abs=1e-9)
    assert operating_point(ideal(beta=100.0), 27.0).i1 == pytest.approx(core.current, rel=1e-9)


def resistor_slope(data):
    data["rppd_unit"]["ohm"] = [[UNIT_OHM * (1 + 1e-3 * (t - 27))] * 2 for t in TEMPS]


@pytest.mark.parametrize("temp_c", [27.0, 56.0, 85.0])
def test_resistor_tc_term(temp_c):
    # Scaling every resistor by f keeps the ratios and moves only the current,
    # so VBE1 and vref move by -M nVT ln f. At 56 C the table interpolates
    # VBE between 27 and 85 C, and nVT is linear in T, so the answer stays exact.
    factor = 1 + 1e-3 * (temp_c - 27)
    core = hand_core(temp_c=temp_c)
    budget = error_budget(ideal(resistor_slope), temp_c)
    assert budget["resistor_tc"] == pytest.approx(-core.m * core.nvt * math.log(factor), abs=1e-9)


def test_gain_term():
    # a finite gain acts as an offset of (vref - vref_m) / A, which the loop
    # multiplies by S_offset, so vref - vref0 = S (vref0 - vref_m) / (A - S)
    def finite(data):
        data["amplifier"]["gain"] = [100.0] * len(TEMPS)
        data["amplifier"]["vref_v"] = [1.1] * len(TEMPS)

    core = hand_core()
    gain = hand_gains(core)["offset"]
    budget = error_budget(ideal(finite), 27.0)
    assert budget["gain"] == pytest.approx(gain * (core.vref - 1.1) / (100.0 - gain), rel=0.01)


def test_terms_left_out_are_off():
    def everything(data):
        data["amplifier"]["offset_v"] = [1e-3] * len(TEMPS)
        data["amplifier"]["gain"] = [100.0] * len(TEMPS)
        data["vc2_load"]["current_a"] = [0.1e-6] * len(TEMPS)
        resistor_slope(data)

    params = ideal(everything, beta=100.0)
    assert operating_point(params, 27.0, errors=()).vref == pytest.approx(hand_core().vref, abs=UV)
    assert operating_point(params, 85.0, errors=()).vref == pytest.approx(hand_core(temp_c=85.0).vref, abs=UV)


# SENSITIVITIES

@pytest.mark.parametrize("name", ["offset", "vbe1", "vbe2", "ra1", "ra2", "r3", "r4", "r5"])
def test_sensitivity_matches_hand_value(name):
    gains = sensitivities(ideal(), 27.0)
    assert gains[name] == pytest.approx(hand_gains(hand_core())[name], rel=1e-4)


def test_resistor_shift_adds_to_its_drop():
    point = operating_point(ideal(), 27.0, shifts={"r3": 1e-3}, errors=())
    assert point.vb - point.vc2 == pytest.approx(point.i2 * hand_core().r3 + 1e-3, rel=1e-12)


# NOISE

def noise_source(path, value):
    def change(data):
        table = data["noise"]
        *parents, key = path.split(".")
        for parent in parents:
            table = table[parent]
        table[key] = value
    return change


NOISE_SOURCES = [
    ("amplifier_in_v", "amplifier", 1.0),
    ("npn_unit_v.q1", "q1", 1 / math.sqrt(16)),
    ("npn_unit_v.q2", "q2", 1 / math.sqrt(128)),
    ("rppd_unit_v.ra1", "ra1", math.sqrt(9)),
    ("rppd_unit_v.ra2", "ra2", math.sqrt(9)),
    ("rppd_unit_v.r3", "r3", math.sqrt(3)),
    ("rppd_unit_v.r4", "r4", math.sqrt(7)),
    ("rppd_unit_v.r5", "r5", math.sqrt(46)),
]
GAIN_OF_PART = {"amplifier": "offset", "q1": "vbe1", "q2": "vbe2"}


@pytest.mark.parametrize("path, part, units", NOISE_SOURCES)
def test_noise_of_one_source(path, part, units):
    # units in series add their powers, units in parallel divide the voltage
    gain = hand_gains(hand_core())[GAIN_OF_PART.get(part, part)]
    total, parts = noise_density(ideal(noise_source(path, 20e-9)))
    assert parts[part] == pytest.approx(abs(gain) * units * 20e-9, rel=1e-4)
    assert total == pytest.approx(parts[part], rel=1e-12)
    assert all(value == 0 for name, value in parts.items() if name != part)

    doubled, doubled_parts = noise_density(ideal(noise_source(path, 40e-9)))
    assert doubled_parts[part] == pytest.approx(2 * parts[part], rel=1e-6)


def test_noise_adds_in_power():
    def two(data):
        data["noise"]["amplifier_in_v"] = 15e-9
        data["noise"]["rppd_unit_v"]["r3"] = 6e-9

    total, parts = noise_density(ideal(two))
    assert total == pytest.approx(math.hypot(parts["amplifier"], parts["r3"]), rel=1e-12)
    assert parts["amplifier"] == pytest.approx(12.18 * 15e-9, rel=1e-3)


# MISMATCH

def test_sigma_of_npn_area():
    # one unit's sigma of IS over the root of the units, times nVT as VBE
    def area(data):
        data["mismatch"]["npn_area"] = 0.1

    core = hand_core()
    gains = hand_gains(core)
    total, parts = sigma_vref(ideal(area), 27.0)
    q1 = abs(gains["vbe1"]) * core.nvt * 0.1 / 4
    q2 = abs(gains["vbe2"]) * core.nvt * 0.1 / math.sqrt(128)
    assert parts["q1"] == pytest.approx(q1, rel=1e-4)
    assert parts["q2"] == pytest.approx(q2, rel=1e-4)
    assert total == pytest.approx(math.hypot(q1, q2), rel=1e-4)
    assert all(parts[name] == 0 for name in ("amplifier", *RESISTORS))


@pytest.mark.parametrize("name, units, drop", [
    ("ra1", 9, lambda core: core.current * core.ra),
    ("r3", 3, lambda core: core.current * core.r3),
    ("r5", 46, lambda core: core.vbe1 + core.current * core.ra),
])
def test_sigma_of_resistor_units(name, units, drop):
    def spread(data):
        data["mismatch"]["rppd_unit"] = 0.01

    core = hand_core()
    _, parts = sigma_vref(ideal(spread), 27.0)
    expected = abs(hand_gains(core)[name]) * drop(core) * 0.01 / math.sqrt(units)
    assert parts[name] == pytest.approx(expected, rel=1e-4)


def test_sigma_of_offset():
    def offset(data):
        data["mismatch"]["offset_v"] = 0.6e-3

    total, parts = sigma_vref(ideal(offset), 27.0)
    assert total == pytest.approx(abs(hand_gains(hand_core())["offset"]) * 0.6e-3, rel=1e-4)


# CASE FILE

CORNERS = CASES / "model_corners.json"


@pytest.mark.parametrize("corner, temp_c", [("tt", 27.0), ("slow_cold", -40.0), ("fast_hot", 85.0)])
def test_case_corners_load_and_solve(corner, temp_c):
    params = load_parameters(CORNERS, corner)
    assert params.temp_c == temp_c
    point = operating_point(params, temp_c)
    assert 1.15 < point.vref < 1.25
    assert 10 < abs(sensitivities(params, temp_c)["offset"]) < 14


def test_case_resistors_settle_on_their_currents():
    params = load_parameters(CORNERS, "tt")
    unit = params.rppd_unit
    low, high = unit.ohm[list(unit.temps_c).index(27.0)]
    point = operating_point(params, 27.0)

    def unit_ohm(current):
        return low + (high - low) * (current - unit.current_a[0]) / (unit.current_a[1] - unit.current_a[0])

    assert point.vbg - point.va == pytest.approx(9 * unit_ohm(point.i1) * point.i1, rel=1e-12)
    assert point.vref - point.vbg == pytest.approx(7 * unit_ohm(point.i_r4) * point.i_r4, rel=1e-12)
    assert point.vbg == pytest.approx(46 * unit_ohm(point.i_r5) * point.i_r5, rel=1e-12)


def test_case_curve_and_budget():
    params = load_parameters(CORNERS, "tt")
    temps = np.array([-40.0, 0.0, 27.0, 60.0, 85.0])
    curve = vref_curve(params, temps)
    assert curve.shape == temps.shape
    assert curve[2] == operating_point(params, 27.0).vref
    budget = error_budget(params, 27.0)
    assert list(budget) == list(ERRORS)
    assert budget["resistor_tc"] == pytest.approx(0.0, abs=1e-12)
    assert budget["vc2_load"] > 0


# REFUSALS

def write(path, text):
    path.write_text(text)
    return path


def test_missing_corner_fails(tmp_path):
    path = write(tmp_path / "corners.json", json.dumps({"tt": ideal_corner()}))
    with pytest.raises(ModelError, match="no parameters for corner 'typical' in .*corners.json"):
        load_parameters(path, "typical")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*absent.json"):
        load_parameters(tmp_path / "absent.json", "tt")


@pytest.mark.parametrize("text, message", [
    ('{"tt": {"temp_c": 27,', "not valid JSON"),
    ("", "not valid JSON"),
    ("[1, 2]", "expected an object keyed by corner name"),
    ('{"tt": [1, 2]}', "corner 'tt': the corner is not an object"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path / "bad.json", text)
    with pytest.raises(ModelError, match=message):
        load_parameters(path, "tt")


def test_negative_resistance_in_file_fails(tmp_path):
    data = ideal_corner()
    data["rppd_unit"]["ohm"][1][0] = -1830.0
    path = write(tmp_path / "corners.json", json.dumps({"tt": data}))
    with pytest.raises(ModelError, match=r"corner 'tt': rppd_unit\.ohm\[1\]\[0\] is -1830, it must be positive"):
        load_parameters(path, "tt")


def falling_ic(data):
    row = data["npn_unit"]["ic_a"][0]
    row[10], row[11] = row[11], row[10]


def drop_key(path):
    def change(data):
        *parents, key = path.split(".")
        table = data
        for parent in parents:
            table = table[parent]
        del table[key]
    return change


def set_value(path, value):
    def change(data):
        *parents, key = path.split(".")
        table = data
        for parent in parents:
            table = table[parent]
        table[key] = value
    return change


def set_item(path, index, value):
    def change(data):
        table = data
        for key in path.split("."):
            table = table[key]
        for position in index[:-1]:
            table = table[position]
        table[index[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (falling_ic, r"npn_unit\.ic_a\[0\] does not rise with vbe_v"),
    (set_item("npn_unit.ib_a", (2, 5), -1e-9), r"npn_unit\.ib_a\[2\]\[5\] is -1e-09, so beta is not positive"),
    (set_item("npn_unit.ib_a", (0, 0), 0.0), "so beta is not positive"),
    (set_item("npn_unit.ic_a", (1, 3), 0.0), r"npn_unit\.ic_a\[1\]\[3\] is 0, it must be positive"),
    (set_value("npn_unit.temps_c", [27.0, -40.0, 85.0]), r"npn_unit\.temps_c is not strictly ascending"),
    (set_value("rppd_unit.temps_c", [-40.0, 27.0, 27.0]), r"rppd_unit\.temps_c is not strictly ascending"),
    (set_value("npn_unit.vbe_v", [0.7]), r"npn_unit\.vbe_v has 1 points"),
    (lambda data: data["npn_unit"]["ic_a"].pop(), r"npn_unit\.ic_a has shape \(2, 71\), expected \(3, 71\)"),
    (lambda data: data["npn_unit"]["ib_a"][1].pop(), r"npn_unit\.ib_a is not a numeric list or a full table"),
    (set_value("amplifier.gain", [100.0, 0.0, 100.0]), r"amplifier\.gain\[1\] is 0, it must be positive"),
    (set_value("amplifier.offset_v", [0.0, 0.0]), r"amplifier\.offset_v has shape \(2,\), expected \(3,\)"),
    (set_value("amplifier.vref_v", [1.2, float("nan"), 1.2]), r"amplifier\.vref_v\[1\] is not finite"),
    (set_value("rppd_unit.current_a", [0.0, 30e-6]), r"rppd_unit\.current_a\[0\] is 0, it must be positive"),
    (set_value("rppd_unit.current_a", [30e-6, 5e-6]), r"rppd_unit\.current_a must be ascending"),
    (set_value("vc2_load.current_a", [0.0, -1e-7, 0.0]), r"vc2_load\.current_a\[1\] is -1e-07, it must not be"),
    (set_value("noise.rppd_unit_v.r3", -1e-9), r"noise\.rppd_unit_v\.r3 is -1e-09, it must not be negative"),
    (set_value("noise.npn_unit_v.q2", -1e-9), r"noise\.npn_unit_v\.q2 is -1e-09"),
    (set_value("noise.freq_hz", 0), r"noise\.freq_hz is 0, it must be positive"),
    (set_value("mismatch.npn_area", -0.1), r"mismatch\.npn_area is -0.1, it must not be negative"),
    (set_value("mismatch.offset_v", "large"), r"mismatch\.offset_v is 'large', not a finite number"),
    (set_value("temp_c", True), r"temp_c is True, not a finite number"),
    (drop_key("amplifier.gain"), r"amplifier\.gain is missing"),
    (drop_key("noise.rppd_unit_v.r5"), r"noise\.rppd_unit_v\.r5 is missing"),
    (drop_key("mismatch"), r"mismatch\.npn_area is missing"),
    (drop_key("temp_c"), r"ideal: temp_c is missing"),
])
def test_bad_parameters_fail(change, message):
    data = copy.deepcopy(ideal_corner())
    change(data)
    with pytest.raises(ModelError, match=message):
        parameters_from_dict(data, where="ideal")


@pytest.mark.parametrize("temp_c", [-41.0, 100.0])
def test_temperature_outside_grid_fails(temp_c):
    with pytest.raises(ModelError, match=f"{temp_c:g} C is outside the npn_unit grid"):
        operating_point(ideal(), temp_c)


def test_temperature_outside_amplifier_grid_fails():
    def narrow(data):
        data["amplifier"]["temps_c"] = [0.0, 27.0, 50.0]

    params = ideal(narrow)
    with pytest.raises(ModelError, match="85 C is outside the amplifier grid"):
        operating_point(params, 85.0)
    assert operating_point(params, 85.0, errors=("vc2_load", "beta", "resistor_tc")).vref > 0


def test_no_operating_point_fails():
    # equal devices leave no delta VBE, so no current satisfies the core
    with pytest.raises(ModelError, match="no operating point is bracketed"):
        operating_point(ideal(), 27.0, Design(q2_units=16), errors=())


def test_low_gain_fails():
    with pytest.raises(ModelError, match="too low to hold the loop"):
        operating_point(ideal(set_value("amplifier.gain", [0.5] * len(TEMPS))), 27.0)


@pytest.mark.parametrize("keyword, value, message", [
    ("errors", ("offset", "nokit"), "unknown error term 'nokit'"),
    ("errors", "offset", "a collection of terms"),
    ("shifts", {"r6": 1e-3}, "unknown shift 'r6'"),
])
def test_bad_arguments_fail(keyword, value, message):
    with pytest.raises(ModelError, match=message):
        operating_point(ideal(), 27.0, **{keyword: value})


@pytest.mark.parametrize("units", [0, -3, 2.5, True])
def test_bad_design_fails(units):
    with pytest.raises(ModelError, match="design r3_units"):
        Design(r3_units=units)
