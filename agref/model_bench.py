import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from agref import model
from agref.measure import NUMBER, read_wrdata, read_tc_table

ROOT = Path(__file__).resolve().parents[1]

TEMPS_C = list(range(-40, 86, 5))  # the tc bench's sweep
BLOCK_TEMPS_C = [-40, -15, 10, 35, 60, 85]
VBE_SWEEP_V = (0.30, 1.00, 0.0025)
RPPD_CURRENTS_A = (10e-6, 30e-6)
RPPD_UNIT = "rppd w=2u l=13.9u"
NPN_UNIT = "npn13G2 Nx=1 selft=0"
NOISE_HZ = 1e4
OFFSET_SAMPLES = 20
MISMATCH_UNITS = 200
RESISTORS = ("ra1", "ra2", "r3", "r4", "r5")

PRINTED = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*(" + NUMBER.pattern + r")\s*$", re.IGNORECASE)
SPICE_FAILURE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|.*is not available)",
                           re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# SIMULATION

class Run:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.header_text = self.header.read_text()

    def deck(self, name, body, header=None):
        header = header or self.header
        text = f"agref model block run {name}\n.include {header}\n.include {self.netlist}\n{body}\n.end\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def simulate(self, name, body, header=None):
        path = self.deck(name, body, header)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        failures = [line for line in log.splitlines() if SPICE_FAILURE.match(line)]
        if result.returncode != 0 or failures:
            reason = failures[0].strip() if failures else f"exit code {result.returncode}"
            raise BenchError(f"ngspice run {name} failed: {reason} (see {name}.log)")
        return printed(log)

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch sections and a fixed seed."""
        text = re.sub(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?$",
                      r"\1\2_mismatch", self.header_text, flags=re.MULTILINE | re.IGNORECASE)
        text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
        if count != 1:
            raise BenchError(f"{self.header}: expected one seed option, found {count}")
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def corner_params(self):
        return "\n".join(line for line in self.header_text.splitlines() if line.startswith(".param"))


def printed(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name, run):
    if name not in values or not np.isfinite(values[name]):
        raise BenchError(f"run {run} printed no value for {name}")
    return values[name]


def temperature_label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"p{temp_c:g}"


# NPN UNIT

def npn_table(run, header=None, prefix=""):
    lines = [f"vbe b 0 0.6", "vmc b c 0", f"xq c b 0 0 {NPN_UNIT}", ".control"]
    start, stop, step = VBE_SWEEP_V
    for temp_c in TEMPS_C:
        lines += [f"option temp={temp_c}", f"dc vbe {start} {stop} {step}",
                  f"wrdata {prefix}npn_{temperature_label(temp_c)}.dat i(vmc) i(vbe)"]
    run.simulate(f"{prefix}npn_unit", "\n".join(lines + [".endc"]), header)

    ic, ib = [], []
    for temp_c in TEMPS_C:
        vbe, currents = read_wrdata(run.folder / f"{prefix}npn_{temperature_label(temp_c)}.dat")
        collector = currents[:, 0]
        base = -currents[:, 1] - collector  # the source delivers ic + ib
        ic.append(collector.tolist())
        ib.append(base.tolist())
    return {"temps_c": TEMPS_C, "vbe_v": vbe.tolist(), "ic_a": ic, "ib_a": ib}


# RPPD UNIT

def rppd_table(run, header=None, prefix=""):
    low, high = RPPD_CURRENTS_A
    body = f"""ilow 0 nlow {low}
