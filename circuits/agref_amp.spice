.subckt agref_amp vdd vss vref tail d1 d2 pbias pcas

* TAIL SOURCE
* 32 units of the 2u/4u bias diode, 40 uA, 20 uA a side so the pair's noise falls below the loads'
xm10 ntail pbias vdd vdd sg13_hv_pmos w=64u l=4u ng=32
xm10c tail pcas ntail vdd sg13_hv_pmos w=64u l=1u ng=32    $ cascode, keeps the tail off vdd for PSRR

* FIRST-STAGE LOAD
* Diode on d2 and M6 on d1, so va is the non-inverting input
* VSD of M2 is VBE + VSG2 - VGS4, so W/L is set by M2's headroom at sf and
* 85 C (33 mV above VDSAT at 30u/10u, 170 mV at 48u/8u). Flicker noise at the
* input falls as 1/L^2, and the gate area sets the mirror's pole: 60u/10u kept
* the noise but brought that pole down to 7 f_u, where loop fits of equal
* accuracy no longer agreed on the lowest zero
xm3 d1 d2 vss vss sg13_hv_nmos w=48u l=8u ng=12
xm4 d2 d2 vss vss sg13_hv_nmos w=48u l=8u ng=12

* SECOND STAGE
* gm6 of 200 uS into 10.6 pF alone puts the output pole at 3.0 f_u, and the
* core's 45 uS on vref raises it to 3.7 f_u. M6 runs near M4's current density,
* so d1 sits near d2 and the first stage adds little offset
xm6 vref d1 vss vss sg13_hv_nmos w=20u l=2u ng=4
xm7 nout pbias vdd vdd sg13_hv_pmos w=88u l=4u ng=44    $ 44 units, 55 uA
xm7c vref pcas nout vdd sg13_hv_pmos w=88u l=1u ng=44

* COMPENSATION
* Cc sets f_u near 1.0 MHz. Rz - 1/gm6 = 2.5k puts the zero in the left half
* plane near 23 f_u, above the mirror's own zero at twice its pole (17 f_u),
* and Rz is kept low so its pole with d1 stays far above it
xcc vref ncc cap_cmim w=43.2u l=43.2u    $ 2.8 pF
xrz ncc d1 vss rppd w=1u l=29u    $ 7.5k

* WIRE LOADS
xwd1 d1 vss cparasitic c=20f
xwnout nout vss cparasitic c=20f
xwvref vref vss cparasitic c=50f
.ends agref_amp
