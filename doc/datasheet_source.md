# agref datasheet

agref is a 1.2 V bandgap reference, hard IP on IHP SG13G2, for the synthesizer and the ADC of a 2.4 GHz transceiver. A Kuijk core of npn13G2 at a 1:8 emitter ratio sets the output, and a two-stage Miller amplifier with a nulling resistor in series with its Miller capacitor drives it directly. The output is untrimmed. A test multiplexer brings VBE, a PTAT voltage or the output to the test pad under a four-bit serial register on the 1.2 V logic supply.

{{summary}}

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V analog supply |
| vddl | supply | 1.08 to 1.32 V logic supply of the test register |
| vss | ground | substrate and analog ground |
| vref | output | 1.2 V reference, 10 pF and the next stage's gate |
| atest | output | test pad, pulled to vss while no source is selected |
| sclk | input | register clock, 20 ns period at least |
| sdi | input | register data, shifted in on sclk rising while sload is low |
| sload | input | high for one sclk rising edge copies the selection bits |
| rst_n | input | active-low reset of the register, selects none |
| sdo | output | register read-back, the last bit of the shift chain |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Load on vref | | 10 pF and one gate | | |
| Load on atest | | | 50 | pF |
| Supply source impedance | | 10 | | Ohm |

## Block diagram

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

## Performance

Every figure is from ngspice at transistor level with the drawn core's extracted netlist (capacitance only) and the other blocks as schematics, except where the source column says model or RTL. The corners are tt (27 C, 3.3 V), slow_cold (ss, wcs passives and npn, -40 C, 3.0 V, vddl 1.08 V) and fast_hot (ff, bcs passives and npn, 85 C, 3.6 V, vddl 1.32 V). Mismatch rows run fixed seeds at tt.

{{performance}}

## Output against temperature

![vref against temperature at the three corners, extracted core and model](vref_temperature.png)

The model predicts the output from block runs at the same corner and is held to the extracted circuit within 2 mV (model_agreement). The error terms at each corner's own temperature are listed below as the output with every term less the output without that one. The resistor term is zero at tt because the model refers the resistors to 27 C. The amplifier's offset and the base currents drawn from vc2 are the largest terms, of opposite sign.

{{model}}

## Noise

![Output noise density at the three corners](noise.png)

{{noise}}

## Supply rejection

![Rejection of supply ripple at the three corners](psrr.png)

## Loop

![Loop gain and phase at tt with the unity-gain frequency, the output pole and the nulling zero](loop.png)

{{loop}}

## Start-up and supply current

![vref during a 10 us supply ramp at both temperature ends of each corner](startup.png)

{{supply}}

The crossing runs of `make crossings` (Crossing runs, supply current) gave 130.5 uA at ff, 85 C and 3.0 V, with the same circuits.

## Test access

The register holds four bits. Bits [1:0] select the pad source (00 none, 01 VBE at vc2, 10 PTAT, 11 vref) and bits [3:2] are only read back. The production test and its limits are in [agref production test](test_procedure.md) and [Test limits](test_limits.md).

{{register}}

## Layout

![The drawn core](core_layout.png)

The drawn core is 100 by 248 um. It holds the npn array as a 3x3 common centroid of 16-unit clusters in a ring of dummies, the 74 rppd units interdigitated with dummy ends and the input pair as a common-centroid quad in its own n-well. The amplifier, bias, start-up and test multiplexer are not drawn. They are simulated from their schematics with junction areas and estimated wire loads, and the register is placed and routed by the stock OpenROAD flow.
