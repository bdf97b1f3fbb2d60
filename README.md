# agref

agref is a 1.2 V bandgap reference, hard IP on IHP SG13G2, for the synthesizer
and the ADC of a 2.4 GHz transceiver. A Kuijk core of npn13G2 at a 1:8 emitter
ratio sets the output. A two-stage Miller amplifier with a PMOS input pair and
a nulling resistor in series with its Miller capacitor drives the output
directly. A cascoded PMOS mirror copies the core current to the amplifier, and
a start-up circuit takes the self-biased loop out of its zero-current state. A
test multiplexer routes VBE, a PTAT voltage or vref to the test pad under a
serial register on the chip's 1.2 V logic supply. There is no trim, so every
error is untrimmed.

```
 vdd 3.0 to 3.6 V                                       vddl 1.2 V
   |                                                      |
   +-- agref_bias: Q3 (16 units at vc2, cascoded)          agref_tar (sg13g2_stdcell)
   |     cascoded PMOS mirror -> pbias, pcas, vptat        sclk sdi sload rst_n -> en_vbe en_ptat en_vref, sdo
   |                                                       |
   +-- agref_startup: Qs (32 units at vc2) against         agref_tmux: level shifters vddl -> vdd,
   |     0.3 + 0.6 uA pull-ups; pulls pbias and shorts     one TG and one Riso a source, pull-down
   |     d1 to d2 until the core runs                      vc2 (200k), vptat (200k), vref (300k) -> atest
   |
   +-- agref_amp: cascoded 40 uA tail, NMOS mirror, M6,
   |     cascoded M7, Cc 2.8 pF + Rz 10.4k
   |                    | tail d1 d2
   +-- agref_core (drawn): M1/M2 320u/2u, Ra Ra R3 R4 R5
                 as 74 rppd units, Q1 (16 units), Q2 (128 units)
                        |
                       vref -> 10 pF and the next stage
```

## Results

The drawn core is simulated from its extracted netlist (capacitance only) in every bench, with the amplifier, bias, start-up, test multiplexer and register as schematics with estimated wire loads and junction areas. Every figure below is from `signoff run signoff/agref.toml` on this design (the dip rows from `signoff sim signoff/agref.toml dip` at each corner), in ngspice at transistor level, except the core's own rows, which are from `signoff run signoff/core.toml`. No figure comes from the model, which is not built yet. The corners are tt (27 C, 3.3 V), slow_cold (ss, wcs passives and npn, -40 C, 3.0 V) and fast_hot (ff, bcs passives and npn, 85 C, 3.6 V).

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| noise_10k | at most 400 nV/rtHz | 217.9 | 195.9 | 231.4 | extracted core | met |
| tc_box | at most 75 ppm/C | 8.6 | 23.3 | 17.0 | extracted core | met |
| tc_box_mismatch | at most 75 ppm/C, 20 samples at tt | 41.1 worst (sample 5) | | | extracted core | met |
| psrr_10k | at least 40 dB | 87.9 | 87.9 | 88.5 | extracted core | met |
| phase_margin | at least 55 deg | 67.5 | 66.6 | 67.2 | extracted core | met |
| settle | at most 50 us, at -40 and 85 C | 0 | 0 | 0 | extracted core | met |
| supply_current | at most 120 uA, tt | 98.9 | | | extracted core | met |
| vbe_at_pad | at most 1000 uV | 0.3 | 0.5 | 1.5 | extracted core | met |
| vout_typical | 1.188 to 1.212 V, tt | 1.1995 | | | extracted core | met |
| vout_corners | 1.164 to 1.236 V | 1.1995 | 1.2032 | 1.1930 | extracted core | met |
| startup_slow_ramp | 1.164 to 1.236 V | 1.1995 | 1.2032 | 1.1930 | extracted core | met |
| startup_slow_ramp_mismatch | 1.164 to 1.236 V, 10 samples at tt | 1.1856 to 1.2162 | | | extracted core | met |
| core_error | -2 to 2 mV, core alone | -0.01 | 0.31 | -0.48 | extracted core | met |
| model_agreement | at most 2000 uV | | | | model | not built |
| tar_bench, tar_bench_checks, tar_reset | 0 failures, 100 checks, 0 unknown | | | | RTL | not built |
| tar_route, tar_setup_*, tar_hold_* | 0 violations, slack at least 0 ns | | | | flow | not built |
| noise_10k_stretch | at most 250 nV/rtHz (stretch) | 217.9 | 195.9 | 231.4 | extracted core | met |
| vout_sigma_stretch | at most 10 mV, 30 samples at tt (stretch) | 7.98 | | | extracted core | met |

The project's own rows:

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| output_pole | at least 2.2 f_u | 3.39 | 3.68 | 3.42 | extracted core, rational fit | met |
| nulling_zero | at least 10 f_u | 18.9 | 18.0 | 13.2 | extracted core, rational fit | met |
| nulling_zero_half_plane | left (1) | 1 | 1 | 1 | extracted core, rational fit | met |
| startup_peak | at most 1.32 V, at -40 and 85 C | 1.230 | 1.244 | 1.219 | extracted core | met |
| startup_peak_mismatch | at most 1.32 V, 30 samples at tt | 1.218 worst | | | extracted core | met |
| slow_ramp_peak | at most 1.32 V | 1.218 | 1.267 | 1.193 | extracted core | met |
| slow_ramp_peak_mismatch | at most 1.32 V, 10 samples at tt | 1.305 worst | | | extracted core | met |
| shallow_dip_peak | at most 1.32 V, supply dip to 1.7 V | 1.201 | 1.208 | 1.195 | extracted core | met |
| deep_dip_peak | at most 1.32 V, supply dip to 0.8 V | 1.203 | 1.246 | 1.3206 | extracted core | missed at fast_hot, pending |
| dip_recovery | 1.164 to 1.236 V after the dips | 1.1995 | 1.2032 | 1.1930 | extracted core | met |
| ptat_at_pad | at most 1000 uV | 14.7 | 49 | 7.2 | extracted core | met |
| vref_at_pad | at most 1000 uV | 3 | 7 | 1 | extracted core | met |
| test_path_off_without_vddl | at most 10 mV | 0.000002 | 0.00000001 | 0.00016 | extracted core | met |

