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

## Start-up overshoot at release

- **Failed:** vref rose to 1.64 V at tt and 1.68 V at slow_cold for about 0.5 us while the start-up released, against 1.32 V for the next stage's 1.2 V devices.
- **Cause:** the start-up clamped d1 to vss, so M6 was off and M7 charged vref with its full current plus the kick's share of the mirror (Mk1 adds 44 times its own current to M7). The detector released only once vref had passed 1.2 V. A clamp weakened to about 0.5 uA let the loop act, but the loop then wound up while vref was below its value and overshot to 1.38 V at 85 C.
- **Fix:** the start-up shorts d1 to d2 while it kicks, so M6 copies the tail as M4 does and the amplifier's offset has no say. vref rises to about where M7 less M6 meets the core's current, which is its own value, and the loop takes over without winding up. The block gained the port d2. The detector releases near 36 % of Qs's running current.
- **Run:** `signoff sim signoff/agref.toml startup --corner CORNER` at tt, slow_cold and fast_hot with 30 samples: highest peak 1.253 V (slow_cold sample 18), on the schematic core.

## Solver stalls on the slow supply ramp

- **Failed:** 1 to 3 of 10 mismatch samples of slowramp stopped with "timestep too small" at 0.8 to 2 V of supply, at every corner. The first cut did the same at slow_cold and fast_hot, where CI runs no samples.
- **Cause:** at low supply the kick holds vref near 0.5 V until M7 wins against M6, and the bias loop then snaps on within about a microsecond. The 1 us step met that snap at random places. The NMOS switch of the kick barely conducted below 1.5 V of supply.
- **Fix:** a PMOS beside the kick's NMOS switch, and `trtol=1` in the sign-off options, which tightens the truncation-error limit. A 0.5 us step, itl4=400, gmin=1e-10, rshunt=1e10 and a capacitor on the detector node were tried and still stalled in some samples.
- **Run:** slowramp at tt, slow_cold and fast_hot, each with 10 samples, with no stall, on the schematic core.

## Extracted core stalling at zero current

- **Failed:** with the extracted core, tc stopped at slow_cold with a failed operating point, testpad stopped at slow_cold 8.2 us into the ramp, and startup and slowramp stopped at 1 us in tt sample 9, each in a Q2 unit.
- **Cause:** the extracted netlist carries every npn13G2 unit without selft=0, so the kit's default self-heating came back, with the thermal-node stall the schematic avoids. Sample 9 stalled at the reset edge, with 0.33 V of supply, for another reason: it still stalled with selft=0.
- **Fix:** `layout/no_self_heating.py` writes Magic's extraction again with selft=0 on each npn13g2 unit, and signoff/agref.toml simulates that netlist (its `extracted` key). signoff still checks that it matches the schematic. Sample 9 runs with `trtol=1` (see above).
- **Run:** tc at slow_cold on the extracted core, 23.3 ppm/C. startup, tt sample 9, run alone with trtol=1: 1.2034 V.

## Via arrays in the core's channels

- **Failed:** the first drawn core had 605 V3.b1 and 52 V4.b1 errors.
- **Cause:** arrays of more than 3 by 3 vias need the wider space of V3.b1 and V4.b1, and the 2 um buses took 4 by 4 arrays at the minimum space.
- **Fix:** the channel vias use a 0.3 um space.
- **Run:** `signoff run signoff/core.toml`, DRC clean.

## Overshoot after a deep supply dip