xlow nlow 0 0 {RPPD_UNIT}
ihigh 0 nhigh {high}
xhigh nhigh 0 0 {RPPD_UNIT}
.control
dc temp {TEMPS_C[0]} {TEMPS_C[-1]} 5
wrdata {prefix}rppd.dat v(nlow) v(nhigh)
.endc"""
    run.simulate(f"{prefix}rppd_unit", body, header)
    temps, volts = read_wrdata(run.folder / f"{prefix}rppd.dat")
    if not np.allclose(temps, TEMPS_C):
        raise BenchError(f"{prefix}rppd.dat: temperatures differ from the sweep")
    return {"temps_c": TEMPS_C, "current_a": [low, high], "ohm": (volts / np.array([low, high])).tolist()}


# CROSSED NPN AND RESISTOR CORNERS

# The kit's npn and rppd corners vary apart, so the units are also run with
# one at its worst and the other at its best. No MOS device takes part, so
# the tables do not depend on the run's own corner.
CROSSED = {"hbt_wcs_res_bcs": ("hbt_wcs", "res_bcs"), "hbt_bcs_res_wcs": ("hbt_bcs", "res_wcs")}


def crossed_header(run, name, hbt, res):
    text = run.header_text
    for library, section in (("HBT", hbt), ("RES", res)):
        text, count = re.subn(rf"^(\.lib\s+\S*corner{library}\.lib\s+)\w+$", rf"\g<1>{section}", text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise BenchError(f"{run.header}: expected one corner{library}.lib section, found {count}")
    path = run.folder / f"header_{name}.spice"
    path.write_text(text)
    return path


def crossed_units(run):
    tables = {}
    for name, (hbt, res) in CROSSED.items():
        header = crossed_header(run, name, hbt, res)
        tables[name] = {"npn_unit": npn_table(run, header, f"{name}_"),
                        "rppd_unit": rppd_table(run, header, f"{name}_")}
    return tables


# AMPLIFIER WITH ITS INPUTS FORCED

FIXTURE = ROOT / "benches" / "model_fixture.spice"
FORCED_INPUTS = "vva va 0 dc 0.6 ac 1\nvvb vb 0 dc 0.6"
SWEEP_SPAN_V = 3e-3  # each side of va, with margin for the offset
SWEEP_STEP_V = 30e-6
GAIN_STEP_V = 0.02  # vref each side of its target for the gain


def amplifier_sweep(label, temp_c, point):
    """Sweep vb through va and find where vref crosses its target."""
    low, high = point.va - SWEEP_SPAN_V, point.va + SWEEP_SPAN_V
    target = point.vref
    return [f"option temp={temp_c:g}", f"alter vva dc={point.va:.9g}",
            f"dc vvb {low:.9g} {high:.9g} {SWEEP_STEP_V:g}",
            f"meas dc vb_{label} when v(vref)={target:.9g}",
            f"meas dc vb_high_{label} when v(vref)={target + GAIN_STEP_V:.9g}",
            f"meas dc vb_low_{label} when v(vref)={target - GAIN_STEP_V:.9g}",
            f"meas dc load_{label} find i(vload) when v(vref)={target:.9g}",
            f"meas dc vptat_{label} find v(vptat) when v(vref)={target:.9g}",
            f"print vb_{label} vb_high_{label} vb_low_{label} load_{label} vptat_{label}"]


def crossing(values, label, point, run):
    vb = need(values, f"vb_{label}", run)
    span = need(values, f"vb_low_{label}", run) - need(values, f"vb_high_{label}", run)
    if span <= 0:
        raise BenchError(f"run {run}: vref does not fall as vb rises at {label}")
    return {"offset_v": point.va - vb, "vref_v": point.vref, "gain": 2 * GAIN_STEP_V / span,
            "load_a": need(values, f"load_{label}", run), "vptat_v": need(values, f"vptat_{label}", run)}


def amplifier_runs(run, params, corner_temp_c):
    points = {temp_c: model.operating_point(params, temp_c, errors=("beta", "resistor_tc"))
              for temp_c in BLOCK_TEMPS_C + [corner_temp_c]}

    lines = [f".include {FIXTURE}", FORCED_INPUTS, ".control"]
    for index, temp_c in enumerate(BLOCK_TEMPS_C):
        lines += amplifier_sweep(index, temp_c, points[temp_c])
    lines += amplifier_sweep("corner", corner_temp_c, points[corner_temp_c])
    lines += ["alter vvb dc=$&vb_corner", "op",
              f"noise v(vref) vva lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
              "let amplifier_in = inoise_spectrum", "print amplifier_in", ".endc"]
    values = run.simulate("amplifier", "\n".join(lines))

    found = [crossing(values, index, points[temp_c], "amplifier") for index, temp_c in enumerate(BLOCK_TEMPS_C)]
    corner = crossing(values, "corner", points[corner_temp_c], "amplifier")
    amplifier = {"temps_c": BLOCK_TEMPS_C, **{key: [point[key] for point in found]
                                              for key in ("offset_v", "vref_v", "gain")}}
    load = {"temps_c": BLOCK_TEMPS_C, "current_a": [point["load_a"] for point in found]}
    extra = {"vptat_v": [point["vptat_v"] for point in found], "vptat_corner_v": corner["vptat_v"],
             "gain_corner": corner["gain"], "amplifier_in_v": need(values, "amplifier_in", "amplifier")}
    return amplifier, load, extra


# CLOSED-LOOP SAMPLES

# The fixture without its forced inputs is the whole reference in its loop, so
# Q1's area and the Ra units reach vptat and vref as in the part.
SAMPLE_FIGURES = ("vr3", "offset", "vptat", "vc2", "vref")
LEAST_VR3_V = 0.02  # far below the running core's 40 to 60 mV, far above a stalled one


def sample_deck(point, temp_c):
    lines = [f".include {FIXTURE}",
             f".nodeset v(va)={point.va:.6g} v(vb)={point.vb:.6g} v(vc2)={point.vc2:.6g}",
             ".control", f"option temp={temp_c:g}", "op",
             "let sample_vr3 = v(vb) - v(vc2)",
             "let sample_offset = v(va) - v(vb)",
             "let sample_vptat = v(vptat)",
             "let sample_vc2 = v(vc2)",
             "let sample_vref = v(vref)",
             "print " + " ".join(f"sample_{name}" for name in SAMPLE_FIGURES),
             ".endc"]
    return "\n".join(lines)


def sample_offset(values, point, gain):
    """Offset at the fixture's output level from the closed loop's input difference.

    In the loop va - vb also carries the output's distance from that level over
    the gain, which is taken off so that the figure matches the fixture's.
    """
    return values["offset"] - (values["vref"] - point.vref) / gain


def mismatch_samples(run, params, corner_temp_c, gain):
    point = model.operating_point(params, corner_temp_c)
    body = sample_deck(point, corner_temp_c)
    samples = {f"{name}_v": [] for name in SAMPLE_FIGURES if name != "vr3"}
    for seed in range(1, OFFSET_SAMPLES + 1):
        name = f"sample_seed{seed}"
        printed_values = run.simulate(name, body, run.mismatch_header(seed))
        values = {figure: need(printed_values, f"sample_{figure}", name) for figure in SAMPLE_FIGURES}
        if values["vr3"] < LEAST_VR3_V:
            raise BenchError(f"run {name}: {values['vr3'] * 1e3:.3g} mV across R3, the core is not running")
        samples["offset_v"].append(sample_offset(values, point, gain))
        for figure in ("vptat", "vc2", "vref"):
            samples[f"{figure}_v"].append(values[figure])
    return float(np.std(samples["offset_v"], ddof=1)), samples


# UNIT NOISE AND MISMATCH

def unit_noise(run, params, load, corner_temp_c):
    point = model.operating_point(params, corner_temp_c)
    design = model.DESIGN
    q2_current = point.i2 - np.interp(corner_temp_c, load["temps_c"], load["current_a"])
    sources = {
        "q1": (point.i1 / design.q1_units, NPN_UNIT, True),
        "q2": (q2_current / design.q2_units, NPN_UNIT, True),
        "ra1": (point.i1, RPPD_UNIT, False),
        "ra2": (point.i2, RPPD_UNIT, False),
        "r3": (point.i2, RPPD_UNIT, False),
        "r4": (point.i_r4, RPPD_UNIT, False),
        "r5": (point.i_r5, RPPD_UNIT, False),
    }
    lines = []
    control = [".control", "op"]
    for name, (current, device, diode) in sources.items():
        lines.append(f"i{name} 0 n{name} dc {current:.9g} ac 1")
        lines.append(f"x{name} n{name} n{name} 0 0 {device}" if diode else f"x{name} n{name} 0 0 {device}")
        control += [f"noise v(n{name}) i{name} lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                    f"let unit_{name} = onoise_spectrum", f"print unit_{name}"]
    values = run.simulate("unit_noise", "\n".join(lines + control + [".endc"]))
    densities = {name: need(values, f"unit_{name}", "unit_noise") for name in sources}
    return ({"q1": densities["q1"], "q2": densities["q2"]},
            {name: densities[name] for name in RESISTORS})


def unit_mismatch(run, params, corner_temp_c):
    point = model.operating_point(params, corner_temp_c)
    current = point.i1 / model.DESIGN.q1_units
    lines = []
    for index in range(MISMATCH_UNITS):
        lines += [f"iq{index} 0 q{index} {current:.9g}", f"xq{index} q{index} q{index} 0 0 {NPN_UNIT}",
                  f"ir{index} 0 r{index} {RPPD_CURRENTS_A[0]}", f"xr{index} r{index} 0 0 {RPPD_UNIT}"]
    nodes = " ".join(f"v(q{index}) v(r{index})" for index in range(MISMATCH_UNITS))
    lines += [".control", "op", f"print {nodes}", ".endc"]
    values = run.simulate("unit_mismatch", "\n".join(lines), run.mismatch_header(1))

    vbe = np.array([need(values, f"v(q{index})", "unit_mismatch") for index in range(MISMATCH_UNITS)])
    drop = np.array([need(values, f"v(r{index})", "unit_mismatch") for index in range(MISMATCH_UNITS)])
    return {"npn_area": float(np.std(vbe, ddof=1) / point.nvt1),
            "rppd_unit": float(np.std(drop, ddof=1) / np.mean(drop))}


# WHOLE CIRCUIT

def whole_circuit(run, bench):
    """A bench of benches/ on the same netlist, with the fixture's cells taken from the netlist."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    body = [f".include {cells}", f".include {ROOT / 'circuits' / 'agref.spice'}",
            f".include {ROOT / 'build' / 'agref_tar.spice'}"]
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = "harness.spice" if words[1] == "fixture.spice" else words[1]
            line = f".include {ROOT / 'benches' / name}"
        if words and words[0].lower() == ".end":
            break
        body.append(line)
    body.append(run.corner_params())
    return run.simulate(f"whole_{bench}", "\n".join(body))


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def collect(run, corner, corner_temp_c):
    data = {"temp_c": corner_temp_c, "npn_unit": npn_table(run), "rppd_unit": rppd_table(run)}

    # first pass: the core alone, so the block runs sit at the right voltages
    first = dict(data, amplifier={"temps_c": BLOCK_TEMPS_C, "offset_v": [0.0] * 6, "vref_v": [1.2] * 6,
                                  "gain": [1e12] * 6},
                 vc2_load={"temps_c": BLOCK_TEMPS_C, "current_a": [0.0] * 6},
                 noise={"freq_hz": NOISE_HZ, "amplifier_in_v": 0.0, "npn_unit_v": {"q1": 0.0, "q2": 0.0},
                        "rppd_unit_v": {name: 0.0 for name in RESISTORS}},
                 mismatch={"npn_area": 0.0, "rppd_unit": 0.0, "offset_v": 0.0})
    params = model.parameters_from_dict(first, where=f"{corner} first pass")

    data["amplifier"], data["vc2_load"], extra = amplifier_runs(run, params, corner_temp_c)
    params = model.parameters_from_dict(dict(first, amplifier=data["amplifier"], vc2_load=data["vc2_load"]),
                                        where=f"{corner} block runs")
    npn_noise, rppd_noise = unit_noise(run, params, data["vc2_load"], corner_temp_c)
    data["noise"] = {"freq_hz": NOISE_HZ, "amplifier_in_v": extra["amplifier_in_v"],
                     "npn_unit_v": npn_noise, "rppd_unit_v": rppd_noise}
    sigma_offset, samples = mismatch_samples(run, params, corner_temp_c, extra["gain_corner"])
    data["mismatch"] = dict(unit_mismatch(run, params, corner_temp_c), offset_v=sigma_offset)
    data["vptat"] = {"temps_c": BLOCK_TEMPS_C, "volts": extra["vptat_v"]}
    data["vptat"]["corner_v"] = extra["vptat_corner_v"]
    data["samples"] = samples
    data["crossed"] = crossed_units(run)
    return data


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        corner_temp_c = float(environment("SIGNOFF_TEMP"))
        run = Run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))

        data = collect(run, corner, corner_temp_c)
        (folder / "parameters.json").write_text(json.dumps({corner: data}, indent=1))
        params = model.load_parameters(folder / "parameters.json", corner)

        # transistors
        whole_circuit(run, "tc")
        temps, transistors = read_tc_table(folder / "tc.dat")
        noise = whole_circuit(run, "noise")
        transistor_noise = need(noise, "vn_10k_nv", "whole_noise") * 1e-9

        # model against transistors
        predicted = model.vref_curve(params, temps)
        gap = predicted - transistors
        model_noise, noise_parts = model.noise_density(params)
        sigma, sigma_parts = model.sigma_vref(params, corner_temp_c)
        budget = model.error_budget(params, corner_temp_c)
        np.savetxt(folder / "model_curve.dat", np.column_stack([temps, predicted, transistors]),
                   header="temp_c model_v transistors_v")
    except (BenchError, model.ModelError, OSError, ValueError) as error:
        print(f"ERROR: {error}")
        return 1

    worst = int(np.argmax(np.abs(gap)))
    lines = [f"vout_err_uv = {abs(gap[worst]) * 1e6:.6g}",
             f"vout_err_at_c = {temps[worst]:g}",
             f"noise_err_pct = {abs(model_noise / transistor_noise - 1) * 100:.6g}",
             f"noise_nv = {model_noise * 1e9:.6g}",
             f"sigma_mv = {sigma * 1e3:.6g}",
             f"vref_v = {model.vref_curve(params, [corner_temp_c])[0]:.6g}"]
    lines += [f"budget_{term}_uv = {value * 1e6:.6g}" for term, value in budget.items()]
    lines += [f"noise_{part}_nv = {value * 1e9:.6g}" for part, value in noise_parts.items()]
    lines += [f"sigma_{part}_mv = {value * 1e3:.6g}" for part, value in sigma_parts.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
