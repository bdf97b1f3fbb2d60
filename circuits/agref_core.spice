.subckt agref_core vdd vss vref va vb vc2 tail d1 d2

* BIPOLAR ARRAY
* Q1 is the centre cluster of the 3x3 array and Q2 the eight around it (1:8)
xq1 va va vss vss agref_npn16
xq2a vc2 vc2 vss vss agref_npn16
xq2b vc2 vc2 vss vss agref_npn16
xq2c vc2 vc2 vss vss agref_npn16
xq2d vc2 vc2 vss vss agref_npn16
xq2e vc2 vc2 vss vss agref_npn16
xq2f vc2 vc2 vss vss agref_npn16
xq2g vc2 vc2 vss vss agref_npn16
xq2h vc2 vc2 vss vss agref_npn16

* RESISTORS
* Every resistor is a chain of one rppd unit (2u x 13.9u, 1.83k), so each
* ratio is a ratio of whole units and the kit draws mismatch per unit
* Ra 9 units, Ra/R3 = 3
xra1_1 vbg nra1_1 vss rppd w=2u l=13.9u
xra1_2 nra1_1 nra1_2 vss rppd w=2u l=13.9u
xra1_3 nra1_2 nra1_3 vss rppd w=2u l=13.9u
xra1_4 nra1_3 nra1_4 vss rppd w=2u l=13.9u
xra1_5 nra1_4 nra1_5 vss rppd w=2u l=13.9u
xra1_6 nra1_5 nra1_6 vss rppd w=2u l=13.9u
xra1_7 nra1_6 nra1_7 vss rppd w=2u l=13.9u
xra1_8 nra1_7 nra1_8 vss rppd w=2u l=13.9u
xra1_9 nra1_8 va vss rppd w=2u l=13.9u

xra2_1 vbg nra2_1 vss rppd w=2u l=13.9u
xra2_2 nra2_1 nra2_2 vss rppd w=2u l=13.9u
xra2_3 nra2_2 nra2_3 vss rppd w=2u l=13.9u
xra2_4 nra2_3 nra2_4 vss rppd w=2u l=13.9u
xra2_5 nra2_4 nra2_5 vss rppd w=2u l=13.9u
xra2_6 nra2_5 nra2_6 vss rppd w=2u l=13.9u
xra2_7 nra2_6 nra2_7 vss rppd w=2u l=13.9u
xra2_8 nra2_7 nra2_8 vss rppd w=2u l=13.9u
xra2_9 nra2_8 vb vss rppd w=2u l=13.9u

* R3 3 units, 10 uA a branch from nf VT ln 8
xr3_1 vb nr3_1 vss rppd w=2u l=13.9u
xr3_2 nr3_1 nr3_2 vss rppd w=2u l=13.9u
xr3_3 nr3_2 vc2 vss rppd w=2u l=13.9u

* R4 7 and R5 46 units, M = 1 + R4/R5 = 1.152
xr4_1 vref nr4_1 vss rppd w=2u l=13.9u
xr4_2 nr4_1 nr4_2 vss rppd w=2u l=13.9u
xr4_3 nr4_2 nr4_3 vss rppd w=2u l=13.9u
xr4_4 nr4_3 nr4_4 vss rppd w=2u l=13.9u
xr4_5 nr4_4 nr4_5 vss rppd w=2u l=13.9u
xr4_6 nr4_5 nr4_6 vss rppd w=2u l=13.9u
xr4_7 nr4_6 vbg vss rppd w=2u l=13.9u