- **Failed:** after the supply dips to 0.8 V for 40 us and returns in 10 us, vref peaks at 1.3206 V at fast_hot, against 1.32 V (row deep_dip_peak). tt gives 1.203 V and slow_cold 1.246 V.
- **Cause:** at 85 C the core keeps conducting at 0.8 V of supply (vc2 at 0.44 V), so the detector never asks for a kick. The first stage saturates with d1 near 0 V during the dip and the loop winds up. At 0.8 V the detector's pull-ups barely conduct, so raising them cannot bring the kick back.
- **Tried:** the restart pull-up raised from 0.3 to 0.6 uA gave 1.3204 V, because the kick still did not fire. The waveform then showed vref following the returning supply up through M7 while d1 was still at 0.3 V, so M6 stayed off until vref had passed 1.3 V.
- **Tried:** an anti-windup clamp in agref_amp from vref to d1, which conducts once vref leads d1 by about a threshold and pulls d1 up, so M6 turns on during the return. It is off at the regulated 0.27 V. It met the row at fast_hot as a PMOS diode (4u/0.5u, 1.2165 V), an NMOS diode (4u/1u, 1.2194 V) and the base-emitter diode of one npn13G2 unit (1.2180 V). The PMOS diode's leakage at 85 C moved tc_box at fast_hot from 17.0 to 19.0 ppm/C. Every version slowed the solver: the first 20 us of testpad took 56 s against 12.5 s at fast_hot (PMOS 2u/1u) and 59 s against 23 s at slow_cold (npn). Whole testpad runs went on for over 25 minutes (PMOS, fast_hot), over 8 (NMOS, fast_hot) and over 14 (npn, slow_cold), against 3.5 minutes without a clamp, and were stopped.
- **Not fixed here:** the clamp is left out, because testpad at those lengths would take the sign-off run far past the CI time. The row stood in signoff/pending with 1.3204 V until the start-up's supply detector met it (Overshoot on fast supply edges).
- **Run:** `signoff sim signoff/agref.toml dip --corner fast_hot` and `signoff sim signoff/agref.toml testpad --corner fast_hot` on copies with each clamp, extracted core. The whole sign-off run with the npn clamp was stopped in testpad at slow_cold.

## Amplifier offset by a servo on vb

- **Failed:** the model bench's first amplifier run held vref at its target with a behavioural servo on vb. The operating point went through gmin and source stepping at every temperature, took 150 s, and at -40, -15, 10 and 85 C settled with vref at the rail (3.1 V). Where vref did reach its target, the small-signal gain from va was below 1, so the amplifier was not in its normal state.
- **Cause:** the servo closes a second loop around the amplifier through the core's resistors, and a fresh operating point of that loop has several solutions.
- **Fix:** vb is swept through va in 30 uV steps and `meas` finds where vref crosses its target and the model's ±20 mV about it, which gives the offset and the DC gain. The sweep carries its solution from point to point, and the whole run takes 25 s.
- **Run:** `signoff sim signoff/agref.toml model --corner tt`, offsets from -29 to 438 uV over -40 to 85 C.

## Planted R3 fault refused by extraction

- **Failed:** the first version of the model's planted fault changed only the resistor pattern of the layout (R3 of five units). `signoff extract` refused the layout because it no longer matched the schematic, so the fault could not run.
- **Cause:** extraction compares layout and schematic first.
- **Fix:** the patch changes both views alike, as a slip in the sizing would, so LVS passes and only the model's designed counts disagree with the circuit.
- **Run:** `signoff sim signoff/agref.toml model --corner tt` on a patched copy, model_agreement 227931 uV.

## vref moved by a change of test selection

- **Failed:** selecting VBE while the pad still held vref pulled vref down to 1.142 V at tt, 1.157 V at slow_cold and 1.126 V at fast_hot. With the pad emptied through its pull-down before the next switch closed (a turn-on delay in each path), the first VBE selection from a pad at 0 V lifted vref by 5.3 % at tt and the vref selection from 0 V pulled it 1.3 % low.
- **Cause:** the 50 pF pad charges through Riso from the core's own nodes. 3 uA drawn from vc2 raises the PTAT current by about 17 %, and the same pushed in lowers it. testpad had read only vref's minimum, so the rise on a VBE selection from 0 V went unseen.
- **Fix:** each switch closes 6 to 14 us after its enable at the three sign-off corners, and until then the pad is held at the VBE of a 32-unit replica fed 10 uA from vdd, 36 mV above vc2 at 27 C. The row select_vref_step reads vref's largest departure over every selection frame.
- **Run:** `signoff sim signoff/agref.toml testpad --corner CORNER`: worst frame 0.60 / 0.55 / 0.67 % at tt / slow_cold / fast_hot (the vref selection), extracted core. testpad took 2.4 minutes at tt.

