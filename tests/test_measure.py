import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Put the project root on the path so that a bare pytest also finds agref.
sys.path.insert(0, str(ROOT))

from agref.measure import box_tc, read_tc_table, read_wrdata, spread_stats  # noqa: E402

REL = 1e-9
SWEEP = np.arange(-40.0, 86.0, 5.0)  # -40 to 85 C, 27 C is not a point


def line(slope, temperature=SWEEP):
    return 1.2 * (1 + slope * (temperature - 27))


def parabola(curvature, temperature=SWEEP):
    return 1.2 * (1 + curvature * (temperature - 27) ** 2)


def write(path, text):
    path.write_text(text)
    return path


# BOX TC, STRAIGHT LINE

@pytest.mark.parametrize(
    "slope, vref_min, vref_max, t_at_min, t_at_max",
    [
        (20e-6, 1.198392, 1.201392, -40.0, 85.0),
        (-20e-6, 1.198608, 1.201608, 85.0, -40.0),
    ],
)
def test_line_tc_equals_slope(slope, vref_min, vref_max, t_at_min, t_at_max):
    result = box_tc(SWEEP, line(slope))
    assert result.tc_ppm == pytest.approx(20.0, rel=REL)
    assert result.vref_nom_v == pytest.approx(1.2, rel=REL)
    assert result.vref_min_v == pytest.approx(vref_min, rel=REL)
    assert result.vref_max_v == pytest.approx(vref_max, rel=REL)
    assert result.t_at_min_c == t_at_min
    assert result.t_at_max_c == t_at_max


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_line_tc_tolerance_separates_slopes(factor):
    result = box_tc(SWEEP, line(20e-6 * factor))
    assert result.tc_ppm == pytest.approx(20.0 * factor, rel=REL)
    assert result.tc_ppm != pytest.approx(20.0, rel=REL)


# BOX TC, PARABOLA

def test_concave_parabola_tc():
    # (67^2 - 2^2) * 2e-6 / 125 C = 71.76 ppm, over vref(27 C) = 1.2 (1 - 6 * 2e-6)
    result = box_tc(SWEEP, parabola(-2e-6))
    assert result.tc_ppm == pytest.approx(71.76 / (1 - 12e-6), rel=REL)
    assert result.vref_max_v == pytest.approx(1.2 * (1 - 4 * 2e-6), rel=REL)
    assert result.vref_min_v == pytest.approx(1.2 * (1 - 4489 * 2e-6), rel=REL)
    assert result.t_at_max_c == 25.0
    assert result.t_at_min_c == -40.0


def test_convex_parabola_tc():
    result = box_tc(SWEEP, parabola(2e-6))
    assert result.tc_ppm == pytest.approx(71.76 / (1 + 12e-6), rel=REL)
    assert result.t_at_min_c == 25.0
    assert result.t_at_max_c == -40.0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_parabola_tolerance_separates_curvatures(factor):
    result = box_tc(SWEEP, parabola(-2e-6 * factor))
    assert result.tc_ppm != pytest.approx(71.76 / (1 - 12e-6), rel=REL)


def test_parabola_on_sweep_containing_nominal():
    temperature = np.arange(-40.0, 86.0, 1.0)
    result = box_tc(temperature, parabola(-2e-6, temperature))
    assert result.vref_nom_v == pytest.approx(1.2, rel=REL)
    assert result.t_at_max_c == 27.0
    assert result.tc_ppm == pytest.approx(4489 * 2e-6 / 125 * 1e6, rel=REL)


# NOMINAL BY INTERPOLATION

def test_nominal_interpolated_between_neighbours():
    # 25 C and 30 C carry (T - 27)^2 = 4 and 9, so 27 C sits at 0.6 * 4 + 0.4 * 9 = 6
    result = box_tc(SWEEP, parabola(-2e-6))
    assert result.vref_nom_v == pytest.approx(1.2 * (1 - 6 * 2e-6), rel=REL)
    assert result.vref_nom_v != pytest.approx(1.2 * (1 - 4 * 2e-6), rel=REL)


@pytest.mark.parametrize("reverse", [False, True])
def test_nominal_interpolated_on_uneven_table(reverse):
    temperature = np.array([0.0, 20.0, 30.0, 50.0])
    vref = np.array([1.0, 1.1, 1.3, 1.2])
    if reverse:
        temperature, vref = temperature[::-1], vref[::-1]
    result = box_tc(temperature, vref)
    assert result.vref_nom_v == pytest.approx(1.24, rel=REL)
    assert result.tc_ppm == pytest.approx(0.3 / (1.24 * 50) * 1e6, rel=REL)


