import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agref.measure import fit_loop, read_complex_wrdata, read_one_vector  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
HERE = Path(__file__).resolve().parent


def figure(height=3.2):
    fig, axis = plt.subplots(figsize=(6.0, height), dpi=110)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(HERE / name)
    plt.close(fig)


def run_file(runs, bench, where, name):
    path = runs / bench / where / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff run signoff/agref.toml first")
    return path


# VREF AGAINST TEMPERATURE

def vref_temperature(runs):
    fig, axis = figure()
    for corner in CORNERS:
        table = np.loadtxt(run_file(runs, "model", corner, "model_curve.dat"))
        axis.plot(table[:, 0], table[:, 2] * 1e3, "o", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, extracted")
        axis.plot(table[:, 0], table[:, 1] * 1e3, "-", linewidth=1, color=COLOURS[corner],
                  label=f"{corner}, model")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("vref (mV)")
    axis.legend(fontsize=7, ncol=3, loc="center")
    save(fig, "vref_temperature.png")


# NOISE AND SUPPLY REJECTION

def against_frequency(runs, bench, table, scale, limit, ylabel, name, logarithmic):
    fig, axis = figure()
    for corner in CORNERS:
        frequency, value = read_one_vector(run_file(runs, bench, corner, table), bench)
        axis.semilogx(frequency, scale(value), color=COLOURS[corner], label=corner)
    axis.plot([1e4], [limit], "kv" if logarithmic else "k^", label="limit at 10 kHz")
    if logarithmic:
        axis.set_yscale("log")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    save(fig, name)


def noise(runs):
    against_frequency(runs, "noise", "noise_spectrum.dat", lambda density: density * 1e9, 400,
                      "Output noise (nV/rtHz)", "noise.png", True)


def psrr(runs):
    against_frequency(runs, "psrr", "psrr.dat", lambda gain_db: -gain_db, 40,
                      "Supply rejection (dB)", "psrr.png", False)


# LOOP GAIN

def loop(runs, corner="tt"):
    frequency, gain = read_complex_wrdata(run_file(runs, "loop", corner, "loop.dat"))
    fit = fit_loop(frequency, gain)
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=110, sharex=True)
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
        for ratio, style, label in ((1.0, "k:", "f_u"), (fit.p2_ratio, "r--", "p2"), (fit.z_ratio, "g--", "zero")):
            axis.axvline(fit.f_u_mhz * 1e6 * ratio, linestyle=style[1:], color=style[0], linewidth=1,
                         label=f"{label} {fit.f_u_mhz * ratio:.2f} MHz")
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.legend(fontsize=7)
    save(fig, "loop.png")


# START-UP

def startup(runs):
    fig, axis = figure()
    for corner in CORNERS:
        for temp_c, style in (("-40", "-"), ("85", "--")):
            where = f"{corner}_temp_{temp_c}"
            time, vref = read_one_vector(run_file(runs, "startup", where, "settle.dat"), "vref")
            axis.plot(time * 1e6, vref, style, color=COLOURS[corner], label=f"{corner}, {temp_c} C")
    axis.set_xlim(0, 30)
    axis.set_xlabel("Time from the start of the 10 us supply ramp (us)")
    axis.set_ylabel("vref (V)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, "startup.png")


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/agref/spec")
    for plot in (vref_temperature, noise, psrr, loop, startup):
        plot(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
