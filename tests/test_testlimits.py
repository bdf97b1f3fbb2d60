import json
from pathlib import Path

import numpy as np
import pytest

from agref import testlimits

CASES = Path(__file__).parent / "cases"
PTAT_TEMPS = [-40.0, 27.0, 85.0]
PTAT_VOLTS = [0.20, 0.25, 0.28]
PTAT_SAMPLES = [0.25, 0.26, 0.24, 0.25]


# SYNTHETIC CORNERS
# Each figure is linear in temperature. The answers below were worked out by
# hand from these numbers and typed in.

class Synthetic:
    def __init__(self, name, at_test, slopes, rppd_ohm, sigmas=None):
        self.name = name
        self.at_test = at_test
        self.slopes = slopes
        self.ohm = rppd_ohm
        self.sigmas = sigmas

    def value(self, quantity, temp_c):
        return self.at_test[quantity] + self.slopes[quantity] * (temp_c - 27.0)

    def slope(self, quantity, temp_c):
        return self.slopes[quantity]

    def sigma(self, quantity):
        return self.sigmas[quantity]

    def rppd_ohm(self, temp_c):
        return self.ohm - 0.2 * (temp_c - 27.0)


def synthetic():
    sigmas = {"vbe": (0.4e-3, 0.3e-3), "ptat": (8e-3, 8e-3), "vref": (7.5e-3, 6e-3)}
    return {
        "tt": Synthetic("tt", {"vbe": 0.600, "ptat": 0.250, "vref": 1.200},
                        {"vbe": -1.6e-3, "ptat": 0.85e-3, "vref": 20e-6}, 2000.0, sigmas),
        "slow_cold": Synthetic("slow_cold", {"vbe": 0.606, "ptat": 0.245, "vref": 1.195},
                               {"vbe": -1.5e-3, "ptat": 0.82e-3, "vref": -30e-6}, 2200.0),
        "fast_hot": Synthetic("fast_hot", {"vbe": 0.594, "ptat": 0.255, "vref": 1.205},
                              {"vbe": -1.7e-3, "ptat": 0.88e-3, "vref": 10e-6}, 1810.0),
        "tt hbt_wcs_res_bcs": Synthetic("tt hbt_wcs_res_bcs", {"vbe": 0.6085, "ptat": 0.250, "vref": 1.202},
                                        {"vbe": -1.55e-3, "ptat": 0.85e-3, "vref": 5e-6}, 1810.0),
    }


def test_riso_spread_takes_farthest_corner():
    # slow_cold at 25 C: 2200.4 ohm against 2000 at tt, 27 C
    assert testlimits.riso_spread(synthetic()) == pytest.approx(0.1002, abs=1e-9)


def test_vbe_limits_take_crossed_corner_and_guard():
    limit = testlimits.limits(synthetic())["vbe"]
    assert limit.nominal_v == pytest.approx(0.600, abs=1e-12)
    assert limit.expected_low_v == pytest.approx(0.5924, abs=1e-9)
    assert limit.expected_high_v == pytest.approx(0.6101, abs=1e-9)
    assert limit.slope_v_per_c == pytest.approx(-1.7e-3, abs=1e-12)
    guard = limit.guard
    assert guard.pad_v == pytest.approx(1e-3, abs=1e-12)
    assert guard.meter_v == pytest.approx(111.01e-6, abs=1e-10)
    assert guard.divider_v == pytest.approx(18.327404e-6, abs=1e-10)
    assert guard.leakage_v == pytest.approx(11.002e-6, abs=1e-10)
    assert guard.temperature_v == pytest.approx(3407.996002e-6, abs=1e-10)
    assert guard.total_v == pytest.approx(4548.335406e-6, abs=1e-9)
    assert limit.low_v == pytest.approx(0.587851665, abs=1e-9)
    assert limit.high_v == pytest.approx(0.614648335, abs=1e-9)


def test_ptat_limits_use_its_own_sigma():
    limit = testlimits.limits(synthetic())["ptat"]
    assert limit.sigma_v == pytest.approx(8e-3, abs=1e-12)
    assert limit.expected_low_v == pytest.approx(0.213, abs=1e-9)
    assert limit.expected_high_v == pytest.approx(0.287, abs=1e-9)
    assert limit.guard.temperature_v == pytest.approx(1973.226720e-6, abs=1e-10)
    assert limit.guard.total_v == pytest.approx(3071.550200e-6, abs=1e-9)
    assert limit.low_v == pytest.approx(0.209928450, abs=1e-9)
    assert limit.high_v == pytest.approx(0.290071550, abs=1e-9)


def test_vref_guard():
    guard = testlimits.limits(synthetic())["vref"].guard
    assert guard.meter_v == pytest.approx(173.5e-6, abs=1e-10)
    assert guard.divider_v == pytest.approx(55.6491e-6, abs=1e-10)
    assert guard.leakage_v == pytest.approx(16.503e-6, abs=1e-10)
    assert guard.temperature_v == pytest.approx(219.92004e-6, abs=1e-10)
    assert guard.total_v == pytest.approx(1465.57214e-6, abs=1e-9)