def test_nominal_temperature_argument():
    result = box_tc(SWEEP, line(20e-6), t_nominal=85.0)
    assert result.vref_nom_v == pytest.approx(1.201392, rel=REL)
    assert result.tc_ppm == pytest.approx(0.003 / (1.201392 * 125) * 1e6, rel=REL)


# EXTREMES IN EITHER ORDER

def test_rising_and_falling_give_same_tc():
    temperature = [-40.0, 27.0, 85.0]
    rising = box_tc(temperature, [1.19, 1.20, 1.21])
    falling = box_tc(temperature, [1.21, 1.20, 1.19])
    for result in (rising, falling):
        assert result.tc_ppm == pytest.approx(0.02 / (1.2 * 125) * 1e6, rel=REL)
        assert result.vref_min_v == 1.19
        assert result.vref_max_v == 1.21
    assert (rising.t_at_min_c, rising.t_at_max_c) == (-40.0, 85.0)
    assert (falling.t_at_min_c, falling.t_at_max_c) == (85.0, -40.0)


@pytest.mark.parametrize("vref", [parabola(-2e-6), parabola(2e-6), line(20e-6), line(-20e-6)])
def test_hot_to_cold_matches_cold_to_hot(vref):
    assert box_tc(SWEEP[::-1], vref[::-1]) == box_tc(SWEEP, vref)


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_resolves_to_coldest_point(reverse):
    temperature = np.array([-40.0, 27.0, 85.0])
    cases = [(np.array([1.2, 1.19, 1.2]), "t_at_max_c"), (np.array([1.19, 1.2, 1.19]), "t_at_min_c")]
    for vref, name in cases:
        if reverse:
            result = box_tc(temperature[::-1], vref[::-1])
        else:
            result = box_tc(temperature, vref)
        assert getattr(result, name) == -40.0


# BOX TC REFUSALS

@pytest.mark.parametrize(
    "temperature, vref, message",
    [
        ([-40.0, 85.0], [1.19, 1.21], "at least 3"),
        ([-40.0, 27.0, 27.0, 85.0], [1.19, 1.2, 1.2, 1.21], "more than once"),
        ([-40.0, 27.0, 85.0, 27.0], [1.19, 1.2, 1.21, 1.2], "more than once"),
        ([-40.0, 85.0, 27.0], [1.19, 1.21, 1.2], "neither ascending nor descending"),
        ([30.0, 50.0, 85.0], [1.19, 1.2, 1.21], "outside the sweep"),
        ([-40.0, 0.0, 20.0], [1.19, 1.2, 1.21], "outside the sweep"),
        ([-40.0, 27.0, 85.0], [1.19, np.nan, 1.21], "non-finite"),
        ([-40.0, np.inf, 85.0], [1.19, 1.2, 1.21], "non-finite"),
        ([-40.0, 27.0, 85.0], [1.19, 1.2], "points but vref has"),
        ([-40.0, 27.0, 85.0], [-1.19, -1.2, -1.21], "must be positive"),
        ([-40.0, 27.0, 85.0], [0.1, 0.0, 0.1], "must be positive"),
    ],
)
def test_box_tc_refuses(temperature, vref, message):
    with pytest.raises(ValueError, match=message):
        box_tc(temperature, vref)


def test_box_tc_refuses_nominal_outside_range():
    with pytest.raises(ValueError, match="outside the sweep"):
        box_tc(SWEEP, line(20e-6), t_nominal=100.0)


# WRDATA READER

def test_read_case_table():
    temperature, vref = read_tc_table(CASES / "tc_line.dat")
    np.testing.assert_array_equal(temperature, SWEEP)
    np.testing.assert_allclose(vref, line(20e-6), rtol=REL)


def test_read_two_vectors(tmp_path):
    path = write(tmp_path / "two.dat", " 0.0  1.2  0.0  3.3 \n 5.0  1.3  5.0  3.4 \n")
    scale, values = read_wrdata(path)
    np.testing.assert_array_equal(scale, [0.0, 5.0])
    np.testing.assert_array_equal(values, [[1.2, 3.3], [1.3, 3.4]])
    with pytest.raises(ValueError, match="expected one vector"):
        read_tc_table(path)


def test_read_skips_blank_lines(tmp_path):
    path = write(tmp_path / "blank.dat", "\n -4.0e+01 1.19\n\n 8.5e+01 1.21\n")
    scale, values = read_wrdata(path)
    np.testing.assert_array_equal(scale, [-40.0, 85.0])
    assert values.shape == (2, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("  \n\n", "no data"),
        (" -4.0e+01  1.19\n 2.7e+01  abc\n", "'abc' is not a number"),
        (" -4.0e+01  1.19\n 2.7e+01  1.20e\n", "'1.20e' is not a number"),
        (" -4.0e+01  1_190\n", "'1_190' is not a number"),
        (" temp-sweep  v(vref)\n -4.0e+01  1.19\n", "is not a number"),
        (" -4.0e+01  1.19\n 2.7e+01  1.20\n 8.5e+01\n", ":3: column count 1, but line 1 has 2"),
        (" -4.0e+01  1.19  1.18\n", "odd"),
        (" -4.0e+01  1.19  -3.0e+01  1.18\n", "differs from column 1"),
    ],
)
def test_garbled_table_fails(tmp_path, text, message):
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_non_ascii_table_fails(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b" -4.0e+01  1.19\n\xff\xfe\n")
    with pytest.raises(ValueError, match="not a text table"):
        read_wrdata(path)


