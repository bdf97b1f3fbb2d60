# agref datasheet

agref is a 1.2 V bandgap reference, hard IP on IHP SG13G2, for the synthesizer and the ADC of a 2.4 GHz transceiver. A Kuijk core of npn13G2 at a 1:8 emitter ratio sets the output, and a two-stage Miller amplifier with a nulling resistor in series with its Miller capacitor drives it directly. The output is untrimmed. A test multiplexer brings VBE, a PTAT voltage or the output to the test pad under a four-bit serial register on the 1.2 V logic supply.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V analog supply |
| vddl | supply | 1.08 to 1.32 V logic supply of the test register |
| vss | ground | substrate and analog ground |
| vref | output | 1.2 V reference, 10 pF and the next stage's gate |
| atest | output | test pad, pulled to vss while no source is selected and held near VBE while the selection changes |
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

{{block_diagram}}

## Performance

Every figure is from ngspice at transistor level with the drawn core's extracted netlist (capacitance only) and the other blocks as schematics, except where the source column says model or RTL. The corners are tt (27 C, 3.3 V), slow_cold (ss, wcs passives and npn, -40 C, 3.0 V, vddl 1.08 V) and fast_hot (ff, bcs passives and npn, 85 C, 3.6 V, vddl 1.32 V). Mismatch rows run fixed seeds at tt, except selected_ramp_peak_mismatch, which runs at slow_cold.

{{performance}}

## Output against temperature

![vref against temperature at the three corners, extracted core and model](vref_temperature.png)

The model (`agref/model.py`) writes the core's equations with every error that moves the output: the amplifier's offset and finite gain, the base currents drawn from vc2 by Q3 and the start-up's detector, beta, and the resistors' temperature and current dependence. Its bench (`agref/model_bench.py`) takes the parameters from block runs on the same netlist at the same corner:

| Block run | Parameters |
|---|---|
| one npn13G2 unit, VCB = 0, VBE swept at every 5 C | ic and ib against VBE and temperature |
| one rppd unit at 10 and 30 uA, temperature swept | resistance against temperature and current |
| the extracted core with the amplifier, bias, start-up and test multiplexer, va driven and vb swept through it | offset and DC gain at the output's own level, base currents from vc2, vptat, input-referred noise |
| one unit of each device at its own current, .noise | unit noise densities at 10 kHz |
| 200 npn and 200 rppd units with the kit's mismatch | sigma of IS and of a resistor unit |
| the whole circuit with its loop closed, 20 fixed seeds | sigma of the amplifier's offset, of vptat, vc2 and vref |
| one npn13G2 and one rppd unit at the crossed corners (hbt wcs with res bcs, and the reverse) | the tester's expected ranges |

The model is held to the extracted circuit within 2 mV (model_agreement). The error terms at each corner's own temperature are listed below as the output with every term less the output without that one. The resistor term is zero at tt because the model refers the resistors to 27 C. The amplifier's offset and the base currents drawn from vc2 are the largest terms, of opposite sign.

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

The crossing runs of `make crossings` (Crossing runs, supply current) gave 130.5 uA at ff, 85 C and 3.0 V, at commit d457d0a, before Qs's cascode and the test switches' hold.


## Test access

Four bits are shifted in on the rising edge of sclk with sload low, bit 3 first, and sdo is bit 3 of the shift register. A rising edge of sclk with sload high copies the select bits to the update register. rst_n clears both registers, so every source is off.

| Bits [1:0] | Source at atest |
|---|---|
| 00 | none (pull-down on) |
| 01 | VBE (vc2, the node of Q2) through 200 kOhm |
| 10 | PTAT voltage (vptat) through 200 kOhm |
| 11 | vref through 300 kOhm |

Bits [3:2] are only read back. A source's switch closes 6 to 14 us after the load edge at the three sign-off corners, and later with slow transistors at 85 C and 3.0 V. Until then the pad is held at the VBE of a 32-unit replica, so a change of selection never charges the 50 pF from the core's own nodes. Every selection frame of the testpad bench holds vref within 1 % (select_vref_step). While the start-up holds the loop, at power-up or in a supply dip, every switch and the replica are off, and a selected source's switch closes after the same delay counted from the end of the hold. A loss of vddl while vdd stays up leaves the level shifters and the pad in their last state until the register is reset after vddl returns. The register has no power-on clear. In the application rst_n must be held low until vddl is valid, and atest is left open. A selection that a register without reset comes up with would otherwise load its node through Riso (VBE into a grounded pad draws 3 uA from vc2, and 3 uA drawn while the pad charged from 0 V lifted vref 5 % in the testpad runs before the hold was added).

The production test and its limits are in [agref production test](test_procedure.md) and [Test limits](test_limits.md).

{{register}}

## Layout

![The drawn core](core_layout.png)

`layout/core.py` draws agref_core with klayout.db from three parts and joins them in Metal4 channels with a Metal5 trunk for vb. The core measures 100 by 248 um. `make picture` remakes the picture above.

| Part | Module | Contents |
|---|---|---|
| input pair (top) | layout/input_pair.py | M1 and M2 as a common-centroid quad of 16-finger halves in their own n-well on tail, dummy fingers, ptap ring |
| npn array (middle) | layout/npn_array.py | 14 by 14 npn13G2 units from the kit's cell: a 3 by 3 centroid of 16-unit clusters (Q1 in the centre) inside a ring of dummies, each unit's ring contacted as a substrate tie |
| resistors (bottom) | layout/resistor_array.py | 74 rppd units of 2 by 13.9 um in three interdigitated rows with dummy ends, Ra, Ra, R3 and R4 centred on the array |

The core's own configuration, `signoff/core.toml`, holds it to zero DRC errors in the kit's full deck (its maximal rules, latch-up LU.b and the wide-metal spacing rules included), an LVS match and the core_error row. The extracted core keeps one npn13G2 instance for each unit, 144 active units and 52 dummies. The amplifier, bias, start-up and test multiplexer are not drawn. They are simulated from their schematics with junction areas and estimated wire loads, and the register is placed and routed by the stock OpenROAD flow.