def test_vref_bounds_at_each_end():
    # PTAT share of 24 mV scaled by 233.15 / 300.15 and 358.15 / 300.15. At
    # -40 C tt falls most and slow_cold rises most, at 85 C the other way.
    bounds = testlimits.vref_bounds(synthetic(), 6e-3, 1.46557214e-3)
    assert bounds[-40.0] == pytest.approx((1.172162893, 1.227167107), abs=1e-9)
    assert bounds[85.0] == pytest.approx((1.171843253, 1.228736747), abs=1e-9)
    assert bounds[27.0] == pytest.approx((1.165465572, 1.234534428), abs=1e-9)


def test_vref_window_is_narrowest_bound():
    limit = testlimits.limits(synthetic())["vref"]
    assert limit.expected_low_v == pytest.approx(1.165, abs=1e-9)
    assert limit.expected_high_v == pytest.approx(1.235, abs=1e-9)
    assert limit.low_v == pytest.approx(1.172162893, abs=1e-9)
    assert limit.high_v == pytest.approx(1.227167107, abs=1e-9)


def test_vref_window_follows_the_corner_that_moves_most():
    # the same corners named in the other order give the same window
    corners = synthetic()
    reordered = dict(reversed(list(corners.items())))
    first = testlimits.limits(corners)["vref"]
    second = testlimits.limits(reordered)["vref"]
    assert (first.low_v, first.high_v) == pytest.approx((second.low_v, second.high_v), abs=1e-12)


def test_window_closed_fails():
    corners = synthetic()
    corners["tt"].sigmas = dict(corners["tt"].sigmas, vref=(60e-3, 60e-3))
    with pytest.raises(testlimits.LimitError, match="no test window"):
        testlimits.limits(corners)


# SUPPLY CURRENT

CURRENTS_A = {"tt": 98.9e-6, "slow_cold": 69.8e-6, "fast_hot": 130.7e-6}
SAMPLES_A = [98.0e-6, 100.0e-6, 99.0e-6, 101.0e-6]


def test_supply_limit():
    limit = testlimits.supply_limit(CURRENTS_A, SAMPLES_A)
    assert limit.sigma_a == pytest.approx(1.290994e-6, abs=1e-12)
    assert limit.expected_low_a == pytest.approx(64.636022e-6, abs=1e-12)
    assert limit.expected_high_a == pytest.approx(135.863978e-6, abs=1e-12)
    assert limit.guard_a == pytest.approx(0.471728e-6, abs=1e-12)
    assert limit.low_a == pytest.approx(64.164294e-6, abs=1e-12)
    assert limit.high_a == pytest.approx(136.335706e-6, abs=1e-12)


def write_startup(folder, currents_ua, samples_ua):
    for name, value in currents_ua.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(f"Circuit: start-up\nidd_ua = {value}\nvr3_mv = 55.0\n")
    for index, value in enumerate(samples_ua, 1):
        (folder / f"tt_sample_{index}").mkdir(parents=True)
        (folder / f"tt_sample_{index}" / "run.log").write_text(f"idd_ua = {value}\n")
    return folder


def test_read_supply_from_startup_runs(tmp_path):
    folder = write_startup(tmp_path / "startup", {"tt": 98.9, "slow_cold": 69.8, "fast_hot": 130.7}, [98, 100])
    corner_a, samples_a = testlimits.read_supply(folder)
    assert corner_a == pytest.approx(CURRENTS_A, abs=1e-15)
    assert sorted(samples_a) == pytest.approx([98e-6, 100e-6], abs=1e-15)


def test_supply_without_samples_fails(tmp_path):
    folder = write_startup(tmp_path / "startup", {"tt": 98.9, "slow_cold": 69.8, "fast_hot": 130.7}, [98])
    with pytest.raises(testlimits.LimitError, match="samples"):
        testlimits.read_supply(folder)


def test_supply_without_corner_fails(tmp_path):
    folder = write_startup(tmp_path / "startup", {"tt": 98.9, "fast_hot": 130.7}, [98, 99])
    with pytest.raises(testlimits.LimitError, match="slow_cold"):
        testlimits.read_supply(folder)


