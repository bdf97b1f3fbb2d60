.subckt agref_startup vdd vss vc2 pbias d1 d2

* DETECTOR
* Qs is two 16-unit clusters at vc2, 2.5 uA when the core runs and nothing at zero current
xqs sdet vc2 vss vss agref_npn16
xqs2 sdet vc2 vss vss agref_npn16
xmpu1 sdet vss vdd vdd sg13_hv_pmos w=0.3u l=100u    $ always-on pull-up, 0.3 uA, holds off a restart below 12 % of Qs
xmpu2 nhys vss vdd vdd sg13_hv_pmos w=0.3u l=50u    $ second pull-up, 0.6 uA, release near 36 % of Qs
xmh sdet run nhys vdd sg13_hv_pmos w=0.5u l=0.5u    $ hysteresis switch

* BUFFERS
xmi1n run sdet vss vss sg13_hv_nmos w=0.5u l=0.5u
xmi1p run sdet vdd vdd sg13_hv_pmos w=1u l=0.5u
xmi2n kick run vss vss sg13_hv_nmos w=0.5u l=0.5u
xmi2p kick run vdd vdd sg13_hv_pmos w=1u l=0.5u

* KICK
* Mk1 turns the mirror on with a few uA. Mk2 and Mk2p short the first stage's
* outputs rather than clamping d1 to vss (a transmission gate, because the NMOS
* alone barely conducts below 1.5 V of supply), so M6 copies the tail as M4 does, the
* amplifier's offset has no say, and vref rises to about where M7 less M6
* meets the core's current. The loop then takes over near its own value and
* does not wind up, which kept the overshoot at release under 60 mV.
xmk1 pbias kick vss vss sg13_hv_nmos w=0.3u l=20u
xmk2 d1 kick d2 vss sg13_hv_nmos w=1u l=2u
xmk2p d1 run d2 vdd sg13_hv_pmos w=2u l=2u

* WIRE LOADS
xwsdet sdet vss cparasitic c=10f
xwrun run vss cparasitic c=5f
xwkick kick vss cparasitic c=10f
xwnhys nhys vss cparasitic c=2f
.ends agref_startup
