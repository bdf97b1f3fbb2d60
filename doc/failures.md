# Design failures

Each entry is a failure met while building the first cut at transistor level, with its cause, the fix and the run that showed the fix. Runs are `signoff sim signoff/agref.toml BENCH --corner tt` unless another command is named.

## Second stable state of the bias loop

- **Failed:** the tc sweep left the regulated state after its first point and settled at vref = 0.87 V with 18 mV between va and vb and about 20 uA from the supply.
- **Cause:** the cascode on Q3's collector took its gate from vref. With vref low the cascode starved Q3, the mirror fell, M7 fell and vref stayed low. The core still conducted, so the start-up detector saw nothing wrong.
- **Fix:** the cascode gate comes from a leg of its own (M13 into M14 and Q14, one VGS plus one VBE), so the bias no longer depends on vref.
- **Run:** tc at tt, every point of the sweep conducting (least drop across R3 42 mV), box TC 10.8 ppm/C.

## Solver stalls in npn13G2 self-heating

- **Failed:** a .dc temperature sweep from -40 C and the 10 us start-up at -40 C stopped with "timestep too small" in the core's npn units.
- **Cause:** the kit's thermal node of npn13G2 stalls the solver at zero current and at the cold end.
- **Fix:** `selft=0` on every npn13G2 unit, because self-heating at 0.08 to 0.6 uA a unit is under 0.1 K. The tc sweep runs from hot to cold.
- **Run:** startup at tt and -40 C and 85 C, tc at tt.

## Start-up transients stalling near 0.8 V of supply

- **Failed:** 3 of 10 mismatch samples of slowramp stopped with "timestep too small" when the start-up fired at about 0.83 V of supply.
- **Cause:** the start-up nodes had no capacitance, so the detector and its buffers switched with no limit on their slope while every device was in weak inversion.
- **Fix:** estimated wire loads on the start-up nodes, `itl4=200` and `rshunt=1e12` in the sign-off options.
- **Run:** slowramp at tt, 10 samples, output 1.191 to 1.211 V.

## Solver stalls at the register's edges

- **Failed:** testpad stopped with "timestep too small" 2 ns into an sdi or sclk edge, in a core or start-up npn.
- **Cause:** with vddl fed through 10 ohm, the step through the cells' switching was too long for the flip-flop chain. A block run of the register alone, made outside the project's benches, showed the same with four flip-flops and none with one or two.
- **Fix:** the register sources of testpad are written by `benches/register_frames.py` with every 5 ns edge in 20 straight pieces, so the step stays near 0.25 ns while the cells switch. The edges are unchanged.
- **Tried and removed:** an NMOS clamp from vref that held the detector npn out of saturation. It did not cure the stall, and once vref rose above about 2 V it held the detector high, so the start-up could never release (the psrr .op found that state).
- **Run:** testpad at tt, all four selections.

## Systematic offset of the first stage

- **Failed:** the first whole-loop run settled at 1.1978 V with va - vb = 0.4 mV.
- **Cause:** d2 sat at the VGS of M4 (1.05 V) and d1 at the VGS that M6 needs for its 25 uA (0.82 V). With a first-stage gain of a few hundred, the 0.23 V difference is 0.4 mV at the input and 4.8 mV at vref.
- **Fix:** M3 and M4 widened to 24u/8u, so M4 and M6 run at the same current density.
- **Run:** loop at tt, offset 6 uV.

## PTAT leg at a quarter of its voltage

- **Failed:** vptat sat at 0.06 V, not 0.25 V.
- **Cause:** Rp was drawn 96 um long, which is 49 kOhm at 0.5 um width.
- **Fix:** 390 um for 200 kOhm.
- **Run:** startup at tt, vptat 0.248 V in testpad.

## Output noise near the limit

- **Failed:** 376 nV/rtHz at 10 kHz in the first cut, against 400.
- **Cause:** the input pair (96u/4u at 10 uA) ran in moderate inversion with gm1 = 98 uS, and the NMOS loads' noise reached the input as gm3/gm1.
- **Fix:** 240u/3u input devices and a 30 uA tail, gm1 near 200 uS.
- **Run:** noise at tt, 261 nV/rtHz.

## Level shifters powering up on

- **Failed:** with vddl absent, the first level shifter came up with every test switch on and the pad pull-down off, drawing 2.3 to 5.6 uA from vdd.
- **Cause:** the symmetric latch had no preferred state with both inputs at 0 V.
- **Fix:** an asymmetric latch with a keeper on out and 38 fF of cap_cmim on each side.
- **Run:** block runs of agref_tmux alone with vddl at 0 V and vdd ramps of 1 us, 10 us and 1 ms at tt, ss and ff, made outside the project's benches. In the project, novddl holds the whole circuit to it at every corner (pad at most 0.16 uV).
