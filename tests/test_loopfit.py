import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from agref.measure import (OrderFit, fit_loop, least_over_orders, read_complex_wrdata,  # noqa: E402
                           unity_crossing, without_doublets)

FREQUENCY = np.logspace(1, 8, 141)  # 20 points a decade, as the loop bench runs


def two_stage(p1=5e3, gain=200.0, p2=3e6, zero=15e6, right_half=False, p3=60e6):
    """Loop gain with a dominant pole, an output pole, one zero and a far pole."""
    def loop(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        zero_term = 1 - s / (2 * np.pi * zero) if right_half else 1 + s / (2 * np.pi * zero)
        return gain * zero_term / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2))
                                   * (1 + s / (2 * np.pi * p3)))
    return loop


def exact_unity(loop):
    return brentq(lambda f: abs(loop(f)) - 1, 1e4, 1e8)


# KNOWN ANSWERS

@pytest.mark.parametrize("right_half", [False, True])
def test_poles_and_zero_recovered(right_half):
    loop = two_stage(right_half=right_half)
    f_u = exact_unity(loop)
    result = fit_loop(FREQUENCY, loop(FREQUENCY))

    assert result.f_u_mhz == pytest.approx(f_u / 1e6, rel=0.01)
    assert result.p2_ratio == pytest.approx(3e6 / f_u, rel=0.05)
    assert result.z_ratio == pytest.approx(15e6 / f_u, rel=0.05)
    assert result.z_lhp == (0 if right_half else 1)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_output_pole_tracks_its_frequency(factor):
    loop = two_stage(p2=3e6 * factor)
    f_u = exact_unity(loop)
    result = fit_loop(FREQUENCY, loop(FREQUENCY))
    assert result.p2_ratio == pytest.approx(3e6 * factor / f_u, rel=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_zero_tracks_its_frequency(factor):
    loop = two_stage(zero=15e6 * factor)
    f_u = exact_unity(loop)
    result = fit_loop(FREQUENCY, loop(FREQUENCY))
    assert result.z_ratio == pytest.approx(15e6 * factor / f_u, rel=0.05)


def test_phase_margin_of_one_pole_and_output_pole():
    # gain 200, poles at 5 kHz and 3 MHz: at f_u the second pole alone takes atan(f_u/3 MHz)
    loop = two_stage(zero=1e12, p3=1e12)
    f_u = exact_unity(loop)
    expected = 180 - np.degrees(np.arctan(f_u / 5e3) + np.arctan(f_u / 3e6))
    _, pm_deg = unity_crossing(FREQUENCY, loop(FREQUENCY))
    assert pm_deg == pytest.approx(expected, abs=0.5)


def test_doublet_below_f_u_is_passed_over():
    loop = two_stage()
    s = 2j * np.pi * FREQUENCY
    doublet = (1 + s / (2 * np.pi * 0.42e6)) / (1 + s / (2 * np.pi * 0.38e6))
    f_u = exact_unity(lambda f: loop(f) * (1 + 2j * np.pi * f / (2 * np.pi * 0.42e6))
                      / (1 + 2j * np.pi * f / (2 * np.pi * 0.38e6)))
    result = fit_loop(FREQUENCY, loop(FREQUENCY) * doublet)
    assert result.p2_ratio == pytest.approx(3e6 / f_u, rel=0.05)
    assert result.z_ratio == pytest.approx(15e6 / f_u, rel=0.05)


def with_pair(pole, zero):
    """two_stage with one more pole and zero, in Hz."""
    loop = two_stage()

    def paired(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return loop(frequency) * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
    return paired


def test_doublet_above_f_u_is_set_aside():
    # pole at 6 MHz and zero 10 % above it, below the 15 MHz nulling zero
    loop = with_pair(6e6, 6.6e6)
    f_u = exact_unity(loop)
    result = fit_loop(FREQUENCY, loop(FREQUENCY))
    assert result.p2_ratio == pytest.approx(3e6 / f_u, rel=0.05)
    assert result.z_ratio == pytest.approx(15e6 / f_u, rel=0.05)


def test_pair_30_percent_apart_is_kept():
    loop = with_pair(6e6, 7.8e6)
    f_u = exact_unity(loop)
    result = fit_loop(FREQUENCY, loop(FREQUENCY))
    assert result.p2_ratio == pytest.approx(3e6 / f_u, rel=0.05)
    assert result.z_ratio == pytest.approx(7.8e6 / f_u, rel=0.05)


# DOUBLETS AND ORDERS

def test_zero_within_20_percent_of_a_pole_is_set_aside():
    poles, zeros = without_doublets([-3.0, -10.0], [-11.5, -40.0])
    assert poles == [-3.0]
    assert zeros == [-40.0]


def test_zero_30_percent_from_a_pole_stays():
    poles, zeros = without_doublets([-3.0, -10.0], [-13.0, -40.0])
    assert poles == [-3.0, -10.0]
    assert zeros == [-13.0, -40.0]


def test_doublet_is_measured_from_the_pole():
    # 2.0 is 20 % from a pole at 2.5 but 25 % from the zero, and the pole decides
    assert without_doublets([-2.5], [-2.0]) == ([], [])
    assert without_doublets([-2.0], [-2.5]) == ([-2.0], [-2.5])


LOW_ZERO = OrderFit(poles=(-0.01, -3.0, -40.0), zeros=(-15.0, -60.0), error=0.002)
LOW_POLE = OrderFit(poles=(-0.01, -2.5, -8.0), zeros=(-18.0, -9.5), error=0.004)


@pytest.mark.parametrize("fits", [[LOW_ZERO, LOW_POLE], [LOW_POLE, LOW_ZERO]])
def test_least_over_orders(fits):
    # the lower pole and the lower zero come from different orders, and 9.5 is a doublet with 8.0
    p2_ratio, z_ratio, z_lhp = least_over_orders(fits)
    assert p2_ratio == pytest.approx(2.5)
    assert z_ratio == pytest.approx(15.0)
    assert z_lhp == 1


@pytest.mark.parametrize("first", [True, False])
def test_right_half_plane_zero_in_one_order_clears_z_lhp(first):
    right = OrderFit(poles=(-0.01, -3.0), zeros=(16.0,), error=0.003)
    fits = [right, LOW_ZERO] if first else [LOW_ZERO, right]
    assert least_over_orders(fits)[2] == 0


def test_order_without_a_zero_above_f_u_fails():
    low = OrderFit(poles=(-0.01, -3.0), zeros=(-0.5,), error=0.003)
    with pytest.raises(ValueError, match="no zero above f_u"):
        least_over_orders([LOW_ZERO, low])


def test_order_without_a_pole_above_f_u_fails():
    low = OrderFit(poles=(-0.01, -0.2), zeros=(-15.0,), error=0.003)
    with pytest.raises(ValueError, match="no pole above f_u"):
        least_over_orders([low, LOW_ZERO])


def test_no_accepted_order_fails():
    with pytest.raises(ValueError, match="no fit"):
        least_over_orders([])


# BAD DATA

def test_too_few_points_fail():
    frequency = np.logspace(1, 8, 15)
    with pytest.raises(ValueError, match="points lie within"):
        fit_loop(frequency, two_stage()(frequency))


def test_noisy_data_fail():
    generator = np.random.default_rng(7)
    data = two_stage()(FREQUENCY) * (1 + 0.05 * generator.standard_normal(FREQUENCY.size))
    with pytest.raises(ValueError, match="too noisy"):
        fit_loop(FREQUENCY, data)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="stays above 1"):
        fit_loop(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))


