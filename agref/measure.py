import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

T_NOMINAL_C = 27.0
USAGE = ("usage: python3 -m agref.measure tc [FILE] | settle RAMP_END_S LOW_V HIGH_V [FILE]"
         " | loopfit [FILE] | noiseshares [FILE]")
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
class LoopFit:
    f_u_mhz: float
    p2_ratio: float  # lowest pole above f_u, over f_u, least over the accepted orders
    z_ratio: float  # lowest zero above f_u, over f_u, in magnitude, least over the accepted orders
    z_lhp: int  # 1 when that zero lies in the left half plane in every accepted order
    fit_orders: int  # orders within the error bound
    fit_lowest_order: int  # poles of the lowest of them
    fit_error_pct: float  # largest error of the accepted orders


@dataclass(frozen=True)
class OrderFit:
    poles: tuple  # roots over f_u
    zeros: tuple
    error: float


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

def _read_rows(path):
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
    return np.array(rows)


def read_wrdata(path):
    """Read a wrdata table, returning the scale and one value column per vector."""
    table = _read_rows(path)
    width = table.shape[1]
    if width % 2:
        raise ValueError(f"{path}: column count {width} is odd, expected (scale, value) pairs")

    # every vector carries its own copy of the scale
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale, equal_nan=True):
            raise ValueError(f"{path}: scale in column {column + 1} differs from column 1")
    return scale, table[:, 1::2]


def read_complex_wrdata(path):
    """Read a wrdata table of one complex vector of an ac run (frequency, real, imaginary)."""
    table = _read_rows(path)
    if table.shape[1] != 3:
        raise ValueError(f"{path}: column count {table.shape[1]}, expected 3 (frequency, real, imaginary)")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_one_vector(path, name):
    scale, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise ValueError(f"{path}: expected one vector ({name}), found {values.shape[1]}")
    return scale, values[:, 0]


def read_tc_table(path):
    """Read the temperature and vref columns of the tc bench output."""
    return read_one_vector(path, "vref")


# LOOP GAIN FIT

FIT_TOLERANCE = 0.01  # largest relative error of an accepted fit
FIT_DECADES = 2.0  # band on each side of f_u
FIT_MOST_POLES = 8
FIT_LEAST_POINTS = 20
DOUBLET = 0.2  # a pole and a zero this close, relative to the pole, are set aside


def unity_crossing(frequency, loop):
    """f_u and phase margin where |loop| first falls through 1."""
    frequency = _as_vector(frequency, "frequency")
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != frequency.shape:
        raise ValueError(f"frequency has {frequency.size} points but the loop gain has {loop.size}")
    if not np.all(np.isfinite(loop)):
        raise ValueError("the loop gain has a non-finite value")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise ValueError("frequency is not positive and strictly ascending")

    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossing above it")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")

    # log-log interpolation between the two points around the crossing
    index = int(below[0])
    share = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
    f_u = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    phase = np.unwrap(np.angle(loop))
    phase_u = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return f_u, 180.0 + math.degrees(phase_u)


def _rational_fit(s, response, zeros, poles, iterations=40):
    """Sanathanan-Koerner iteration for N(s)/D(s) with D(0) = 1, in relative error."""
    weight = 1 / np.abs(response)
    denominator = np.ones_like(s)
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / denominator)[:, None]
        target = response * weight / denominator
        real_matrix = np.vstack([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])

        # column scaling keeps the powers of s from swamping the solver
        norms = np.linalg.norm(real_matrix, axis=0)
        solution = np.linalg.lstsq(real_matrix / norms, real_target, rcond=None)[0] / norms
        numerator = solution[:zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], s)

    fitted = np.polyval(numerator[::-1], s) / denominator
    error = float(np.max(np.abs(fitted / response - 1)))
    return np.roots(denominator_coefficients[::-1]), np.roots(numerator[::-1]), error


def without_doublets(poles, zeros, doublet=DOUBLET):
    """Poles and zeros left once each zero within doublet of a pole, relative to that pole, is set aside with it."""
    poles = sorted(poles, key=abs)
    zeros = sorted(zeros, key=abs)
    for zero in list(zeros):
        if not poles:
            break
        nearest = min(poles, key=lambda pole: abs(pole - zero))
        if abs(nearest - zero) <= doublet * abs(nearest):
            poles.remove(nearest)
            zeros.remove(zero)
    return poles, zeros


def order_figures(fit):
    """Lowest pole and lowest zero above f_u of one fit, once its doublets are set aside."""
    poles, zeros = without_doublets(fit.poles, fit.zeros)
    high_poles = [pole for pole in poles if abs(pole) > 1]
    high_zeros = [zero for zero in zeros if abs(zero) > 1]
    if not high_poles:
        raise ValueError(f"the fit of {len(fit.poles)} poles has no pole above f_u")
    if not high_zeros:
        raise ValueError(f"the fit of {len(fit.poles)} poles has no zero above f_u")
    return min(high_poles, key=abs), min(high_zeros, key=abs)


def least_over_orders(fits):
    """Least p2 and zero ratios over the fits, and 1 when every fit's zero lies in the left half plane."""
    if not fits:
        raise ValueError("no fit to read poles and zeros from")
    figures = [order_figures(fit) for fit in fits]
    p2_ratio = min(abs(pole) for pole, _ in figures)
    z_ratio = min(abs(zero) for _, zero in figures)
    z_lhp = int(all(zero.real < 0 for _, zero in figures))
    return float(p2_ratio), float(z_ratio), z_lhp


