.subckt agref_startup vdd vss vc2 pbias ncg d1 d2 hold

* SECTION ORDER
* Keep the sections in this order. ngspice's sparse solver keeps the pivot
* order that it picks at the zero-supply operating point, and other orders of
* this same netlist made single transients four to six times slower.

* SUPPLY DETECTOR
* supply_ok rises near 2.0 V of supply at tt (1.7 V at ff and 85 C, 2.2 V at
* ss and -40 C). Below that the tail source and the bias mirror have too
* little headroom, the amplifier cannot hold vref and the first stage would
* wind d1 down to vss while the core still runs.
xmsup supply_ok vc2 vdd vdd sg13_hv_pmos w=0.3u l=20u
xmsink supply_ok vdd vss vss sg13_hv_nmos w=0.3u l=200u    $ 0.5 uA at 3.3 V

* FIRST-STAGE SHORT
* While hold is high, Mk2 and Mk2p short the first stage's outputs rather
* than clamping d1 to vss (a transmission gate, because the NMOS alone barely
* conducts below 1.5 V of supply). M6 then copies the tail as M4 does, the
* amplifier's offset has no say and d1 cannot wind up.
xmk2 d1 hold d2 vss sg13_hv_nmos w=2u l=1u    $ holds d1 at d2 against M3 while the supply returns
xmk2p d1 hold_b d2 vdd sg13_hv_pmos w=4u l=1u

* RELEASE DELAY
* release falls at once with a request and rises through a weak PMOS, so the
* hold outlasts the request by about 0.5 us at 3.3 V and longer at low
* supply. On a 1 us supply edge supply_ok clears before the bias has
* settled, and after a kick the mirror needs the same time.
xmdp release request vdd vdd sg13_hv_pmos w=0.3u l=40u
xmdn release request vss vss sg13_hv_nmos w=0.5u l=0.5u
xcdelay vss release vss vss sg13_hv_nmos w=10u l=9u    $ gate capacitor, 0.39 pF above 1 V

* KICK
* Mk1 mirrors a tenth of the current that Rk draws from hold, about 0.5 uA at
* 3.3 V and still 0.1 uA at 1 V. With the first stage shorted, M7 less M6 is
* about 7 mirror units short of the core's current, and the kick at the
* mirror's input makes that up, so vref sits near its own value until the
* hold ends. A long NMOS driven by hold alone either took 4 uA at 3.0 V (M7
* at four times its current, 1.35 V on a 1 us ramp) or, made weak enough,
* left the core creeping up to 2 V of supply on a 1 ms ramp.
xrk hold kick_gate vss rppd w=0.5u l=984u    $ 500k
xmkd kick_gate kick_gate vss vss sg13_hv_nmos w=3u l=2u
xmk1 pbias kick_gate vss vss sg13_hv_nmos w=0.3u l=2u    $ a tenth of Mkd

* WIRE LOADS
xwsdet sdet vss cparasitic c=10f
xwrun run vss cparasitic c=5f
xwnhys nhys vss cparasitic c=2f
xwsupply supply_ok vss cparasitic c=5f
xwrequest request vss cparasitic c=5f
xwnreq nreq vss cparasitic c=2f
xwrelease release vss cparasitic c=5f
xwhold hold vss cparasitic c=10f
xwhold_b hold_b vss cparasitic c=5f
xwkick kick_gate vss cparasitic c=5f
xwnqs nqs vss cparasitic c=5f

* DETECTOR
* Qs is two 16-unit clusters at vc2, 2.5 uA when the core runs and nothing at zero current
xmcs sdet ncg nqs vss sg13_hv_nmos w=8u l=1u    $ cascode as M12 at twice its current, holds Qs near one VBE of VCE
xqs nqs vc2 vss vss agref_npn16
xqs2 nqs vc2 vss vss agref_npn16
xmpu1 sdet vss vdd vdd sg13_hv_pmos w=0.3u l=100u    $ always-on pull-up, 0.3 uA, holds off a restart below 12 % of Qs
xmpu2 nhys vss vdd vdd sg13_hv_pmos w=0.3u l=50u    $ second pull-up, 0.6 uA, release near 36 % of Qs
xmh sdet run nhys vdd sg13_hv_pmos w=0.5u l=0.5u    $ hysteresis switch
xmi1n run sdet vss vss sg13_hv_nmos w=0.5u l=0.5u
xmi1p run sdet vdd vdd sg13_hv_pmos w=1u l=0.5u

* HOLD BUFFERS
xmhn hold release vss vss sg13_hv_nmos w=0.5u l=0.5u
xmhp hold release vdd vdd sg13_hv_pmos w=1u l=0.5u
xmhbn hold_b hold vss vss sg13_hv_nmos w=0.5u l=0.5u
xmhbp hold_b hold vdd vdd sg13_hv_pmos w=1u l=0.5u

* HOLD REQUEST
* request is high while the core is at zero current (run low) or the supply is low
xmrp1 request supply_ok vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrp2 request run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrn1 request supply_ok nreq vss sg13_hv_nmos w=0.5u l=0.5u
xmrn2 nreq run vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends agref_startup