## Input pair near triode when hot

- **Failed:** at the sf crossing at 85 C and 3.6 V (typical passives and npn), M2 sat 33 mV above VDSAT, the loop's gain at 10 Hz fell to 34.6 dB and the offset rose to 292 uV. At fast_hot M2 had 71 mV.
- **Cause:** the VSD of M2 is VBE + VSG2 - VGS4. VBE falls with temperature, and the 30u/10u mirror ran 0.4 V above its threshold, so d2 rose toward the pair's drain limit. The slow NMOS of the sf corner raises VGS4 further.
- **Fix:** M3 and M4 at 48u/8u (W/L of 6 against 3), which lowers VGS4 by about 140 mV. M6 doubled to 20u/2u so that d1 stays near d2, and Rz cut from 10.4k to 7.5k because the larger gm6 had pulled the nulling zero down to 10 f_u.
- **Tried:** 60u/10u kept the flicker noise of the loads (233 nV/rtHz at fast_hot against 240 with 48u/8u) but doubled their gate area. The mirror's pole fell to 7 f_u, next to twice the output pole, and fits of the loop gain within the 1 % bound placed a zero as low as 4.7 f_u (fs_hot, order 6) where the others gave 14 to 21 f_u.
- **Run:** `signoff sim crossings/crossings.toml headroom --corner sf_hot --schematic --samples 0`, M2 172 mV above VDSAT. `signoff sim crossings/crossings.toml loop --corner sf_hot --samples 0`, 44.3 dB and 54 uV.

## Bias mirror near triode when hot

- **Failed:** M8 and the mirror legs it sets (M7, M10, M11) sat 30 mV above VDSAT at fast_hot and 85 mV at tt.
- **Cause:** Rb was rhigh, which falls from 344k at slow_cold to 155k at fast_hot, while the mirror's current rises, so the drop that sets VSD of M8 shrank to 0.26 V when hot.
- **Fix:** Rb of rppd at 386k. The current is VT ln 8 over R3 (also rppd) divided by 8, so the drop is PTAT and free of the resistor corner: 0.37 V at -40 C and 0.58 V at 85 C. The drop is taken from M9, which has enough to give at every corner.
- **Run:** `signoff sim signoff/agref.toml headroom --corner CORNER --schematic` at tt, slow_cold and fast_hot, and the same on crossings/crossings.toml at the nine crossings. The least VDS - VDSAT over the amplifier and bias devices is 166 mV (M8 at fs_cold).

## Loop fit resting on one order

- **Failed:** the fit took the lowest order within its 1 % bound, so the nulling zero it reported moved between 13 and 22 f_u from one order to the next at fast_hot, and at slow_cold order 8 placed a zero at 2.5 f_u beside a complex pole pair at 3.0 f_u.
- **Cause:** a rational fit of the loop gain is not unique. Above the order that the data need, the extra roots land wherever they cancel, and near the limit of the bound a low order stands in for a real pole and a zero with a complex pair.
- **Fix:** every order within the bound is fitted, a pole and a zero within 20 % of the pole are set aside as a doublet, and p2_ratio, z_ratio and z_lhp are the least over those orders. The rows then hold for every fit of that accuracy. Read this way, the circuit before the headroom changes gave z_ratio 4.5 at the sf crossing at -40 C (order 8, complex poles at 3.8 f_u and a zero at 4.5 f_u).
- **Run:** `python3 -m pytest tests/test_loopfit.py`, and loop at the sign-off corners and the four sf and fs crossings, least z_ratio 15.9 (fs_hot).

## Overshoot on fast supply edges