def fit_loop(frequency, loop, tolerance=FIT_TOLERANCE):
    """Poles and zeros of the loop gain from least-squares rational fits.

    The fits cover FIT_DECADES on each side of f_u. Every order whose largest
    relative error is within tolerance is kept, and the figures are the least
    over them, so a row on them holds for each fit of that accuracy rather
    than for where one order happens to place a root. Frequencies are scaled
    by f_u, so each root's magnitude is its ratio to f_u.
    """
    f_u, _ = unity_crossing(frequency, loop)
    band = (frequency >= f_u / 10 ** FIT_DECADES) & (frequency <= f_u * 10 ** FIT_DECADES)
    if np.count_nonzero(band) < FIT_LEAST_POINTS:
        raise ValueError(
            f"only {np.count_nonzero(band)} points lie within {FIT_DECADES:g} decades of f_u "
            f"({f_u:.4g} Hz), at least {FIT_LEAST_POINTS} are needed")
    s = 1j * frequency[band] / f_u
    response = np.asarray(loop)[band]

    accepted = []
    best_error = math.inf
    for poles in range(2, FIT_MOST_POLES + 1):
        if 2 * poles > s.size:
            break
        pole_roots, zero_roots, error = _rational_fit(s, response, poles - 1, poles)
        best_error = min(best_error, error)
        if error <= tolerance:
            accepted.append(OrderFit(tuple(pole_roots), tuple(zero_roots), error))
    if not accepted:
        raise ValueError(
            f"no rational fit of up to {FIT_MOST_POLES} poles is within {tolerance:.1%} "
            f"(best {best_error:.2%}), so the data are too noisy or too short")

    p2_ratio, z_ratio, z_lhp = least_over_orders(accepted)
    return LoopFit(
        f_u_mhz=f_u / 1e6,
        p2_ratio=p2_ratio,
        z_ratio=z_ratio,
        z_lhp=z_lhp,
        fit_orders=len(accepted),
        fit_lowest_order=len(accepted[0].poles),
        fit_error_pct=100 * max(fit.error for fit in accepted),
    )


# NOISE SHARES

# Groups by device kind and place, because the extracted core renames its
# devices. The amplifier stays a schematic, so its loads keep their names.
NOISE_GROUPS = {
    "pair": lambda name: ".xcore." in name and "sg13_hv_pmos" in name,
    "mirror": lambda name: ".xamp.xm3." in name or ".xamp.xm4." in name,
    "resistors": lambda name: ".xcore." in name and name.endswith(".nr1"),
    "npn": lambda name: ".xcore." in name and "qnpn13g2" in name,
}
NOISE_LINE = re.compile(r"onoise_(.+?) = (\S+)$")
NOISE_SUM_TOLERANCE = 0.02


def read_noise_print(path):
    """Read ngspice's 'print all' of a one-point noise1 plot.

    Returns the total output noise and each device's part, both in V/rtHz.
    A device's own terms (flicker, thermal, ends) are dropped, because the
    device's line already holds their sum.
    """
    path = Path(path)
    parts = {}
    total = None
    for number, line in enumerate(path.read_text(encoding="ascii", errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line.startswith("onoise_"):
            continue
        match = NOISE_LINE.fullmatch(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise ValueError(f"{path}:{number}: cannot read '{line}'")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: noise {value} is not a finite positive density")
        if name == "spectrum":
            total = value
        else:
            parts.setdefault(name, value)
    if total is None:
        raise ValueError(f"{path}: no onoise_spectrum line")
    if not parts:
        raise ValueError(f"{path}: no device noise lines")

    names = sorted(parts)
    devices = {}
    for name in names:
        if any(len(other) < len(name) and name.startswith(other) and name[len(other)] in "_ "
               for other in names):
            continue
        devices[name] = parts[name]
    return total, devices


def noise_shares(total, devices):
    """Share of the output noise power of each group, in percent."""
    power = sum(value ** 2 for value in devices.values())
    if total <= 0:
        raise ValueError(f"total noise {total} must be positive")
    if abs(power / total ** 2 - 1) > NOISE_SUM_TOLERANCE:
        raise ValueError(
            f"the devices add up to {math.sqrt(power):.4g} V/rtHz but the total is {total:.4g} V/rtHz")

    shares = {group: 0.0 for group in NOISE_GROUPS}
    shares["other"] = 0.0
    for name, value in devices.items():
        group = next((group for group, test in NOISE_GROUPS.items() if test(name)), "other")
        shares[group] += 100 * value ** 2 / power
    return shares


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


def _one_file(arguments, default):
    """The command's only argument, or the bench's own output in its run folder."""
    if len(arguments) > 1:
        raise ValueError(USAGE)
    return Path(arguments[0]) if arguments else _run_file(default)


def _tc_command(arguments):
    path = _one_file(arguments, "tc.dat")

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


def _loopfit_command(arguments):
    path = _one_file(arguments, "loop.dat")

    frequency, loop = read_complex_wrdata(path)
    result = fit_loop(frequency, loop)
    return [f"{field.name} = {getattr(result, field.name):.6g}" for field in fields(result)]


def _noiseshares_command(arguments):
    path = _one_file(arguments, "noise_parts.txt")

    total, devices = read_noise_print(path)
    shares = noise_shares(total, devices)
    return [f"share_{group}_pct = {share:.4g}" for group, share in shares.items()]


COMMANDS = {
    "tc": _tc_command,
    "settle": _settle_command,
    "loopfit": _loopfit_command,
    "noiseshares": _noiseshares_command,
}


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
