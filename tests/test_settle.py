import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agref.measure import settle_time  # noqa: E402

TIME = np.linspace(0, 150e-6, 1501)
RAMP_END = 10e-6
WINDOW = (1.164, 1.236)


def exponential(tau, start=0.0, final=1.2, delay=RAMP_END):
    """First-order approach to final after delay, from start."""
    wave = final + (start - final) * np.exp(-np.clip(TIME - delay, 0, None) / tau)
    return np.where(TIME < delay, start, wave)


# KNOWN ANSWERS

def test_first_order_settles_at_ln100_tau():
    tau = 5e-6
    settled = settle_time(TIME, exponential(tau), RAMP_END, *WINDOW)
    assert settled == pytest.approx(tau * np.log(100), abs=0.11e-6)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_time_constant_scales(factor):
    settled = settle_time(TIME, exponential(5e-6 * factor), RAMP_END, *WINDOW)
    assert settled == pytest.approx(5e-6 * factor * np.log(100), abs=0.11e-6)


def test_overshoot_from_above_counts():
    wave = exponential(5e-6, start=1.6)
    settled = settle_time(TIME, wave, RAMP_END, *WINDOW)
    assert settled == pytest.approx(5e-6 * np.log(0.4 / 0.012), abs=0.11e-6)


def test_last_excursion_wins():
    wave = np.full_like(TIME, 1.2)
    wave[(TIME > 20e-6) & (TIME < 21e-6)] = 1.0
    wave[(TIME > 40e-6) & (TIME < 41e-6)] = 1.1
    settled = settle_time(TIME, wave, RAMP_END, *WINDOW)
    assert settled == pytest.approx(41e-6 - RAMP_END, abs=0.11e-6)


def test_settled_before_ramp_end_is_zero():
    assert settle_time(TIME, np.full_like(TIME, 1.2), RAMP_END, *WINDOW) == 0.0


# A REFERENCE THAT NEVER STARTED

@pytest.mark.parametrize("final", [0.0, 0.6, 1.30])
def test_final_outside_window_gives_none(final):
    assert settle_time(TIME, np.full_like(TIME, final), RAMP_END, *WINDOW) is None


# GARBLED INPUT

@pytest.mark.parametrize(
    "time, vout, ramp_end, window",
    [
        (TIME[::-1], exponential(5e-6), RAMP_END, WINDOW),
        (TIME, exponential(5e-6)[:-1], RAMP_END, WINDOW),
        (TIME, np.where(TIME > 50e-6, np.nan, 1.2), RAMP_END, WINDOW),
        (TIME, exponential(5e-6), 200e-6, WINDOW),
        (TIME, exponential(5e-6), RAMP_END, (1.236, 1.164)),
        (TIME[:1], exponential(5e-6)[:1], 0.0, WINDOW),
    ],
)
def test_bad_input_fails(time, vout, ramp_end, window):
    with pytest.raises(ValueError):
        settle_time(time, vout, ramp_end, *window)


# COMMAND LINE

def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "agref.measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def write_table(path, time, vout):
    path.write_text("".join(f" {t:.9e}  {v:.9e}\n" for t, v in zip(time, vout)))
    return path


def test_command_prints_settle_us(tmp_path):
    table = write_table(tmp_path / "settle.dat", TIME, exponential(5e-6))
    done = run("settle", "10e-6", "1.164", "1.236", str(table))
    assert done.returncode == 0
    value = float(done.stdout.split("settle_us =")[1])
    assert value == pytest.approx(5 * np.log(100), abs=0.11)


def test_command_flat_zero_gives_nan(tmp_path):
    table = write_table(tmp_path / "settle.dat", TIME, np.zeros_like(TIME))
    done = run("settle", "10e-6", "1.164", "1.236", str(table))
    assert done.returncode == 0
    assert "settle_us = nan" in done.stdout


def test_command_garbled_table_fails(tmp_path):
    table = tmp_path / "settle.dat"
    table.write_text(" 0.0 1.2\n 1e-6 x\n")
    done = run("settle", "10e-6", "1.164", "1.236", str(table))
    assert done.returncode == 1
    assert done.stdout.startswith("ERROR:")


def test_command_missing_arguments_fail():
    done = run("settle", "10e-6")
    assert done.returncode == 1
    assert done.stdout.startswith("ERROR:")
