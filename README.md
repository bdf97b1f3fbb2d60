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
   +-- agref_startup: Qs (32 units at vc2) against a       agref_tmux: level shifters vddl -> vdd,
   |     0.3 uA pull-up; pulls pbias and clamps d1          one TG and one Riso a source, pull-down
   |                                                       vc2 (200k), vptat (200k), vref (300k) -> atest
   +-- agref_amp: cascoded tail, NMOS mirror, M6,
   |     cascoded M7, Cc 1.6 pF + Rz 16.5k
   |                    | tail d1 d2
   +-- agref_core: M1/M2, Ra Ra R3 R4 R5 (rppd),
                 Q1 (16 units), Q2 (128 units)
                        |
                       vref -> 10 pF and the next stage
```

## Results

Every figure below is from the schematic with estimated wire loads and junction areas, simulated at transistor level in ngspice by `signoff run signoff/agref.toml` on this commit. No block is drawn yet, so the rows that the specification judges after extraction are held to the schematic here. The model is not built yet, so no figure comes from it. The corners are tt (27 C, 3.3 V), slow_cold (ss, wcs passives, -40 C, 3.0 V) and fast_hot (ff, bcs passives, 85 C, 3.6 V).

| Row | Limit | Worst | At | Range over the runs | Source | Status |
|---|---|---|---|---|---|---|
| noise_10k | at most 400 nV/rtHz | 279.8 | fast_hot | 232.4 to 279.8 | schematic | met |
| tc_box | at most 75 ppm/C | 29.5 | slow_cold | 6.6 to 29.5 | schematic | met |
| tc_box_mismatch | at most 75 ppm/C, 20 samples | 51.7 | tt sample 18 | 6.4 to 51.7 | schematic | met |
| psrr_10k | at least 40 dB | 87.0 | fast_hot | 87.0 to 87.9 | schematic | met |
| phase_margin | at least 55 deg | 66.0 | fast_hot | 66.0 to 66.9 | schematic | met |
| settle | at most 50 us | 0 | every corner at -40 and 85 C | 0 (within 1 % before the ramp ends) | schematic | met |
| supply_current | at most 120 uA, tt | 89.1 | tt | 89.1 | schematic | met |
| vbe_at_pad | at most 1000 uV | 1.5 | fast_hot | 0.3 to 1.5 | schematic | met |
| vout_typical | 1.188 to 1.212 V, tt | 1.2000 | tt | 1.2000 | schematic | met |
| vout_corners | 1.164 to 1.236 V | 1.1949 | fast_hot | 1.1949 to 1.2036 | schematic | met |
| startup_slow_ramp | 1.164 to 1.236 V | 1.1949 | fast_hot | 1.1949 to 1.2036 | schematic | met |
| startup_slow_ramp_mismatch | 1.164 to 1.236 V, 10 samples | 1.2112 | tt sample 1 | 1.1914 to 1.2112 | schematic | met |
| model_agreement | at most 2000 uV | | | | model | not built |
| tar_bench, tar_bench_checks, tar_reset | 0 failures, 100 checks, 0 unknown | | | | RTL | not built |
| tar_route, tar_setup_*, tar_hold_* | 0 violations, slack at least 0 ns | | | | flow | not built |
| noise_10k_stretch | at most 250 nV/rtHz (stretch) | 279.8 | fast_hot | 232.4 to 279.8 | schematic | missed, gates nothing |
| vout_sigma_stretch | at most 10 mV, 30 samples (stretch) | 8.9 | tt | | schematic | met |
| ptat_at_pad | at most 1000 uV (own row) | 48.9 | slow_cold | 7.2 to 48.9 | schematic | met |
| vref_at_pad | at most 1000 uV (own row) | 7 | slow_cold | 1 to 7 | schematic | met |
| test_path_off_without_vddl | at most 10 mV (own row) | 0.00016 | fast_hot | 0.00000001 to 0.00016 | schematic | met |

What is not met or not built stands in `signoff/pending`, which `make check` prints. The design review is kept in `doc/design_review.rst` and the design failures met on the way in `doc/failures.md`.

## Building and checking

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Yosys (with read_slang), Python 3 with numpy, scipy and pytest, and the `signoff` command, which judges what the project builds.

| Command | What it does |
|---|---|
| `make` | synthesises the test register to sg13g2_stdcell with Yosys and writes its SPICE netlist to `build/agref_tar.spice`; rewrites the testpad register frames |
| `make check` | runs the pytest cases and `signoff run` on every configuration in `signoff/`, after printing `signoff/pending` |
| `make review` | runs the review benches of the design review |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in the pending list.

While working, one bench at one corner is run with `signoff sim signoff/agref.toml BENCH --corner tt`. `make review` runs the review benches `vbe` and `npn_mismatch` in the same way, and no row judges them.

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
| benches/ | ngspice decks; `register_frames.py` writes `testpad_frames.spice` |
| agref/ | measurement code and the register netlist writer |
| signoff/ | the configuration, the copy of the specification's limits, the pending list |
| tests/ | pytest cases, with their inputs in cases/ |
| doc/ | design review and design failures |
