# agref production test

The tester reaches three internal voltages of agref through the test pad atest: the VBE of Q2 (node vc2), the PTAT voltage of the bias block (vptat) and the output vref. It selects one at a time by shifting a four-bit frame into the test-access register. Every other pin stays as in the application, and the output keeps its 10 pF load. The tester also measures the vdd current once the reference has settled.

## Setup

| Item | Setting |
|---|---|
| vdd | 3.3 V |
| vddl | 1.2 V |
| Die temperature | 27 C, held within 2 C |
| atest | the precision voltmeter below, at most 50 pF with the probe |
| vdd current | the ammeter below, in series with the vdd force |
| sclk, sdi, sload, rst_n | vddl-level drive, 1 MHz shift clock |

## Instruments

The pad reaches each node through an isolation resistor Riso of rppd (200 kOhm for VBE and PTAT, 300 kOhm for vref), so the meter's own load sets part of the reading. A 100 MOhm meter would read vref 3.6 mV low. The procedure therefore requires these figures, and the limits in [Test limits](test_limits.md) are computed from them.

| Instrument | Figure | Requirement |
|---|---|---|
| Voltmeter | input resistance Rmeter | at least 1 GOhm, calibrated and known within 5 % |
| Voltmeter | leakage into or out of atest, with probe and relays | at most 50 pA |
| Voltmeter | accuracy, 0 to 2 V | within 0.01 % of the reading plus 50 uV |
| Ammeter | accuracy, 0 to 200 uA | within 0.2 % of the reading plus 0.2 uA |

A meter with a higher input resistance only shrinks the divider error, so the guard bands hold for it as well. A meter that misses any figure needs the limits recomputed with `agref/testlimits.py`. The testpad bench loads the pad with 50 pF and 1 GOhm, the least input resistance allowed here.

## Frames

A frame is four bits, b3 first, one bit a microsecond on sdi with sload low. Each bit is clocked in on the rising edge of sclk in the middle of its bit time. sload then goes high for one more sclk rising edge, which copies bits [1:0] to the selection. Bits [3:2] carry no function and are only read back.

| Frame b3..b0 | Pad source |
|---|---|
| 0000 | none, the pad is pulled to vss |
| 0001 | VBE (vc2) |
| 0010 | PTAT (vptat) |
| 0011 | vref |

## Sequence

| Step | Action | Wait | Measure |
|---|---|---|---|
| 1 | Ramp vddl, then vdd in 10 us, rst_n low | 1 us | |
| 2 | rst_n high | 200 us | vdd current against its limits, atest below 10 mV |
| 3 | Frame 0001 | 200 us after the load edge | atest, corrected, against the VBE limits |
| 4 | Frame 0010 | 200 us | atest, corrected, against the PTAT limits |
| 5 | Frame 0011 | 200 us | atest, corrected, against the vref limits |
| 6 | Frame 1000, which selects none, then three shift clocks with sdi low | | sdo high after the frame, low after each clock |

A source's switch closes 6 to 14 us after the load edge at the three sign-off corners, and later with slow transistors at 85 C and 3.0 V. Until then the pad is held near VBE by a replica in the multiplexer, so a change of selection does not move vref by more than 1 % (select_vref_step). The rest of the 200 us wait covers the settling of the 50 pF load through each source's Riso. The testpad bench runs steps 1 to 5 on the extracted core at every corner and holds each pad reading within 1 mV of the node's own value with the test path off.

Each pad reading is corrected for the divider of Riso and the meter before it is compared with its limits:

    vnode = vpad (Riso + Rmeter) / Rmeter

with Riso at its drawn value and Rmeter the meter's calibrated value. For vref at 1 GOhm the correction is 0.36 mV.

## Limits

`python3 -m agref.testlimits` writes the limits into [Test limits](test_limits.md) from the model bench's parameter files and the startup bench's runs of a sign-off run (`make datasheet`). We set them as follows.

- The expected range of each pad source is its spread at 27 C over the three sign-off corners and over the crossed npn and resistor corners, widened by four sigma of mismatch at the typical corner. A crossed corner takes the npn unit at one end of the kit's range and the rppd unit at the other (hbt_wcs with res_bcs, and hbt_bcs with res_wcs), with the rest of its run's parameters. The model gives VBE and vref at every corner. The PTAT voltage is the core current mirrored into rppd, so the resistor corner cancels in it and it keeps its run's value.
- The sigma of VBE and vref is the model's. The sigma of PTAT comes from the model bench's 20 fixed-seed samples of the closed loop, where the area of Q1 and the Ra units reach vptat.
- The guard band adds the pad budget (1 mV, the pad rows), the meter's accuracy, the uncertainty left after the divider correction, the leakage through Riso, and the temperature tolerance times the steepest corner's slope. The divider term counts the meter's 5 % and the largest change of an rppd unit from its typical value at 27 C over the corners and 25 to 29 C. The temperature term also counts the slope of a four-sigma PTAT error.
- VBE and PTAT screen for a broken core, so their limits are the expected range widened by the guard band.
- vref must stay within 1.164 to 1.236 V at every temperature. A part's error has a share that is PTAT (the npn areas, Ra and R3), which scales with absolute temperature, and a share that holds (the amplifier's offset, R4 and R5). For each temperature end we take the PTAT share at four sigma of its own spread, scale it by the ratio of absolute temperatures, add the largest drift of any corner from 27 C in the model, and narrow the range by both and by the guard band. The window is the narrowest of the two ends and of 27 C itself, so no part whose PTAT share lies within four sigma and that passes at 27 C leaves the range at -40 or 85 C.
- The supply current limits are the startup bench's idd_ua at the three corners, widened by four sigma of its mismatch samples at tt and by the ammeter's accuracy. The corners run at their own supply and temperature (3.0 V at -40 C and 3.6 V at 85 C), which bracket the test's 3.3 V and 27 C, so these limits screen for a stalled core or a short, not for the specification's 120 uA at the typical corner.

The vref window costs yield. A part that reads high at 27 C may owe it to a PTAT error that grows at 85 C (or a low one that grows at -40 C), so the window rejects the far tails beyond the extreme corners. The crossed corners sit farther out than the tied ones, because a weak npn with a strong resistor raises VBE at both. [Test limits](test_limits.md) gives the margin in sigma of each run.