def test_supply_log_without_figure_fails(tmp_path):
    folder = write_startup(tmp_path / "startup", {"tt": 98.9, "slow_cold": 69.8, "fast_hot": 130.7}, [98, 99])
    (folder / "fast_hot" / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(testlimits.LimitError, match="idd_ua"):
        testlimits.read_supply(folder)


# CORNERS FROM THE MODEL BENCH

def corner_data(ptat=True, crossed=True):
    data = json.loads((CASES / "model_corners.json").read_text())
    tables = {"hbt_wcs_res_bcs": {"npn_unit": data["slow_cold"]["npn_unit"], "rppd_unit": data["fast_hot"]["rppd_unit"]},
              "hbt_bcs_res_wcs": {"npn_unit": data["fast_hot"]["npn_unit"], "rppd_unit": data["slow_cold"]["rppd_unit"]}}
    for corner in data.values():
        if ptat:
            corner["vptat"] = {"temps_c": PTAT_TEMPS, "volts": PTAT_VOLTS}
            corner["samples"] = {"vptat_v": PTAT_SAMPLES}
        if crossed:
            corner["crossed"] = tables
    return data


def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def corners(tmp_path):
    return testlimits.read_corners([write(tmp_path, corner_data())])


def test_crossed_corners_take_their_unit_tables(corners):
    assert len(corners) == 9
    crossed = corners["tt hbt_wcs_res_bcs"]
    assert np.array_equal(crossed.params.npn_unit.ic_a, corners["slow_cold"].params.npn_unit.ic_a)
    assert np.array_equal(crossed.params.rppd_unit.ohm, corners["fast_hot"].params.rppd_unit.ohm)
    assert np.array_equal(crossed.params.amplifier.offset_v, corners["tt"].params.amplifier.offset_v)


def test_crossed_corner_moves_vbe(corners):
    # a weak npn with a strong resistor raises VBE beyond both tied corners' npn
    vbe = {name: corner.value("vbe", 27.0) for name, corner in corners.items()}
    assert vbe["tt hbt_wcs_res_bcs"] > vbe["tt"] > vbe["tt hbt_bcs_res_wcs"]


def test_ptat_interpolates_its_table(corners):
    # halfway from 27 to 85 C
    assert corners["tt"].value("ptat", 56.0) == pytest.approx(0.265, abs=1e-12)


def test_ptat_sigma_from_samples_all_proportional(corners):
    assert corners["tt"].sigma("ptat") == pytest.approx((0.0081650, 0.0081650), rel=1e-4)


def test_vref_sigma_has_smaller_proportional_share(corners):
    total, proportional = corners["tt"].sigma("vref")
    assert 0 < proportional < total


def test_rppd_unit_at_27c(corners):
    # 1830 ohm at 27 C and 5 uA, times 1 + 20 x 5e-6
    assert corners["tt"].rppd_ohm(27.0) == pytest.approx(1830.183, rel=1e-8)


def test_vbe_falls_with_temperature(corners):
    assert -2.5e-3 < corners["tt"].slope("vbe", 27.0) < -1.0e-3


def test_corners_from_separate_files(tmp_path):
    data = corner_data()
    paths = [write(tmp_path, {name: corner}, f"{name}.json") for name, corner in data.items()]
    assert set(testlimits.read_corners(paths)) >= set(testlimits.CORNERS)


def test_main_writes_every_section(tmp_path, capsys):
    startup = write_startup(tmp_path / "startup", {"tt": 98.9, "slow_cold": 69.8, "fast_hot": 130.7}, [98, 100, 99])
    path = write(tmp_path, corner_data())
    assert testlimits.main(["--source", "a run", "--startup", str(startup), str(path)]) == 0
    text = capsys.readouterr().out
    assert text.startswith("Generated by agref/testlimits.py from a run")
    for name in ("VBE", "PTAT", "vref (code 11)", "## Guard bands", "## vref window", "## Supply current",
                 "tt hbt_wcs_res_bcs"):
        assert name in text


# BAD INPUT

def test_missing_corner_fails(tmp_path):
    data = corner_data()
    del data["fast_hot"]
    with pytest.raises(testlimits.LimitError, match="fast_hot"):
        testlimits.read_corners([write(tmp_path, data)])


def test_missing_ptat_fails(tmp_path):
    with pytest.raises(testlimits.LimitError, match="PTAT"):
        testlimits.read_corners([write(tmp_path, corner_data(ptat=False))])


def test_single_ptat_sample_fails(tmp_path):
    data = corner_data()
    data["tt"]["samples"]["vptat_v"] = [0.25]
    with pytest.raises(testlimits.LimitError, match="samples"):
        testlimits.read_corners([write(tmp_path, data)])


def test_missing_crossed_corner_fails(tmp_path):
    with pytest.raises(testlimits.LimitError, match="hbt_wcs_res_bcs"):
        testlimits.read_corners([write(tmp_path, corner_data(crossed=False))])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ tt: ")
    with pytest.raises(testlimits.LimitError):
        testlimits.read_corners([path])
    startup = write_startup(tmp_path / "startup", {"tt": 98.9, "slow_cold": 69.8, "fast_hot": 130.7}, [98, 99])
    assert testlimits.main(["--source", "a run", "--startup", str(startup), str(path)]) == 1


def test_missing_file_fails(tmp_path):
    startup = write_startup(tmp_path / "startup", {"tt": 98.9, "slow_cold": 69.8, "fast_hot": 130.7}, [98, 99])
    assert testlimits.main(["--source", "a run", "--startup", str(startup), str(tmp_path / "absent.json")]) == 1


def test_command_line_without_startup_fails(tmp_path, capsys):
    path = write(tmp_path, corner_data())
    assert testlimits.main(["--source", "a run", str(path)]) == 1
    assert "usage" in capsys.readouterr().out


def test_vbe_sigma_is_far_below_vref_sigma(corners):
    # VBE carries Q2's own area error, vref the core's gain on every error
    assert corners["tt"].sigma("vbe")[0] < corners["tt"].sigma("vref")[0] / 5
