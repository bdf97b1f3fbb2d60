.subckt agref_startup vdd vss vc2 pbias pcas ncg d1 d2 hold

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

* BIAS HEADROOM DETECTOR
* Mr8 and Mr9 copy the bias input leg into Rr and Qrd, which need about 0.15 V
* (PTAT) more supply than Rb and the VBE under M12. While that copy carries
* three quarters of the mirror's unit current, Qrm outruns Mrp and bias_ok is
* high. This reads the leg's headroom at its present current, so it catches a
* dip that starves a running core, which the supply detector misses when hot
* or at ff, and leaves power-on to the supply detector and run.
xmr8 nr8 pbias vdd vdd sg13_hv_pmos w=2u l=4u
xmr9 nr9 pcas nr8 vdd sg13_hv_pmos w=2u l=1u
xrr nr9 nrd vss rppd w=0.5u l=1252u    $ 636k, Rb plus 250k of margin
xqrd nrd nrd vss vss npn13G2 Nx=1 selft=0    $ VBE of Q14 at a mirror unit
xqrm nrm nrd vss vss npn13G2 Nx=1 selft=0
xmcm bok ncg nrm vss sg13_hv_nmos w=4u l=1u    $ cascode as M12, keeps Qrm under its VCE rating
xmrp bok pbias vdd vdd sg13_hv_pmos w=1.5u l=4u    $ three quarters of a unit
xmbn bias_ok bok vss vss sg13_hv_nmos w=0.5u l=0.5u
xmbp bias_ok bok vdd vdd sg13_hv_pmos w=1u l=0.5u

* FIRST-STAGE SHORT
* While hold is high, and for a few microseconds after it, Mk2 and Mk2p short
* the first stage's outputs rather than clamping d1 to vss (a transmission
* gate, because the NMOS alone barely conducts below 1.5 V of supply). M6
* then copies the tail as M4 does, the amplifier's offset has no say and d1
* cannot wind up.
xmk2 d1 short_n d2 vss sg13_hv_nmos w=2u l=1u    $ holds d1 at d2 against M3 while the supply returns
xmk2p d1 short_p d2 vdd sg13_hv_pmos w=4u l=1u

* SOFT RELEASE
* The short closes with hold at once but opens over a few microseconds. When
* hold falls, the knee pulls short_n down to about ncg + |Vtp|, where Mk2
* starts to weaken, and a current from the bias then ramps it on down, while
* short_p ramps up. Opened at once, the short let the amplifier wind d1
* down to vss whenever the hold ended with vref still far below its value
* (1.37 V on a 100 us ramp at 85 C).
xmsnu short_n hold_b vdd vdd sg13_hv_pmos w=1u l=0.5u
xmsnd nsn hold_b vss vss sg13_hv_nmos w=0.5u l=0.5u
xmsni short_n ncg nsn vss sg13_hv_nmos w=0.3u l=20u    $ about 0.4 uA, 0.3 V/us on xcsn
xmsnk nsn ncg short_n vdd sg13_hv_pmos w=1u l=0.5u    $ knee
xcsn short_n vss cap_cmim w=28u l=28u    $ 1.2 pF
xmspd short_p hold vss vss sg13_hv_nmos w=0.5u l=0.5u
xmspu nsp hold vdd vdd sg13_hv_pmos w=1u l=0.5u
xmspi short_p pbias nsp vdd sg13_hv_pmos w=0.3u l=4u    $ 0.15 mirror units
xcsp short_p vss cap_cmim w=28u l=28u    $ 1.2 pF

* RELEASE DELAY
* release falls at once with a request and rises through a weak PMOS, so the
* hold outlasts the request by about 0.5 us at 3.3 V and longer at low
* supply. On a 1 us supply edge supply_ok clears before the bias has
* settled, and after a kick the mirror needs the same time.
xmdp release request vdd vdd sg13_hv_pmos w=0.3u l=40u
xmdn release request vss vss sg13_hv_nmos w=0.5u l=0.5u
xcdelay vss release vss vss sg13_hv_nmos w=10u l=9u    $ gate capacitor, 0.39 pF above 1 V

* KICK
* While the core is at zero current (run low), Mk1 mirrors a tenth of the
* current that Rk draws from hold onto the mirror's input, about 0.5 uA at
* 3.3 V and 0.1 uA at 1 V, so the mirror turns on. Once the core runs, Qk
* sinks 5/16 of Q3's current there while short_n keeps the short closed. With
* the first stage shorted, M7 less M6 is about 7 mirror units short of the
* core's current, and Qk makes that up in proportion at any supply. Rk's kick
* grows with the supply, and on a 1 us return to 3.6 V at -40 C it pushed
* vref to 1.37 V under the hold. Six units of Qk left vref at 1.32 V under
* the short at 85 C, four let the core fall back during the fade at -40 C.
xrk hold kick_gate vss rppd w=0.5u l=984u    $ 500k
xmkd kick_gate kick_gate vss vss sg13_hv_nmos w=3u l=2u
xmk1 pbias kick_gate vss vss sg13_hv_nmos w=0.3u l=2u    $ a tenth of Mkd
xmkoff kick_gate run vss vss sg13_hv_nmos w=1u l=0.5u
xmck pbias ncg nqk vss sg13_hv_nmos w=2u l=1u    $ cascode as M12, keeps Qk under its VCE rating
xqk nqk vc2 nek vss npn13G2 Nx=5 selft=0    $ 5/16 of Q3's current
xmks nek short_n vss vss sg13_hv_nmos w=2u l=0.5u

* WIRE LOADS
xwsdet sdet vss cparasitic c=10f
xwrun run vss cparasitic c=5f
xwnhys nhys vss cparasitic c=2f
xwsupply supply_ok vss cparasitic c=5f
xwrequest request vss cparasitic c=5f
xwnreq nreq vss cparasitic c=2f
xwnreq2 nreq2 vss cparasitic c=2f
xwbok bok vss cparasitic c=5f
xwbias bias_ok vss cparasitic c=5f
xwrelease release vss cparasitic c=5f
xwhold hold vss cparasitic c=10f
xwhold_b hold_b vss cparasitic c=5f
xwkick kick_gate vss cparasitic c=5f
xwnqk nqk vss cparasitic c=5f
xwnek nek vss cparasitic c=2f
xwnsn nsn vss cparasitic c=2f
xwnsp nsp vss cparasitic c=2f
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
* request is high while the core is at zero current (run low), the supply is
* low or the bias leg lacks headroom
xmrp1 request supply_ok vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrp2 request run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrp3 request bias_ok vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrn1 request supply_ok nreq vss sg13_hv_nmos w=0.5u l=0.5u
xmrn3 nreq bias_ok nreq2 vss sg13_hv_nmos w=0.5u l=0.5u
xmrn2 nreq2 run vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends agref_startup
