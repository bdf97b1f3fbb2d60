.subckt agref_bias vdd vss vc2 pbias pcas ncg vptat

* CORE CURRENT SENSE
* Q3 is one 16-unit cluster at vc2, so it carries 16/128 of a branch (1.25 uA)
xq3 nq3 vc2 vss vss agref_npn16
xm12 pcas ncg nq3 vss sg13_hv_nmos w=4u l=1u    $ cascode holds Q3 at one VBE of VCE, under its 1.6 V rating

* CASCODE GATE
* VGS of M12 plus one VBE, from its own leg so Q3 never depends on vref
xm13 ncg pbias vdd vdd sg13_hv_pmos w=2u l=4u
xm14 ncg ncg nq14 vss sg13_hv_nmos w=4u l=1u
xq14 nq14 nq14 vss vss npn13G2 Nx=1 selft=0

* CASCODED MIRROR INPUT
* Rb sets the VSD of M8 (1.25 uA x 386k = 0.48 V) and takes it from M9. Rb is
* rppd like R3, so its drop is a fixed multiple of VT ln 8 (0.37 V at -40 C,
* 0.58 V at 85 C), which leaves M8 and M9 each 160 mV above VDSAT at every
* corner. An rhigh Rb fell from 344k to 155k from slow_cold to fast_hot
xm8 nm8 pbias vdd vdd sg13_hv_pmos w=2u l=4u    $ unit device of every mirror leg
xm9 pbias pcas nm8 vdd sg13_hv_pmos w=2u l=1u
xrb pbias pcas vss rppd w=0.5u l=760u    $ 386k

* PTAT LEG
xm11 nm11 pbias vdd vdd sg13_hv_pmos w=2u l=4u
xm11c vptat pcas nm11 vdd sg13_hv_pmos w=2u l=1u
xrp vptat vss vss rppd w=0.5u l=390u    $ 200k, vptat near 0.25 V

* WIRE LOADS
xwpbias pbias vss cparasitic c=30f
xwpcas pcas vss cparasitic c=30f
.ends agref_bias