- **Failed:** with the headroom sizes, a 1 us power-on ramp peaked at 1.3456 V at slow_cold, a dip to 1.0 V with 1 us edges at 1.4383 V at tt (1.3944 V at fast_hot), and the 0.8 V dip with a 10 us return (deep_dip_peak) at 1.353 V at fast_hot.
- **Cause:** at 1.0 V of supply the core still runs, so the start-up's detector never kicks, but the tail source has no headroom and the loop cannot hold vref. The first stage winds d1 down to 0.04 V (regulated 0.82 V). On the return vref follows the supply about 1.3 V below it, passes 1.2 V while d1 is at 0.31 V, and peaks as d1 climbs back (fastdip at tt, waveform of a rerun copy).
- **Fix:** a supply detector in agref_startup (a PMOS from vc2 to vdd against a 0.5 uA sink) asks for the same hold as a stopped core: below about 2.0 V of supply (1.7 V at ff and 85 C, 2.2 V at ss and -40 C) the first stage's outputs are shorted and the kick is fed through a 500k rppd and a 1:10 mirror, so M6 copies the tail and vref sits near its own value. The hold outlasts the request by about 0.5 us through a weak PMOS and a gate capacitor. The section order of agref_startup.spice is kept, because ngspice keeps the pivot order that it picks at the zero-supply operating point, and other orders of the same netlist ran single transients four to six times slower.
- **Tried:** a supply-edge detector (0.5 pF from vdd to a sense node drained by a copy of d2's current, shorting d1 to d2 on a fast rise) left the short on after the ramp (vref 1.2645 V 60 us later) and peaked at 1.415 V. A long NMOS kick driven by the hold alone took 4 uA at 3.0 V and put M7 at four times its current (1.35 V on a 1 us ramp), or, made weak enough, left the core creeping up to 2 V of supply on a 1 ms ramp. A first supply detector that cleared near 1.4 V met the fast rows but raised slow_ramp_peak at fast_hot to 1.372 V.
- **Run:** `signoff sim signoff/agref.toml BENCH --corner CORNER` with the extracted core. With the fix, at tt / slow_cold / fast_hot: startup_fast_peak 1.2084 / 1.2257 / 1.2440 V (highest of -40 and 85 C), fast_dip_peak 1.2022 / 1.2033 / 1.2513 V, fast_dip_recovery 0 %, deep_dip_peak 1.2191 / 1.2488 / 1.2088 V, slow_ramp_peak 1.2033 V (slow_cold) and 1.1942 V (fast_hot).
- **Run time:** seconds for each whole-circuit bench without and with the fix, slow_cold / fast_hot, each run beside two or three others on the same machine, so the figures carry some load.

| Bench | Without | With |
|---|---|---|
| startup | 73 / 69 | 100 / 88 |
| slowramp | 33 / 28 | 36 / 33 |
| testpad | 199 / 192 | 237 / 274 |
| novddl | 22 / 21 | 31 / 30 |
| dip | not timed | 82 / 56 |
| fastramp | not timed | 57 / 53 |
| fastdip | not timed | 94 / 68 |

## Overshoot on supply edges when hot

- **Failed:** with the start-up's supply detector, `make edges` gave peaks above 1.32 V at 85 C: a 100 us power-on ramp at 1.3706 / 1.4026 / 1.3362 V at tt / slow_cold / fast_hot, the 1 us dips to 0.8 and 1.0 V at 1.4017 V (tt) and 1.4323 V (slow_cold), and the 1 us dips to 0.7 and 1.7 V at 1.402 V (tt) and 1.3727 V (fast_hot). The 1 us dip to 0.7 V at fast_hot and -40 C gave 1.3286 V (commit d457d0a).
- **Cause:** copies of fastramp and fastdip that also write d1, d2, tail, pbias, pcas, vc2 and the start-up's nodes show the hold ending at 1.6 to 1.8 V of supply on the 100 us ramp at 85 C, 0.5 us after supply_ok and run, with the core at a fraction of its current and vref at 0.6 to 0.8 V. The bias input leg needs VSG8 + I Rb + VBE + VDSAT12, about 2.4 V at 85 C, so the mirror and the tail were starved. Once the short between d1 and d2 opened, the amplifier wound d1 down to 0.1 to 0.3 V, M6 turned off and M7 drove vref far past its value before d1 came back. After the 0.8 V dip at tt the same happened at 3.3 V, because the hold ended with the core at about half its current and vref at 0.88 V. On the 1 us return from 1.7 V at fast_hot and -40 C the core kept running through the dip, and vref rose under the hold itself, because the kick from Rk grows with the supply (0.56 uA at 3.6 V against a 0.97 uA mirror unit).
- **Tried:** the kick only while run is low, with seven mirror units into vref while hold is high. Under a hold kept on, vref settled at 0.96 V at tt and -40 C and 1.65 V at tt and 85 C, because the balance is set by device ratios and not by the core. 100 us ramp 1.388 V, 0.8 V dip 1.286 V (tt, 85 C).
- **Tried:** a replica of the bias leg (M8, M9, Rb plus 250k, one npn diode) whose current is compared with three quarters of a mirror unit, in place of the supply detector. It reads headroom at the leg's present current, which is small while the core starts, so it cleared at 1.1 to 1.2 V of supply on the ramp (1.388 V). Kept beside the supply detector in a later version, it changed no case tried (1.2494 V with it and 1.2492 V without on the 1.7 V dip at fast_hot and -40 C), and the operating point of loop, tc and psrr failed at fast_hot until it was removed.
- **Tried:** a short that opens gradually after hold, its gates settling through 2.5 MOhm onto 1.2 pF (3 us): 0.8 V dip 1.2142 V, 100 us ramp 1.352 V (tt), 70 us ramp 1.3215 V (slow_cold), all at 85 C. At low supply the gate fell through Mk2's threshold within about a microsecond.
- **Tried:** the gates ramped on 0.2 uA from ncg and 0.15 of a mirror unit from pbias: 100 us ramp 1.2711 V, 70 us ramp 1.2436 V, but after the 0.8 V dip at tt the core never recovered. At 3.3 V the short stayed fully on for 10 us with the kick gone, and the start-up cycled with vref between 0.5 and 0.95 V. With a knee that drops short_n to ncg + |Vtp| first and Rk fed from short_n, every case above met 1.32 V with the replica as the supply condition, but with Qs's cascode the operating point of psrr, noise and loop then failed gmin and source stepping (4.5 minutes for one psrr run at tt). With the supply detector back, the 1.7 V dip at fast_hot and -40 C gave 1.3709 V and the 1.0 V dip at fast_hot 1.3105 V.
- **Tried:** 2 pF from pbias to vdd, so that pbias follows a fast return: 1.3321 V on that dip, but 1.3598 V on the 100 us ramp and 1.3437 V on the 0.8 V dip, because the mirror then follows the core more slowly. Removed.
- **Tried:** a kick in proportion to the core's current under the short, from an npn at vc2 (Qk). Four units left the core falling back during the fade at tt and -40 C (1.3106 V on a 10 us ramp), six left vref at 1.32 V under the short after the 1.0 V dip at fast_hot (1.3229 V). Five units with the 0.2 uA ramp gave 1.3143 V on the 10 us ramp at slow_cold and -40 C. A kick from ncg through 200k pulled ncg down, because one mirror unit feeds it, and vref stayed at 0.83 V at -40 C.
- **Tried:** the version that met every case above: short_n drops at once through a knee to about ncg + |Vtp|, where Mk2 starts to weaken, and then ramps down on 0.4 uA, while short_p ramps up on 0.15 of a mirror unit; Rk's kick only while run is low; Qk (five units at vc2) sinking its share of the core's current from the mirror's input while short_n keeps the short closed. Single runs at 85 C: 100 us ramp 1.234 V (tt), 70 us ramp 1.2584 V (slow_cold), 1.0 V dip 1.2729 V (fast_hot); 1.7 V dip at fast_hot and -40 C 1.2494 V; 10 us ramps at -40 C 1.2136 V (tt) and 1.2313 V (slow_cold). But the 1 ms ramp at fast_hot stopped on timestep too small at 0.36 ms (1.29 V of supply), where the start-up cycles between stopping Rk's kick (run high) and the core falling back below the restart threshold. Without the kick switch the ramp met 1.2056 V but the dips gave 1.48 and 1.50 V. With the switch also waiting for supply_ok, the 1 ms ramp at slow_cold gave 1.3437 V and the dips 1.3033 and 1.3115 V. With the switch's gate taken from run through 1 MOhm and 0.5 pF, the run went through but the start-up cycled from 1.62 to 1.72 V of supply and vref reached 1.3659 V at fast_hot, 1.4139 V at tt and 1.4353 V at slow_cold. The operating point of loop, noise, psrr and tc failed gmin and source stepping at fast_hot until the benches were given hints for the start-up's state, and transients ran slower. Eight runs at once, its dip and fastdip runs at fast_hot were still going after 4 minutes of CPU and its events runs took 3 to 4 minutes, where the kept start-up's took 76 s, 38 s and 81 to 88 s of wall time in the same kind of batch (events at tt and slow_cold).
- **Not fixed:** the start-up is kept as it was, with only Qs's cascode added (R24), because the version above broke the 1 ms ramp row at fast_hot, which the old start-up meets, and would have taken CI past its time. The misses stand in signoff/pending (edges_hot). What the trials showed: the hold must end with vref near its value or with d1's swing limited while the loop takes over, and any kick under the short must follow the core's current, not the supply.
- **Run:** `signoff sim` of the waveform copies above at each corner and temperature named, extracted core, and `signoff sim signoff/agref.toml startup slowramp dip fastramp fastdip novddl events vddlloss testpad psrr loop noise tc --corner tt,slow_cold,fast_hot --samples 0 -j 8` for each version kept for a while; for the kept start-up that batch took 9.9 minutes.

## Test switch closing while the start-up holds

- **Failed:** with VBE loaded before a 1 ms supply ramp, vref peaked at 1.277 V at slow_cold (events bench). The VBE switch closed at 1.36 V of supply, 291 us before the start-up's hold ended. In the 0.8 V dip that follows, the switch stayed closed.
- **Cause:** the turn-on delay ran from the enable alone. Its capacitor to vdd keeps the delay node up only while vdd rises fast, so on a slow ramp the delay ran out while the core was still being started. The design review (R25) found that the pad, held near VBE by the replica from vdd, then pushed about 1 uA into vc2 and set the half-started core back.
- **Fix:** agref_tmux takes the start-up's hold. While it is high, a PMOS holds each delay node at vdd, the hold pulls each switch's gate off by itself, and the replica's gate is held low. The gate needs its own pull-down because a fast vdd fall couples the delay node below vss, which turns the gate's pull-up fully on. A selected switch then closes after its turn-on delay, counted from the end of the hold.
- **Run:** `signoff sim signoff/agref.toml events --corner CORNER --samples 0`, extracted core, at commit ca40d4d. See the design review, R25 and C15.
- **Run time:** seconds for one run of each new bench at commit ca40d4d, beside other simulations on the same machine. Ten samples of events at slow_cold and one run of each bench at each corner add about 21 minutes of CPU to a sign-off run.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| events | 73 | 73 | 62 |
| vddlloss | 75 | 69 | 74 |

## Solver stalls in the events bench's mismatch samples

- **Failed:** one or two of ten mismatch samples at slow_cold stopped on a too-small timestep, most of them as the VBE switch closed after the start-up's hold, others at the dip's return or near 0.95 V of supply. Which sample stopped changed with the step limit (0.5, 1, 2 and 6 us) and with trtol 7 in place of 1.
- **Cause:** not found. A sample that stopped as its switch closed ran through with no source selected.
- **Fix:** the events deck sets gmin to 1e-11 S, ten times the default, which moves vref by 75 uV in a sample run both ways. Every sample of the 300 us and 1 ms ramps then runs. Sample 8 of the 3 ms ramp still stops as its switch closes, and stands in signoff/pending.
- **Run:** `make review_supply_events CORES=2` at commit ca40d4d.
- **Failed again:** with Qs's cascode the 1 ms ramp at fast_hot stopped on a too-small timestep at 0.21 ms (about 0.7 V of supply) with steps of at most 1 us. With 0.5 us it runs (ramp peak 1.1942 V, as before the cascode); ten times more gmin also let it run but moved vref by 0.5 mV. Run: `signoff sim` of copies of events at fast_hot, extracted core.