At tt the output noise at 10 kHz splits as 44 % input pair, 22 % NMOS mirror, 25 % core resistors and 8 % npn units (noise bench, extracted core). The loop's unity-gain frequency is 0.90, 0.70 and 1.09 MHz at tt, slow_cold and fast_hot.

The core's configuration, `signoff/core.toml`, holds the drawn core to zero DRC errors in the kit's full deck (its maximal rules, latch-up LU.b and the wide-metal spacing rules included), an LVS match and the core_error row. The extracted core keeps one npn13G2 instance for each unit: 144 active units and 52 dummies.

What is not met or not built stands in `signoff/pending`, which `make check` prints. The design review is kept in `doc/design_review.rst`, the design failures met on the way in `doc/failures.md`, and the runs outside the sign-off corners in `doc/crossings.md`.

## The drawn core

![agref_core layout](doc/core_layout.png)

`layout/core.py` draws agref_core with klayout.db from three parts and joins them in Metal4 channels with a Metal5 trunk for vb:

| Part | Module | Contents |
|---|---|---|
| input pair (top) | layout/input_pair.py | M1 and M2 as a common-centroid quad of 16-finger halves in their own n-well on tail, dummy fingers, ptap ring |
| npn array (middle) | layout/npn_array.py | 14 by 14 npn13G2 units from the kit's cell: a 3 by 3 centroid of 16-unit clusters (Q1 in the centre) inside a ring of dummies, each unit's ring contacted as a substrate tie |
| resistors (bottom) | layout/resistor_array.py | 74 rppd units of 2 by 13.9 um in three interdigitated rows with dummy ends, Ra, Ra, R3 and R4 centred on the array |

The core measures 100 by 248 um. `make picture` remakes the picture above. The project writes no DRC rule checker of its own. signoff's DRC runs the kit's full deck, so the specification's own script for LU.b and the wide-line spacing is not written.

## Building and checking

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Yosys (with read_slang), KLayout's Python module (`PYTHON_EXE`), Python 3 with numpy, scipy and pytest, and the `signoff` command, which judges what the project builds and extracts the drawn core.

| Command | What it does |
|---|---|
| `make` | synthesises the test register to sg13g2_stdcell with Yosys and writes its SPICE netlist to `build/agref_tar.spice`; draws the core to `build/layout/`, extracts it and turns self-heating off in its npn units; rewrites the register frames of the benches |
| `make check` | runs the pytest cases and `signoff run` on every configuration in `signoff/` (agref.toml and core.toml), after printing `signoff/pending` |
| `make review` | runs the review benches of the design review and the skewed-pair start-up runs |
| `make crossings` | runs startup, loop, noise and testpad at the crossings of `crossings/crossings.toml`, which CI does not run |
| `make picture` | redraws `doc/core_layout.png` from the drawn core |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in the pending list.

While working, one bench at one corner is run with `signoff sim signoff/agref.toml BENCH --corner tt`. `make review` runs the review benches `vbe` and `npn_mismatch` in the same way, and no row judges them.

Two planted faults show that the checks bite: `tests/faults/cc_quarter_area.patch` draws Cc at a quarter of its area and must fail phase_margin, and `tests/faults/vb_trunk_on_vc2.patch` lands the core's vb trunk on the vc2 bus and must fail LVS. signoff applies each to a copy.

The benches that rest on an operating point (noise, tc, psrr, loop) print vr3_mv, the drop across R3. It is near 55 mV at 27 C only when the core carries its current, so it shows that the operating point is not the zero-current state.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V analog supply |
| vddl | supply | 1.2 V logic supply of the test register |
| vss | ground | the one substrate ground |
| vref | output | 1.2 V reference, 10 pF and the next stage |
| atest | output | test pad, 50 pF tester load, held at 0 V when no source is selected |
| sclk, sdi, sload, rst_n | input | test register, vddl level |
| sdo | output | test register read-back, vddl level |

## Test register

Four bits are shifted in on the rising edge of sclk with sload low, bit 3 first, and sdo is bit 3 of the shift register. A rising edge of sclk with sload high copies the select bits to the update register. rst_n clears both registers, so every source is off.

| Bits [1:0] | Source at atest |
|---|---|
| 00 | none (pull-down on) |
| 01 | VBE (vc2, the node of Q2) |
| 10 | PTAT voltage (vptat) |
| 11 | vref |

Bits [3:2] are only read back through sdo.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE, the top cell in agref.spice |
| rtl/ | the test register and its Yosys script |
| benches/ | ngspice decks; `register_frames.py` writes `testpad_frames.spice` and `reset_frames.spice` |
| layout/ | the klayout.db script of the core (`core.py`) and its three parts, the extraction post-step and the picture script |
| agref/ | measurement code (box TC, settling, loop fit, noise shares) and the register netlist writer |
| signoff/ | the configurations (agref.toml, core.toml), the copies of the specification's limits, the pending list |
| crossings/ | the configuration of the crossing runs |
| tests/ | pytest cases, with their inputs in cases/ and the planted faults in faults/ |
| doc/ | design review, design failures, crossing runs, the layout picture |
