Design review
=============

The plan was reviewed by reading, with hand calculations from the kit's model
files, before any circuit was drawn. Ten faults were found and the plan was
fixed. A second reading of the plan and the specification added two cases
(S1, S2) against the benches. The first cut at transistor level was read and
re-run, which gave R11 to R14. The changes that followed (the start-up's new
port, the resistor units, the first stage and the compensation) were reviewed
again by reading the specification and the changed plan alone, which gave
C1 to C4. The review of the finished design gave R15 to R21 and the test
selection case T1. The changes that followed (the multiplexer's turn-on delay
and hold, the headroom sizes) were reviewed in the same way, which gave C10
to C30. The review of the edges work gave R22 to R25, and a changed start-up (a soft release of the hold, later not kept) was reviewed by reading the specification and its plan alone, which gave U1 to U8. The table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it. Runs are
``signoff sim signoff/agref.toml BENCH --corner CORNER`` on the schematic with
estimated wire loads for R1 to R10 and S1, S2, unless the entry says
otherwise. From R11 on, figures are from ``signoff run signoff/agref.toml``
with the drawn core simulated from its extracted netlist (capacitance only)
and the other blocks as schematics. "Not run yet" means exactly that: the run
is planned and no result exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Ra/R3 = 7, M = 1.10 and 5 uA in R5 put vref at 1.66 V with a slope
       near +900 ppm/C.
     - high
     - R4's drop is counted in the PTAT total. Ra = 17k, R3 = 5.5k,
       R4 = 12.5k, R5 = 82k at 10 uA a branch.
     - noise at tt prints vbg 0.823 V, 55.1 mV across R3 (10.0 uA) and
       vref 1.2000 V. startup at tt: vout 1.2000 V.
   * - R2
     - Zero TC lies near 1.04 V once TNF and the rppd TC are counted, so
       M = 1.10 misses either vout or the TC.
     - high
     - M from a block run of VBE(T) at the design current. M = 1.152,
       R5 carries about one branch current, M7 at 55 uA.
     - vbe at tt: -1.444 mV/C at 0.625 uA, delta VBE 42.3 mV at -40 C and
       66.3 mV at 85 C. tc: 10.8 ppm/C at tt, 29.5 at slow_cold,
       6.6 at fast_hot.
   * - R3
     - The kit draws 10 % of IS for each npn13G2 instance, whatever Nx, so
       Q1 as one instance gives sigma(vref) near 25 mV.
     - high
     - Q1 is 16 instances and Q2 128 (one a unit, in 16-unit clusters).
       Q3 is 16 units. The drawn core must keep one instance a unit.
     - npn_mismatch with 3 samples: VBE(Q1) - VBE(Q2) of single units
       moves from -2.4 to +5.5 mV. tc with 20 samples: worst 51.6 ppm/C.
       startup with 30 samples: sigma(vref) 8.9 mV. Extracted core
       (``signoff run`` at commit d3db6d5): tc worst 41.1 ppm/C over 20
       samples, sigma(vref) 7.98 mV over 30, and the model predicts 7.63 mV
       from the sigma of IS of 200 npn units, of the resistance of 200 rppd
       units and of the amplifier's offset over 20 seeds (model bench). The
       seeds are closed-loop runs of the whole circuit since commit 2c837c8.
   * - R4
     - Selecting va through 100k draws more than va can give (0.34 I), the
       core stops and vbg follows the pad.
     - high
     - VBE is taken from vc2 (Q2's node) through 200k, where drawn current
       only raises the PTAT current.
     - testpad at tt: pad within 0.3 uV of vc2 after 200 us. Over the
       first 50 us of a VBE selection, vref stays above 1.200 V from a pad
       at 0 V and above 1.141 V from a pad at vref, va - vb under 6.2 mV in magnitude.
       The core never stops.
   * - R5
     - Q3 on the mirror input sees 2.0 to 3.0 V of VCE, above the npn's
       1.6 V rating, and avalanche moves vref with vdd.
     - high
     - An sg13_hv_nmos cascode on Q3, its gate at one VGS plus one VBE from
       a leg of its own (not from vref, which gave a second stable state; see
       Design failures, Second stable state of the bias loop).
     - psrr prints every npn's VCE: Q3 0.675 V at tt, 0.760 V at
       slow_cold, 0.599 V at fast_hot. Q1, Q2 and Q14 are diodes. The
       detector npn Qs saturates at about 8 mV.
   * - R6
     - With the textbook diode on d1, va is the inverting input and the
       loop latches.
     - high
     - The mirror's diode is on d2 and M6's gate on d1, so va is
       non-inverting.
     - loop at tt: (va - vb)/vref = -0.0828 (negative feedback), offset
       6 uV, phase margin 66.9 deg.
   * - R7
     - The feedback factor and loop gain were misstated, so PSRR could not
       rest on the loop.
     - medium
     - beta from the loaded divider, A1 from long devices, cascoded M7 and
       tail, Q3 cascode.
     - loop at tt: beta 0.0828, noise gain 12.1, loop gain 39.8 dB at
       10 kHz and 44.9 dB at DC. psrr at tt: 87.8 dB at 10 kHz.
   * - R8
     - At zero core current the amplifier's offset can hold vref down, and
       a detector on the mirror current sees the start-up's own current.
     - high
     - The start-up clamps d1 and pulls pbias, and releases on its own
       npn at vc2 (32 units, 2.5 uA when running) against a 0.3 uA
       pull-up, with a second pull-up of 0.6 uA switched out for hysteresis.
     - slowramp at tt: 1.2000 V. Mismatch samples and the corners are in
       the README's table. The skewed input pair at slow_cold and
       fast_hot: see R14.
   * - R9
     - Selecting vref through 100k into 50 pF starves M6 at slow_cold and
       the phase margin drops to 20 to 30 deg.
     - medium
     - Riso is 300k on the vref path and M6 keeps about 25 uA.
     - testpad selects vref at every corner (pad within 3 uV of vref at
       tt). M6's least current during that selection: see R14.
   * - R10
     - The vb pole lags by beta_neg/beta times a lone pole and eats 5 to
       10 deg of margin.
     - medium
     - Rz puts the zero at 10 f_u and gm6 puts the output pole at
       2.2 f_u. The input devices are 1.9 pF a gate, so the vb pole sits
       near 14 f_u and its lag is in the measured margin.
     - loop on the schematic: 66.9 deg at tt, 66.4 at slow_cold, 66.0 at
       fast_hot. On the extracted core: see R12.
   * - S1
     - settle runs at -40 and 85 C, but a reference that never starts
       holds still and passes a settling-time row.
     - high
     - The settling measurement gives no value unless the final output
       lies within 1.164 to 1.236 V.
     - tests/test_settle.py (a flat 0 V and a 0.6 V output give no
       value). startup at every corner and at -40 and 85 C.
   * - S2
     - Only VBE is routed to the pad in a bench, so crossed enables or a
       dead vref switch would pass.
     - medium
     - testpad selects VBE, PTAT, vref and VBE again, each held to its own
       internal node.
     - Rows ptat_at_pad and vref_at_pad (1 mV) in signoff/agref.toml,
       testpad at every corner.
   * - R11
     - At tt and 10 kHz the first stage held 77 % of the output noise power
       (pair 42 %, NMOS mirror 35 %), and noise_10k_stretch missed at tt
       (261 nV/rtHz) and fast_hot (280).
     - medium
     - Tail 40 uA, pair 320u/2u (L = 2 um because the pair's induced gate
       noise grows with its area), mirror 30u/10u. The noise bench prints
       each group's share.
     - noise, extracted core: 217.9 / 195.9 / 231.4 nV/rtHz at tt /
       slow_cold / fast_hot, stretch met. Shares at tt: pair 44.2 %, mirror
       22.3 %, core resistors 25.4 %, npn 8.1 %. supply_current 98.9 uA.
   * - R12
     - The compensation was not measured: no bench printed the output pole
       or the nulling zero.
     - medium
     - A least-squares rational fit (Sanathanan-Koerner, lowest order within
       1 %, two decades each side of f_u) in agref/measure.py. The loop bench
       prints f_u_mhz, p2_ratio, z_ratio and z_lhp. Rows output_pole (at
       least 2.2), nulling_zero (at least 10) and nulling_zero_half_plane. Cc
       went to 2.8 pF and Rz to 10.4k. The zero lies close to the pole that Rz
       makes with d1, so its fitted place moves by up to a factor of 1.8
       between fit orders. It is held with margin for that reason.
     - loop, extracted core: f_u 0.90 / 0.70 / 1.09 MHz, p2 3.39 / 3.68 /
       3.42 f_u, zero 18.9 / 18.0 / 13.2 f_u in the left half plane, phase
       margin 67.5 / 66.6 / 67.2 deg. tests/test_loopfit.py recovers a
       synthetic output pole and zero (left and right half plane) within 5 %
       and fails short and noisy data.
   * - R13
     - vref rose to 1.64 V at tt (1.66 to 1.68 V at the cold corners) for
       about 0.5 us while the start-up released. The next stage may sit on
       1.2 V devices.
     - high
     - The start-up shorts d1 to d2 while it kicks (a transmission gate), so
       M6 copies the tail and the loop takes over near its value without
       winding up. Rows startup_peak, startup_peak_mismatch, slow_ramp_peak
       and slow_ramp_peak_mismatch, at most 1.32 V. See Design failures,
       Start-up overshoot at release.
     - startup peak 1.244 V worst (slow_cold, -40 C), 1.218 V over 30 samples
       at tt. slowramp peak 1.267 V worst (slow_cold), 1.305 V over 10
       samples at tt (tt sample 4), which leaves 15 mV. The supply dip and
       return: see C1.
   * - R14
     - Three review runs were not made (R8's skewed pair, R9's M6 current,
       R10 on the extracted core). The specification's own measurement of
       LU.b and the wide-line rules was listed as a project part.
     - medium
     - Each run is made as below. signoff's DRC runs the kit's full deck and
       its maximal rule deck, latch-up (LU.b) and the wide-metal spacing
       rules included, so the project writes no rule checker of its own.
       The specification's own measurement of those two rules is therefore
       not made, and this is why.
     - R8: ``make review`` applies tests/cases/skewed_pair.patch (M1 10 %
       wider) to a copy and runs startup and slowramp at slow_cold and
       fast_hot on the schematic. The core conducts in every run (drop
       across R3 36.8 mV at slow_cold, 57.6 mV at fast_hot) and vout sits
       57 mV (slow_cold) and 91 mV (fast_hot) low, the skew's offset (4.8 and
       7.6 mV) times the noise gain of 12. R9: testpad prints M6's least
       current while vref is selected, 21.2 / 11.2 / 32.1 uA at tt / slow_cold / fast_hot, with
       vref at most 1.15 mV above its value. R10: the loop rows above, on the
       extracted core. The core's DRC (kit deck with LU.b and wide metal) is
       clean in ``signoff run signoff/core.toml``.
   * - C1
     - A supply that rises or dips through 1.5 to 1.8 V at slow_cold could
       let the output stage run while the input pair has no headroom, so M6
       stays off and vref follows vdd to about 1.5 V.
     - high
     - None. The 1 ms ramp passes through that window and vref snaps to
       1.2 V once vdd reaches about 1.8 V, because the kick keeps d1 at d2
       until then. A new bench, dip, holds the supply at 1.7 V for 40 us and
       then at 0.8 V for 40 us. The reference keeps regulating at 1.7 V.
     - slowramp peak 1.267 V at slow_cold. dip (extracted core): at 1.7 V
       vref stays within 1.192 to 1.208 V at every corner (row
       shallow_dip_peak). After the 0.8 V dip the peak is 1.203 / 1.246 /
       1.3204 V at tt / slow_cold / fast_hot, so deep_dip_peak misses by
       0.4 mV at fast_hot, where the core keeps running at 0.8 V and the loop
       winds up during the dip. Three attempts are recorded in Design
       failures, Overshoot after a deep supply dip. An anti-windup clamp from
       vref to d1 met the row (1.218 V) but slowed testpad past the CI time,
       so it is left out and the row stands in signoff/pending.
   * - C2
     - With d1 shorted to d2, M6 is not at M4's current density (M4 30u/10u
       at 20 uA, M6 10u/2u at 25 uA), so M7 less M6 is 22 to 35 uA, not the
       core's 30 uA, and the shorted state cannot hold the regulated point by
       itself.
     - medium
     - None. The detector releases near 36 % of Qs's current, before that
       point matters, and the peaks above show the hand-over.
     - startup and slowramp peaks above, every corner and the samples.
   * - C3
     - By hand, f_u comes out at 1.2 to 1.45 MHz and the zero at 6.6 to 7.9
       f_u, so the output-pole and zero rules could not both hold.
     - low
     - None. The loop bench measures them on the extracted core.
     - output_pole and nulling_zero rows met at every corner (R12).
   * - C4
     - The plan's noise table still gave 10 uA and 800 um2 an input device.
     - low
     - The project's documents give the new sizes (20 uA, 640 um2).
     - README and circuits/agref_core.spice.
   * - R15
     - A 1 us power-on ramp peaked at 1.3456 V at slow_cold and a dip to
       1.0 V with 1 us edges at 1.4383 V at tt, because at 1.0 V the core
       runs, the kick never fires and d1 winds down to 0.04 V.
     - high
     - A supply detector in agref_startup asks for the stopped core's hold
       below about 2.0 V of supply: d1 shorted to d2 and a kick through a
       1:10 mirror, released 0.5 us after the request ends. Rows
       startup_fast_peak, fast_dip_peak and fast_dip_recovery. See Design
       failures, Overshoot on fast supply edges.
     - fastramp, fastdip and dip at every corner: startup_fast_peak at most
       1.2440 V, fast_dip_peak at most 1.2513 V, deep_dip_peak at most
       1.2488 V, fast_dip_recovery 0 %. ``make edges`` still misses at
       85 C: the 100 us ramp (up to 1.4026 V) and the 1 us dips at tt,
       slow_cold and fast_hot (up to 1.4323 V), listed in signoff/pending
       (Crossing runs, Ramps and dips).
   * - P4
     - The recorded anti-windup clamp slowed every whole-circuit transient
       2.6 to 4.5 times, and a split bench cannot shorten a stiff transient.
     - medium
     - The supply detector and the hold leave the loop alone while the
       supply is in range, and each whole-circuit bench was timed at
       slow_cold and fast_hot with and without it.
     - Design failures, Overshoot on fast supply edges, run-time table:
       testpad 237 / 274 s against 199 / 192 s, startup 100 / 88 s against
       73 / 69 s, with other runs on the machine. A clean clone's .ci/run
       took 24.8 minutes at commit f2afbf4, beside other simulations.
   * - R16
     - VSD of M2 is VBE + VSG2 - VGS4, 70 mV above VDSAT at fast_hot and
       33 mV at sf, 85 C, 3.6 V, where the loop's gain at 10 Hz fell to
       34.6 dB and the offset rose to 292 uV.
     - high
     - M3 and M4 at 48u/8u (VGS4 about 140 mV lower), M6 at 20u/2u so d1
       stays near d2, Rz 7.5k. Row loop_gain_dc (at least 40 dB, every
       corner). The loop rows read the least over every fit order within
       the error bound, doublets within 20 % set aside. See Design failures,
       Input pair near triode when hot, and Loop fit resting on one order.
     - loop: loop_gain_dc 47.0 / 47.9 / 44.4 dB at tt / slow_cold /
       fast_hot, 44.3 dB at sf_hot. headroom (schematic core): M2 385 /
       570 / 211 mV above VDSAT at tt / slow_cold / fast_hot, 172 mV at
       sf_hot. tests/test_loopfit.py for the fit.
   * - R17
     - Rb of rhigh fell from 344k to 155k from slow_cold to fast_hot, so the
       bias mirror sat 30 mV above VDSAT at fast_hot.
     - medium
     - Rb of rppd at 386k, whose drop is a fixed multiple of VT ln 8 as R3
       is also rppd (0.37 V at -40 C, 0.58 V at 85 C), taken from M9. See
       Design failures, Bias mirror near triode when hot.
     - headroom (schematic core): least VDS - VDSAT over the amplifier and
       bias devices 216 / 167 / 211 mV at tt / slow_cold / fast_hot (M8,
       M8, M2), 166 mV over the eleven crossings of ``make crossings``
       at commit d457d0a (fs_cold).
   * - R18
     - The pad reaches its nodes through 200 and 300 kOhm, so a 100 MOhm
       meter reads vref 3.6 mV low, and the benches loaded the pad with
       50 pF alone.
     - medium
     - The test procedure names the meter (at least 1 GOhm known within
       5 %, at most 50 pA of leakage, 0.01 % of reading plus 50 uV), the
       tester corrects each reading for the divider of Riso and the meter,
       and the guard band counts what is left. testpad loads the pad with
       1 GOhm beside the 50 pF.
     - testpad at every corner with the meter: vref at the pad 366 / 403 /
       331 uV from vref, VBE 122 / 156 / 92 uV (``signoff sim`` at tt /
       slow_cold / fast_hot, extracted core, before the sign-off run).
   * - R19
     - The vref window assumed that a part's error at 27 C holds at every
       temperature, the expected ranges took three tied corners, no
       supply-current limit was given, and the limit tests rebuilt their
       answers with the code under test.
     - medium
     - Limits at -40, 27 and 85 C with the PTAT share of the mismatch
       scaled by absolute temperature, crossed npn and resistor corners from
       block runs, a supply-current limit, and typed known answers in
       tests/test_testlimits.py. A doubled sigma, vref's sigma used for VBE
       and the two temperature ends swapped were each tried on a scratch
       copy and each made a test fail.
     - tests/test_testlimits.py in every CI run. doc/test_limits.md from the
       sign-off run: the crossed corners leave the vref window 2.0 sigma
       above the highest corner and 1.8 sigma below the lowest, a yield cost
       that the window takes so that no passing part leaves 1.164 to
       1.236 V at either end.
   * - R20
     - The benches simulated Yosys's netlist while the flow synthesised,
       placed and timed a netlist of its own.
     - medium
     - tar_rtl runs the routed netlist (6_final.v) through the same
       self-checking bench and reset test as the RTL and Yosys's netlist.
       The flow is a file target of the Makefile, remade only when the RTL
       or the flow's files change.
     - tar_rtl: 2384 checks on each of the three netlists, no failure, no
       unknown output after reset (``python3 benches/tar_rtl.py``).
   * - R21
     - The summary table kept its own list of rows and left out
       startup_slow_ramp, and results, pins and the block diagram stood in
       three places that had drifted.
     - low
     - doc/make_datasheet.py takes every row from signoff/agref.limits.toml
       and signoff/agref.toml, with units. The README keeps the block diagram
       and the summary, the datasheet holds the pins, the per-corner results
       and a copy of the diagram that its generator takes from the README.
       The startup bench prints when vref enters its band from the ramp's
       start and the supply at that moment.
     - ``make datasheet`` after the sign-off run.
   * - T1
     - Selecting VBE while the pad held vref pulled vref to 1.142 V at tt
       (1.126 V at fast_hot). Emptying the pad first was not enough: a VBE
       selection from a pad at 0 V lifted vref 5.3 %, which testpad had not
       read because it took only vref's minimum.
     - high
     - Each switch closes 6 to 14 us after its enable at the three sign-off
       corners, and until then the pad is held at the VBE of a 32-unit
       replica. Row select_vref_step on every selection frame of testpad.
       See Design failures, vref moved by a change of test selection.
     - testpad, largest departure over the four frames 0.60 / 0.55 / 0.67 %
       at tt / slow_cold / fast_hot before the headroom sizes, and 0.511 /
       0.472 / 0.554 % in the sign-off run at commit f2afbf4.
   * - C10
     - vhold sits 30 to 43 mV above vc2 over temperature and supply, by
       hand, so the VBE closure still puts 0.15 to 0.21 uA into vc2.
     - low
     - None. The estimate gives 0.25 to 0.36 % at vref, inside the 1 % of
       select_vref_step, and a PTAT feed would not narrow the offset.
     - testpad, VBE frames at every corner and at the review's crossings
       below (select_vref_step per frame).
   * - C11
     - At fast MOS, -40 C and 3.6 V the turn-on delay is shortest while a
       high rppd slows the hold, so the VBE switch might close before the
       pad reaches vhold.
     - medium
     - None needed. A crossing ff_cold_high_slow_res (ff, -40 C, 3.6 V,
       rppd wcs) was added to crossings/crossings.toml.
     - ``signoff sim crossings/crossings.toml testpad --corner
       ff_cold_high_slow_res``: select_vref_step 0.457 %, largest over the
       four frames, VBE at the pad 154 uV from vc2.
   * - C12
     - The vref selection's step is set by 1/(gm6 + g_core) and could near
       1 % at slow MOS, 85 C and low rppd.
     - medium
     - None needed. A crossing ss_hot_low_fast_res (ss, 85 C, 3.0 V, rppd
       bcs) was added. A slow gate ramp on the switch stays a remedy if the
       margin shrinks.
     - ``signoff sim crossings/crossings.toml testpad --corner
       ss_hot_low_fast_res``: select_vref_step 0.575 % (the vref frame).
   * - C13
     - The plan gave neither the switch sizes nor the order of the gate and
       Riso, so charge injection could not be checked by hand.
     - low
     - None. The gates are 1u/0.5u and the hold switch 1u/0.5u, each on the
       pad side of Riso (circuits/agref_tmux.spice), so their charge reaches
       the core only through Riso.
     - testpad samples vref every 0.1 us over each frame.
   * - C14
     - A direct change of selection (vref to VBE in one load) is the case
       that pulled vref to 1.14 V, and the plan listed only selections from
       idle.
     - medium
     - None. Every testpad frame after the first is a direct change (VBE to
       PTAT, PTAT to vref, vref to VBE), since a load copies all bits at
       once. The other three ordered pairs are not run, because the hold
       acts alike for every change and testpad is the longest bench.
     - testpad frames 2 to 4 at every corner and crossing.
   * - C15
     - A vdd ramp with a source selected, a vdd dip with a switch closed
       (the delay node driven below vss) and a vddl loss are not run.
     - medium
     - The ramp is R25. In the dip the delay node falls below vss, so the
       start-up's hold keeps the gate off by itself (R25). The level
       shifters keep their last state on a vddl loss until the register is
       reset after vddl returns, as the datasheet says. Rows
       selected_dip_peak and selected_recovery (events bench), and
       vddl_loss_peak and vddl_loss_recovery (vddlloss bench), at every
       corner. The pad and the level shifters in the vddl loss are a review
       run that no row judges.
     - At commit ca40d4d, tt / slow_cold / fast_hot: the 0.8 V dip with the
       VBE switch closed peaks at 1.2022 / 1.2034 / 1.1986 V, and vref is
       back within 0.011 % of its final value 50 us after every return. The
       delay node falls to -1.21 / -0.79 / -1.59 V while the gate stays
       at vss within 0.1 uV, and the switch closes 9.6 / 10.5 / 8.9 us after
       the hold ends. In the vddl loss vref moves 0.024 % at most and peaks
       at 1.2036 V. ``make review_supply_events CORES=2``: the VBE level
       shifter stays at vdd through the loss and falls to 3.1 uV at most
       once the register is reset, the other two stay below 5.3 mV, the pad
       moves at most 24 uV while vddl is away and ends below 0.2 uV.
   * - C16
     - A register that comes up without reset can select a source, and a
       grounded pad then draws 3 uA from vc2.
     - medium
     - The datasheet states the rule: rst_n held low until vddl is valid,
       atest left open. A power-on clear is not added.
     - Datasheet, Test access.
   * - C17
     - No leakage budget on atest, and the pad's ESD devices are not in the
       benches.
     - low
     - The test procedure budgets 50 pA of meter, probe and relay leakage.
       The pad's ESD devices belong to the chip's pad ring and are not part
       of this IP.
     - None for the ESD leakage.
   * - C18
     - The procedure named no waits, and a vref read to 0.1 mV needs 150 to
       180 us by hand.
     - medium
     - None needed. Every read waits 200 us after the load edge (test
       procedure, Sequence).
     - testpad reads each source 200 us after its load: vref at the pad
       within 0.4 mV of vref at every corner and crossing run.
   * - C19
     - A switch that never closes reads vhold, 30 to 43 mV above VBE.
     - low
     - None. The VBE window's upper limit lies 26.6 mV above the lowest
       expected VBE, so a part whose VBE switch never closes fails its VBE
       read at 27 C. Not shown by a fault case.
     - doc/test_limits.md, VBE row.
   * - C20
     - The delay node's polarity is open in the plan, and its slow first
       inverter could chatter with supply ripple.
     - low
     - None. The node is pulled low by the long NMOS pair and reset to vdd
       by a PMOS, so it never stalls near vdd - Vt. Ripple at the inverter
       is not run.
     - None for ripple.
   * - C21
     - The resized mirror raises its noise share by 16 to 25 % by hand.
     - low
     - None. noise_10k and its stretch row are judged at every corner.
     - noise_10k 225 / 202 / 240 nV/rtHz at tt / slow_cold / fast_hot in
       the sign-off run at commit f2afbf4, against 196 to 231 nV/rtHz
       before the resizing. The stretch row holds.
   * - C22
     - The quoted output pole needs f_u near 1 MHz, and gm6 Rz of 1.5 leaves
       the zero's half plane thin at ss and 85 C.
     - low
     - None. The loop bench fits the loop gain on the extracted core and
       judges output_pole, nulling_zero and the zero's half plane at every
       corner.
     - loop at every corner and at the crossings of ``make crossings``.
   * - C23
     - The 140 mV fall of VGS4 and the offset of the resized mirror rest on
       hand figures.
     - low
     - None. The headroom bench prints VDS - VDSAT of M2 and the offset at
       every corner and crossing.
     - headroom at sf_hot: M2 172 mV above VDSAT (Design failures, Input
       pair near triode when hot).
   * - C24
     - loop_gain_dc is held at the sign-off corners only, not at the
       crossing that failed.
     - medium
     - crossings/crossings.toml includes every row of the sign-off file, so
       `make crossings` judges loop_gain_dc at the sf and fs crossings.
     - loop in ``make crossings`` (Crossing runs).
   * - C25
     - The change adds about 0.007 mm2 and has no area budget.
     - low
     - None. The specification gives no area limit, and the added parts
       stay schematic outside the drawn core.
     - None.
   * - C26
     - An rppd Rb of 386k raises the bias leg's minimum supply, which bears
       on fast ramps and dips.
     - low
     - None beyond the fast-edge rows, which run with the new Rb.
     - startup, slowramp, dip, fastramp and fastdip at every corner.
   * - C27
     - The plan does not say where the hold's npn units sit.
     - low
     - They are two agref_npn16 instances in agref_tmux, outside the drawn
       core, and stay schematic.
     - circuits/agref_tmux.spice.
   * - C28
     - The vref window has no source in the plan, its trim state is
       unstated, and not every share of mismatch is PTAT.
     - medium
     - The window is the specification's untrimmed output range at every
       temperature (vout_corners), applied with the trim absent. The
       limits treat the amplifier's offset, R4 and R5 as a share that holds
       with temperature. The model's difference from the circuit is not in
       the guard band, because model_agreement holds it within 0.2 mV at
       every corner, an eighth of vref's guard band.
     - tests/test_testlimits.py.
   * - C29
     - The supply-current limit's value and test state were not given.
     - low
     - None. doc/test_limits.md gives it from the startup bench at the three
       corners, with the path off.
     - doc/test_limits.md.
   * - C30
     - More testpad frames would lengthen the longest transient.
     - low
     - None. testpad keeps four frames.
     - testpad took 3.9 minutes at tt (``signoff sim``, extracted core), and
       the whole .ci/run 24.8 minutes at commit f2afbf4.
   * - R22
     - Metal straps over part of the core's resistor units, Q1 as one block
       in the centre, one via per resistor junction and unequal loads on
       va and vb leave systematic errors that the models do not see.
     - medium
     - Not addressed yet. Listed in signoff/pending (review_core_matching).
     - Not run yet.
   * - R23
     - The start-up's hold ended on the supply's level (VBE + |Vtp|, 1.6 to
       1.7 V at 85 C) 0.5 us after run, while the bias input leg needs about
       2.4 V at 85 C and settles 2 us after a collapse. The amplifier then
       wound d1 down and M7 drove vref to 1.37 V on a 100 us ramp (tt,
       85 C), 1.40 V after a 0.8 V dip, and 1.33 V on the return from a
       1.7 V dip at fast_hot and -40 C.
     - high
     - Not fixed. A short between d1 and d2 that opens over a few
       microseconds, with a kick under it that follows the core's current,
       met every case tried (1.234 V on the 100 us ramp at tt and 85 C,
       1.2494 V on the 1.7 V dip at fast_hot and -40 C), but it made the
       1 ms ramp at fast_hot stop on timestep too small, needed
       operating-point hints, and slowed several transients by two to five
       times, so it was not kept. Sensing the bias leg's headroom, a hold
       current into vref and a capacitor from pbias to vdd were tried
       first. See Design failures, Overshoot on supply edges when hot. The
       misses stand in signoff/pending (edges_hot).
     - Waveform copies of fastramp and fastdip on the extracted core, at
       each corner and temperature named in Design failures. ``make -j7
       edges`` over 10 ramps, 12 dip levels and three edges at commit
       0a4937d: 20 of 276 cases over 1.32 V, the worst 1.4323 V (0.8 V dip,
       slow_cold, 85 C) and 1.4214 V (50 us ramp, slow_cold, 85 C), every
       recovery 0 % (Crossing runs, Dense sweep of ramps and dips). CI
       judges the worst ramp times and dip levels at both temperature ends
       in rows edge_ramp_peak, edge_dip_peak and edge_dip_levels_peak,
       pending with their attempts.
   * - R24
     - Qs's collector sat at vdd while the core was at zero current, so its
       VCE reached 3.43 V at fast_hot on a 1 us ramp, above npn13G2's
       vce_max of 1.6 V.
     - high
     - An hv NMOS cascode (8u/1u) on Qs's collector with its gate on ncg, as
       M12 is on Q3. Rows qs_vce_startup (10 us ramp, -40 and 85 C),
       qs_vce_fast_ramp (1 us ramp, -40 and 85 C) and qs_vce_slow_ramp
       (1 ms ramp).
     - ``signoff sim`` on startup, fastramp and slowramp at the three
       corners (and both temperature ends for the first two) before the
       sign-off run: largest VCE 1.011 V (startup, slow_cold, -40 C),
       1.026 V (fastramp, tt, -40 C) and 0.909 V (slowramp, slow_cold). The
       psrr bench prints Qs's VCE at the operating point.
   * - R25
     - With VBE loaded before a 1 ms supply ramp at slow_cold, the VBE switch
       closed at 1.36 V of supply while the start-up still held the loop.
       The pad, held near VBE by the replica, pushed about 1 uA into vc2 and
       set the half-started core back, and vref peaked at 1.277 V.
     - medium
     - agref_tmux takes the start-up's hold. While it is high, every switch
       is open, each turn-on delay is reset and the replica is off, so a
       selected switch closes after its delay counted from the end of the
       hold. Rows selected_ramp_peak and selected_recovery at every corner,
       selected_ramp_peak_mismatch over 10 samples at slow_cold. See Design
       failures, Test switch closing while the start-up holds.
     - events at slow_cold before the fix: 1.277 V, the switch closed 291 us
       before the hold ended. At commit ca40d4d the ramp peaks at 1.1998 /
       1.2034 / 1.1942 V at tt / slow_cold / fast_hot, and 1.2848 V at most
       over the 10 samples. The switch closes 20.2 / 17.0 / 23.9 us after
       the hold ends, where the supply is still 1.96 / 2.23 / 1.68 V and the
       delay runs longer than its 6 to 14 us at the sign-off corners. ``make
       review_supply_events CORES=2`` (300 us, 1 ms and 3 ms ramps at
       slow_cold, 10 samples each): 1.2848 V at most at 1 ms. At 300 us
       sample 8 misses with 1.3298 V (the other nine at most 1.2799 V). A
       copy of that run with no source selected gave the same peak before
       the gmin change (1.3289 V both ways), so the overshoot is the
       start-up's: its hold ends at 2.19 V, returns for 1.6 us and ends
       again at 2.25 V. At 3 ms nine samples peak at 1.2834 V at most, and
       sample 8 stops on a too-small timestep as its switch closes, 17 us
       after the hold ends. With no source selected that sample runs
       (1.2025 V). Both stand in signoff/pending. The start-up's own hold
       also drops for 20 us (1 ms ramp) to 77 us (3 ms ramp) between 0.82
       and 0.96 V of supply. The replica then lifted the pad to 0.21 V on
       the 1 ms ramp while the core carried no current, and the switch gate
       stays below 0.13 V in every run.
   * - R26
     - The turn-on delay was stated as 6 to 14 us with no condition; slow
       transistors at 85 C and 3.0 V make it longer.
     - low
     - Statements name the sign-off corners; the block diagram drops the
       range.
     - None; documents only.
   * - U1
     - The soft release is still timed after the supply detector, so on a
       slow ramp at ff and 85 C the short opens near 1.7 V while the bias
       leg lacks headroom until about 2.4 V.
     - high
     - The change was not kept (R23). Seen: on the 1 ms ramp at fast_hot
       the start-up cycled from 1.62 to 1.72 V of supply.
     - See R23.
   * - U2
     - vref under the hold is set by device ratios plus a kick that grows
       with the supply, so its weight moves about five times over supply
       and temperature.
     - high
     - Holds for the kept start-up too, and is the cause of the 1.7 V dip's
       miss at fast_hot and -40 C (R23). A kick in proportion to the core
       (Qk) was tried with the soft release and not kept.
     - See R23.
   * - U3
     - The fade's timing is set by a saturation current from ncg and a knee
       at ncg + |Vtp|, which move several times over corners.
     - medium
     - The change was not kept (R23).
     - None.
   * - U4
     - run depends on ncg through Qs's cascode, and a relaxation cycle
       between run, the kick and the fade is possible at a steady supply.
     - medium
     - Seen with the soft release (the 1 ms ramp at fast_hot). With the
       kept start-up and Qs's cascode the 1 ms ramp runs at every corner.
     - slowramp and slow_ramp_peak_mismatch in the sign-off run.
   * - U5
     - During the fade the partial short loads d1 and d2, and the loop
       passes through states of low gain that the loop rows do not cover.
     - medium
     - The change was not kept (R23).
     - None.
   * - U6
     - With vddl late or lost, a selection could close a switch onto a
       half-started core and trip the start-up in a cycle.
     - medium
     - The switches and the hand-over replica stay off while hold is high
       (R25), and the level shifters come up off without vddl.
     - test_path_off_without_vddl and the supply-event rows (C15).
   * - U7
     - The plan's results named no supply and did not say which blocks
       were extracted.
     - low
     - Every row runs on the extracted core with the other blocks as
       schematics, at tt (3.3 V), slow_cold (3.0 V) and fast_hot (3.6 V).
     - The sign-off run.
   * - U8
     - Q3's and Q14's transient VCE is not printed, and noise, PSRR, phase
       margin and supply current must be run again with the start-up's
       change.
     - low
     - Q3 and Q14 sit under M12 and M14 as before. Qs's cascode is the only
       change kept in the start-up.
     - noise, psrr, loop and startup rows in the sign-off run.
