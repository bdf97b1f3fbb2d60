Design review
=============

The plan was reviewed by reading, with hand calculations from the kit's model
files, before any circuit was drawn. Ten faults were found and the plan was
fixed. A second reading of the plan and the specification added two cases
(S1, S2) against the benches. The table keeps each finding with its failing
case, its severity, the fix, and the test or run that covers it. Runs are
``signoff sim signoff/agref.toml BENCH --corner CORNER`` on the schematic with
estimated wire loads, unless the entry says otherwise. "Not run yet" means
exactly that: the run is planned and no result exists.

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
       startup with 30 samples: sigma(vref) 8.9 mV.
   * - R4
     - Selecting va through 100k draws more than va can give (0.34 I), the
       core stops and vbg follows the pad.
     - high
     - VBE is taken from vc2 (Q2's node) through 200k, where drawn current
       only raises the PTAT current.
     - testpad at tt: pad within 0.3 uV of vc2 after 200 us. Over the
       first 50 us of a VBE selection, vref stays above 1.200 V from a pad
       at 0 V and above 1.141 V from a pad at vref, |va - vb| under 6.2 mV.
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
       pull-up, with a second 0.3 uA pull-up switched out for hysteresis.
     - slowramp at tt: 1.2000 V. Mismatch samples and the corners are in
       the README's table. The skewed input pair at slow_cold and
       fast_hot is not run yet.
   * - R9
     - Selecting vref through 100k into 50 pF starves M6 at slow_cold and
       the phase margin drops to 20 to 30 deg.
     - medium
     - Riso is 300k on the vref path and M6 keeps about 25 uA.
     - testpad selects vref at every corner (pad within 3 uV of vref at
       tt). M6's least current during that selection is not printed yet.
   * - R10
     - The vb pole lags by beta_neg/beta times a lone pole and eats 5 to
       10 deg of margin.
     - medium
     - Rz puts the zero at 10 f_u and gm6 puts the output pole at
       2.2 f_u. The input devices are 1.9 pF a gate, so the vb pole sits
       near 14 f_u and its lag is in the measured margin.
     - loop on the schematic: 66.9 deg at tt, 66.4 at slow_cold, 66.0 at
       fast_hot. On the extracted core: not run yet (not drawn).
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
