.subckt agref_amp vdd vss vref tail d1 d2 pbias pcas

* TAIL SOURCE
* 32 units of the 2u/4u bias diode, 40 uA, 20 uA a side so the pair's noise falls below the loads'
xm10 ntail pbias vdd vdd sg13_hv_pmos w=64u l=4u ng=32
xm10c tail pcas ntail vdd sg13_hv_pmos w=64u l=1u ng=32    $ cascode, keeps the tail off vdd for PSRR

* FIRST-STAGE LOAD
* Diode on d2 and M6 on d1, so va is the non-inverting input
* Flicker noise at the input falls as 1/L^2. A longer mirror lowered its pole
* enough to cost phase margin (16 um gave 55 deg in the loop bench)
xm3 d1 d2 vss vss sg13_hv_nmos w=30u l=10u ng=6
xm4 d2 d2 vss vss sg13_hv_nmos w=30u l=10u ng=6

* SECOND STAGE
xm6 vref d1 vss vss sg13_hv_nmos w=10u l=2u ng=2    $ gm6 150 uS into 10.6 pF, output pole near 3.4 f_u
xm7 nout pbias vdd vdd sg13_hv_pmos w=88u l=4u ng=44    $ 44 units, 55 uA
xm7c vref pcas nout vdd sg13_hv_pmos w=88u l=1u ng=44

* COMPENSATION
* Cc sets f_u near 0.9 MHz. Rz - 1/gm6 = 3.7k puts the zero in the left half
* plane near 16 f_u, and Rz is kept low so its pole with d1 stays far above it
xcc vref ncc cap_cmim w=43.2u l=43.2u    $ 2.8 pF
xrz ncc d1 vss rppd w=1u l=40u    $ 10.4k

* WIRE LOADS
xwd1 d1 vss cparasitic c=20f
xwnout nout vss cparasitic c=20f
xwvref vref vss cparasitic c=50f
.ends agref_amp