def test_gain_below_one_at_start_fails():
    with pytest.raises(ValueError, match="no crossing"):
        fit_loop(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_non_finite_gain_fails():
    data = two_stage()(FREQUENCY)
    data[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit_loop(FREQUENCY, data)


def test_two_column_table_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("1e1 2.0\n2e1 1.9\n")
    with pytest.raises(ValueError, match="expected 3"):
        read_complex_wrdata(path)


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "agref.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures_of_case():
    finished = run("loopfit", str(CASES / "loop_two_stage.dat"))
    assert finished.returncode == 0, finished.stdout
    figures = dict(line.split(" = ") for line in finished.stdout.splitlines())
    f_u_mhz = float(figures["f_u_mhz"])
    assert float(figures["p2_ratio"]) * f_u_mhz == pytest.approx(3.0, rel=0.05)
    assert float(figures["z_ratio"]) * f_u_mhz == pytest.approx(15.0, rel=0.05)
    assert figures["z_lhp"] == "1"


def test_command_fails_on_truncated_case():
    finished = run("loopfit", str(CASES / "loop_truncated.dat"))
    assert finished.returncode == 1
    assert finished.stdout.startswith("ERROR:")


def test_command_fails_on_missing_file(tmp_path):
    finished = run("loopfit", str(tmp_path / "absent.dat"))
    assert finished.returncode == 1
    assert "ERROR" in finished.stdout