def test_nan_in_table_refused_by_tc(tmp_path):
    path = write(tmp_path / "nan.dat", " -4.0e+01  1.19\n 2.7e+01  nan\n 8.5e+01  1.21\n")
    temperature, vref = read_tc_table(path)
    assert np.isnan(vref[1])
    with pytest.raises(ValueError, match="non-finite"):
        box_tc(temperature, vref)


# SPREAD STATISTICS

@pytest.mark.parametrize("samples", [[1.19, 1.20, 1.21], [1.21, 1.20, 1.19], [1.20, 1.21, 1.19]])
def test_spread_known_sigma(samples):
    result = spread_stats(samples)
    assert result.mean == pytest.approx(1.2, rel=REL)
    assert result.sigma == pytest.approx(0.01, rel=REL)
    assert result.three_sigma_percent == pytest.approx(2.5, rel=REL)


def test_spread_uses_sample_sigma():
    result = spread_stats([1.19, 1.20, 1.21])
    population = 0.01 * np.sqrt(2.0 / 3.0)
    assert result.sigma != pytest.approx(population, rel=REL)


def test_spread_negative_mean():
    result = spread_stats([-1.19, -1.20, -1.21])
    assert result.mean == pytest.approx(-1.2, rel=REL)
    assert result.three_sigma_percent == pytest.approx(2.5, rel=REL)


@pytest.mark.parametrize(
    "samples, message",
    [
        ([1.2], "at least 2"),
        ([], "at least 2"),
        ([1.19, np.nan, 1.21], "non-finite"),
        ([1.19, np.inf], "non-finite"),
        ([-1.0, 1.0], "mean is zero"),
    ],
)
def test_spread_refuses(samples, message):
    with pytest.raises(ValueError, match=message):
        spread_stats(samples)


# COMMAND LINE

def run_cli(arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "agref.measure", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def parse_results(stdout):
    results = {}
    for text in stdout.splitlines():
        name, value = text.split(" = ")
        results[name] = float(value)
    return results


def check_line_results(completed):
    assert completed.returncode == 0, completed.stdout + completed.stderr
    results = parse_results(completed.stdout)
    assert list(results) == [
        "tc_ppm", "vref_nom_v", "vref_min_v", "vref_max_v", "t_at_min_c", "t_at_max_c"]
    assert results["tc_ppm"] == pytest.approx(20.0, rel=REL)
    assert results["vref_nom_v"] == pytest.approx(1.2, rel=REL)
    assert results["vref_min_v"] == pytest.approx(1.198392, rel=REL)
    assert results["vref_max_v"] == pytest.approx(1.201392, rel=REL)
    assert results["t_at_min_c"] == -40.0
    assert results["t_at_max_c"] == 85.0


def check_error(completed, message):
    assert completed.returncode == 1
    lines = completed.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ERROR:"), completed.stdout
    assert message in lines[0]


def test_cli_tc_on_case_file():
    check_line_results(run_cli(["tc", str(CASES / "tc_line.dat")]))


def test_cli_tc_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "tc_line.dat", tmp_path / "tc.dat")
    check_line_results(run_cli(["tc"], signoff_dir=tmp_path))


def test_cli_truncated_file_fails():
    check_error(run_cli(["tc", str(CASES / "tc_truncated.dat")]), "column count 1")


def test_cli_non_number_fails(tmp_path):
    path = write(tmp_path / "bad.dat", " -4.0e+01  1.19\n 2.7e+01  1.2x\n 8.5e+01  1.21\n")
    check_error(run_cli(["tc", str(path)]), "is not a number")


def test_cli_missing_file_fails(tmp_path):
    check_error(run_cli(["tc", str(tmp_path / "absent.dat")]), "No such file")


def test_cli_signoff_dir_without_table_fails(tmp_path):
    check_error(run_cli(["tc"], signoff_dir=tmp_path), "tc.dat")


def test_cli_without_signoff_dir_fails():
    check_error(run_cli(["tc"]), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("arguments", [[], ["nokit"], ["tc", "one.dat", "two.dat"]])
def test_cli_usage_fails(arguments):
    check_error(run_cli(arguments), "usage:")
