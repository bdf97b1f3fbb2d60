.subckt agref_amp vdd vss vref tail d1 d2 pbias pcas

* TAIL SOURCE
* 24 units of the 2u/4u bias diode, 30 uA, 15 uA a side for gm1 and low noise
xm10 ntail pbias vdd vdd sg13_hv_pmos w=48u l=4u ng=24
xm10c tail pcas ntail vdd sg13_hv_pmos w=48u l=1u ng=24    $ cascode, keeps the tail off vdd for PSRR

* FIRST-STAGE LOAD
* Diode on d2 and M6 on d1, so va is the non-inverting input
xm3 d1 d2 vss vss sg13_hv_nmos w=24u l=8u ng=6
xm4 d2 d2 vss vss sg13_hv_nmos w=24u l=8u ng=6

* SECOND STAGE
xm6 vref d1 vss vss sg13_hv_nmos w=10u l=2u ng=2    $ gm6 150 uS into 10.6 pF puts the output pole at 2.2 f_u (f_u 1.0 MHz)
xm7 nout pbias vdd vdd sg13_hv_pmos w=88u l=4u ng=44    $ 44 units, 55 uA
xm7c vref pcas nout vdd sg13_hv_pmos w=88u l=1u ng=44

* COMPENSATION
* Rz - 1/gm6 = 9.8k puts the zero in the left half plane at 10 f_u
xcc vref ncc cap_cmim w=32.7u l=32.7u    $ 1.6 pF
xrz ncc d1 vss rppd w=1u l=64u    $ 16.5k

* WIRE LOADS
xwd1 d1 vss cparasitic c=20f
xwnout nout vss cparasitic c=20f
xwvref vref vss cparasitic c=50f
.ends agref_amp