xr5_1 vbg nr5_1 vss rppd w=2u l=13.9u
xr5_2 nr5_1 nr5_2 vss rppd w=2u l=13.9u
xr5_3 nr5_2 nr5_3 vss rppd w=2u l=13.9u
xr5_4 nr5_3 nr5_4 vss rppd w=2u l=13.9u
xr5_5 nr5_4 nr5_5 vss rppd w=2u l=13.9u
xr5_6 nr5_5 nr5_6 vss rppd w=2u l=13.9u
xr5_7 nr5_6 nr5_7 vss rppd w=2u l=13.9u
xr5_8 nr5_7 nr5_8 vss rppd w=2u l=13.9u
xr5_9 nr5_8 nr5_9 vss rppd w=2u l=13.9u
xr5_10 nr5_9 nr5_10 vss rppd w=2u l=13.9u
xr5_11 nr5_10 nr5_11 vss rppd w=2u l=13.9u
xr5_12 nr5_11 nr5_12 vss rppd w=2u l=13.9u
xr5_13 nr5_12 nr5_13 vss rppd w=2u l=13.9u
xr5_14 nr5_13 nr5_14 vss rppd w=2u l=13.9u
xr5_15 nr5_14 nr5_15 vss rppd w=2u l=13.9u
xr5_16 nr5_15 nr5_16 vss rppd w=2u l=13.9u
xr5_17 nr5_16 nr5_17 vss rppd w=2u l=13.9u
xr5_18 nr5_17 nr5_18 vss rppd w=2u l=13.9u
xr5_19 nr5_18 nr5_19 vss rppd w=2u l=13.9u
xr5_20 nr5_19 nr5_20 vss rppd w=2u l=13.9u
xr5_21 nr5_20 nr5_21 vss rppd w=2u l=13.9u
xr5_22 nr5_21 nr5_22 vss rppd w=2u l=13.9u
xr5_23 nr5_22 nr5_23 vss rppd w=2u l=13.9u
xr5_24 nr5_23 nr5_24 vss rppd w=2u l=13.9u
xr5_25 nr5_24 nr5_25 vss rppd w=2u l=13.9u
xr5_26 nr5_25 nr5_26 vss rppd w=2u l=13.9u
xr5_27 nr5_26 nr5_27 vss rppd w=2u l=13.9u
xr5_28 nr5_27 nr5_28 vss rppd w=2u l=13.9u
xr5_29 nr5_28 nr5_29 vss rppd w=2u l=13.9u
xr5_30 nr5_29 nr5_30 vss rppd w=2u l=13.9u
xr5_31 nr5_30 nr5_31 vss rppd w=2u l=13.9u
xr5_32 nr5_31 nr5_32 vss rppd w=2u l=13.9u
xr5_33 nr5_32 nr5_33 vss rppd w=2u l=13.9u
xr5_34 nr5_33 nr5_34 vss rppd w=2u l=13.9u
xr5_35 nr5_34 nr5_35 vss rppd w=2u l=13.9u
xr5_36 nr5_35 nr5_36 vss rppd w=2u l=13.9u
xr5_37 nr5_36 nr5_37 vss rppd w=2u l=13.9u
xr5_38 nr5_37 nr5_38 vss rppd w=2u l=13.9u
xr5_39 nr5_38 nr5_39 vss rppd w=2u l=13.9u
xr5_40 nr5_39 nr5_40 vss rppd w=2u l=13.9u
xr5_41 nr5_40 nr5_41 vss rppd w=2u l=13.9u
xr5_42 nr5_41 nr5_42 vss rppd w=2u l=13.9u
xr5_43 nr5_42 nr5_43 vss rppd w=2u l=13.9u
xr5_44 nr5_43 nr5_44 vss rppd w=2u l=13.9u
xr5_45 nr5_44 nr5_45 vss rppd w=2u l=13.9u
xr5_46 nr5_45 vss vss rppd w=2u l=13.9u

* INPUT PAIR
* Near weak inversion at 20 uA. L = 2 um because the gate's induced noise
* grows with its area squared and outweighs flicker at 10 kHz beyond that
xm1 d1 va tail tail sg13_hv_pmos w=320u l=2u ng=32    $ non-inverting input
xm2 d2 vb tail tail sg13_hv_pmos w=320u l=2u ng=32    $ inverting input

.ends agref_core
