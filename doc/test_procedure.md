# agref production test

The tester reaches three internal voltages of agref through the test pad atest: the VBE of Q2 (node vc2), the PTAT voltage of the bias block (vptat) and the output vref. It selects one at a time by shifting a four-bit frame into the test-access register. Every other pin stays as in the application, and the output keeps its 10 pF load.

## Setup

| Item | Setting |
|---|---|
| vdd | 3.3 V |
| vddl | 1.2 V |
| Die temperature | 27 C, held within 2 C |
| atest | high-impedance voltmeter, at most 50 pF with the probe |
| sclk, sdi, sload, rst_n | vddl-level drive, 1 MHz shift clock |

The pad limits below assume the die temperature named here. VBE moves by about -1.6 mV/C, so a handler that cannot hold 2 C needs the guard band recomputed with `agref/testlimits.py`.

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
| 2 | rst_n high | 200 us | vdd current, atest below 10 mV |
| 3 | Frame 0001 | 200 us after the load edge | atest against the VBE limits |
| 4 | Frame 0010 | 200 us | atest against the PTAT limits |
| 5 | Frame 0011 | 200 us | atest against the vref limits |
| 6 | Frame 1000, which selects none, then three shift clocks with sdi low | | sdo high after the frame, low after each clock |

The 200 us wait covers the settling of the 50 pF load through each source's isolation resistor (200 kOhm for VBE and PTAT, 300 kOhm for vref). The testpad bench runs steps 1 to 5 on the extracted core at every corner and holds each pad reading within 1 mV of the node's own value with the test path off.

## Limits

The limits come from the model of errors and noise at 27 C, with the parameters that the model bench measured at the three sign-off corners. `python3 -m agref.testlimits` writes them into [Test limits](test_limits.md) from the parameter files of a sign-off run.

- The expected range of each source is its spread over the three process corners at 27 C, widened by four sigma of mismatch at the typical corner. The sigma of VBE and vref is the model's. The sigma of PTAT comes from the model bench's 20 fixed-seed samples of the bias block, because the model does not describe that block.
- The guard band is the pad's own error budget (1 mV, the vbe_at_pad limit) plus the source's temperature slope times the 2 C temperature tolerance.
- VBE and PTAT screen for a broken core, so their limits are the expected range widened by the guard band.
- vref must stay within 1.164 to 1.236 V at every temperature. Its window is that range narrowed by the guard band and by the largest rise and fall of vref from 27 C over -40 to 85 C in the model at any corner. The window leaves about 3.6 sigma of mismatch beyond the extreme process corners on each side, so a small share of parts in the far tails fails the test.

A part whose own temperature coefficient is far from the design's can leave the output range at a temperature end while it passes at 27 C, because a test at one temperature cannot see its slope. The tc_box_mismatch row (at most 41 ppm/C over 20 samples, about 6 mV from the lowest to the highest output over the range) bounds that case in simulation.
