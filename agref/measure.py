import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

T_NOMINAL_C = 27.0
USAGE = "usage: python3 -m agref.measure tc [FILE] | settle RAMP_END_S LOW_V HIGH_V [FILE]"
SETTLE_BAND = 0.01

# Python's float() also takes forms such as "1_000" and "infinity", which
# ngspice never writes, so every token is matched against this pattern first.
NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf)", re.IGNORECASE)


# RESULTS

@dataclass(frozen=True)
class TcResult:
    tc_ppm: float  # ppm/C
    vref_nom_v: float
    vref_min_v: float
    vref_max_v: float
    t_at_min_c: float
    t_at_max_c: float


@dataclass(frozen=True)
class SpreadResult:
    mean: float
    sigma: float  # sample, ddof = 1
    three_sigma_percent: float


# INPUT CHECKS

def _as_vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if vector.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {vector.shape}")

    bad = np.flatnonzero(~np.isfinite(vector))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value ({vector[bad[0]]}) at index {bad[0]}")
    return vector


def _paired(scale, values, scale_name, value_name, least):
    scale = _as_vector(scale, scale_name)
    values = _as_vector(values, value_name)
    if scale.size != values.size:
        raise ValueError(f"{scale_name} has {scale.size} points but {value_name} has {values.size}")
    if scale.size < least:
        raise ValueError(f"at least {least} {scale_name} points are needed, got {scale.size}")
    return scale, values


# TEMPERATURE COEFFICIENT

def box_tc(temperature, vref, t_nominal=T_NOMINAL_C):
    """Box-method TC of vref over the sweep, normalised to vref at t_nominal."""
    temperature, vref = _paired(temperature, vref, "temperature", "vref", 3)
    t_nominal = float(t_nominal)
    if not math.isfinite(t_nominal):
        raise ValueError(f"nominal temperature {t_nominal} is not finite")

    # sweep order
    ordered = np.sort(temperature)
    repeated = ordered[1:][np.diff(ordered) == 0]
    if repeated.size:
        raise ValueError(f"temperature {repeated[0]:g} C appears more than once")
    step = np.diff(temperature)
    if np.all(step < 0):
        temperature = temperature[::-1]
        vref = vref[::-1]
    elif not np.all(step > 0):
        raise ValueError("temperatures are neither ascending nor descending")

    # nominal point
    t_low = float(temperature[0])
    t_high = float(temperature[-1])
    if not t_low <= t_nominal <= t_high:
        raise ValueError(
            f"nominal temperature {t_nominal:g} C is outside the sweep ({t_low:g} to {t_high:g} C)")
    vref_nom = float(np.interp(t_nominal, temperature, vref))
    if vref_nom <= 0:
        raise ValueError(f"vref at {t_nominal:g} C is {vref_nom:g} V, it must be positive")

    # A tie for the extreme resolves to the coldest point in either sweep
    # direction, because the sweep is put in ascending order above.
    low = int(np.argmin(vref))
    high = int(np.argmax(vref))
    tc_ppm = (vref[high] - vref[low]) / (vref_nom * (t_high - t_low)) * 1e6

    return TcResult(
        tc_ppm=float(tc_ppm),
        vref_nom_v=vref_nom,
        vref_min_v=float(vref[low]),
        vref_max_v=float(vref[high]),
        t_at_min_c=float(temperature[low]),
        t_at_max_c=float(temperature[high]),
    )


# SETTLING

def settle_time(time, vout, ramp_end, low, high, band=SETTLE_BAND):
    """Time after ramp_end from which vout stays within band of its final value.

    Returns None when the final value lies outside low..high, because a
    reference that never started also holds still, and settles at once.
    """
    time, vout = _paired(time, vout, "time", "vout", 2)
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly ascending")
    if not low < high:
        raise ValueError(f"the window {low:g} to {high:g} V is empty")
    if not time[0] <= ramp_end < time[-1]:
        raise ValueError(f"ramp end {ramp_end:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")

    final = float(vout[-1])
    if not low <= final <= high:
        return None

    outside = np.flatnonzero(np.abs(vout - final) > band * abs(final))
    if outside.size == 0:
        return 0.0
    # the first point back inside the band after the last excursion
    settled = float(time[outside[-1] + 1])
    return max(0.0, settled - ramp_end)


# NGSPICE WRDATA TABLES

def read_wrdata(path):
    """Read a wrdata table, returning the scale and one value column per vector."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text table (byte {error.start} is not ASCII)") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if width is None:
            width = len(tokens)
            first = number
        elif len(tokens) != width:
            raise ValueError(
                f"{path}:{number}: column count {len(tokens)}, but line {first} has {width}")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise ValueError(f"{path}:{number}: '{token}' is not a number")
        rows.append([float(token) for token in tokens])

    if not rows:
        raise ValueError(f"{path}: no data")
    if width % 2:
        raise ValueError(f"{path}: column count {width} is odd, expected (scale, value) pairs")

    # every vector carries its own copy of the scale
    table = np.array(rows)
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale, equal_nan=True):
            raise ValueError(f"{path}: scale in column {column + 1} differs from column 1")
    return scale, table[:, 1::2]


def read_one_vector(path, name):
    scale, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise ValueError(f"{path}: expected one vector ({name}), found {values.shape[1]}")
    return scale, values[:, 0]


def read_tc_table(path):
    """Read the temperature and vref columns of the tc bench output."""
    return read_one_vector(path, "vref")


# MISMATCH SPREAD

def spread_stats(samples):
    """Mean, sample sigma and 3 sigma over mean in percent."""
    samples = _as_vector(samples, "samples")
    if samples.size < 2:
        raise ValueError(f"at least 2 samples are needed, got {samples.size}")

    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    if mean == 0:
        raise ValueError("mean is zero, so the relative spread is undefined")

    # Divide by the magnitude to keep the spread positive for a negative
    # quantity such as an offset.
    return SpreadResult(mean=mean, sigma=sigma, three_sigma_percent=3 * sigma / abs(mean) * 100)


# COMMAND LINE

def _run_file(name):
    run_folder = os.environ.get("SIGNOFF_DIR", "")
    if not run_folder:
        raise ValueError("SIGNOFF_DIR is not set and no FILE was given")
    return Path(run_folder) / name


def _tc_command(arguments):
    if len(arguments) > 1:
        raise ValueError(USAGE)
    path = Path(arguments[0]) if arguments else _run_file("tc.dat")

    temperature, vref = read_tc_table(path)
    result = box_tc(temperature, vref)
    return [f"{field.name} = {getattr(result, field.name):.12g}" for field in fields(result)]


def _settle_command(arguments):
    if len(arguments) not in (3, 4):
        raise ValueError(USAGE)
    ramp_end, low, high = (float(word) for word in arguments[:3])
    path = Path(arguments[3]) if len(arguments) == 4 else _run_file("settle.dat")

    time, vout = read_one_vector(path, "vref")
    settled = settle_time(time, vout, ramp_end, low, high)
    if settled is None:
        return [f"settle: final output {vout[-1]:.6g} V is outside {low:g} to {high:g} V, so no settling time",
                "settle_us = nan"]
    return [f"settle_us = {settled * 1e6:.6g}"]


COMMANDS = {"tc": _tc_command, "settle": _settle_command}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if not arguments or arguments[0] not in COMMANDS:
            raise ValueError(USAGE)
        lines = COMMANDS[arguments[0]](arguments[1:])
    except (OSError, ValueError) as error:
        print(f"ERROR: {error}")
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
