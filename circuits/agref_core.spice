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
* rppd, 2 um wide, about 130 ohm a micron of length
xra1 vbg va vss rppd w=2u l=131u     $ Ra 17k, Ra/R3 = 3.1
xra2 vbg vb vss rppd w=2u l=131u     $ Ra 17k
xr3 vb vc2 vss rppd w=2u l=42.2u     $ R3 5.5k, 10 uA a branch from nf VT ln 8
xr4 vref vbg vss rppd w=2u l=96.3u   $ R4 12.5k
xr5 vbg vss vss rppd w=2u l=632u     $ R5 82k, M = 1 + R4/R5 = 1.152

* INPUT PAIR
* Weak inversion at 15 uA for gm1 near 200 uS, 720 um2 a gate against flicker noise
xm1 d1 va tail tail sg13_hv_pmos w=240u l=3u ng=24    $ non-inverting input
xm2 d2 vb tail tail sg13_hv_pmos w=240u l=3u ng=24    $ inverting input

* WIRE LOADS
* Estimated routing capacitance until the core is drawn
xwva va vss cparasitic c=20f
xwvb vb vss cparasitic c=20f
xwvc2 vc2 vss cparasitic c=30f
xwvbg vbg vss cparasitic c=30f
xwd1 d1 vss cparasitic c=10f
xwd2 d2 vss cparasitic c=10f
xwtail tail vss cparasitic c=10f
.ends agref_core
