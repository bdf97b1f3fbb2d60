agref rejection of supply ripple
.include fixture.spice
.include idle_pins.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 {vdd} ac 1
vsupl vsupl 0 {vddl}
.nodeset v(vref)=1.2 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.vc2)=0.6 v(xdut.pbias)={vdd-1.1} v(xdut.pcas)={vdd-1.4}

.control
op
let vr3_mv = 1000*(v(xdut.vb) - v(xdut.vc2))
print vr3_mv

* npn collector-emitter voltages, rated 1.6 V
let vce_q1_v = v(xdut.va)
let vce_q2_v = v(xdut.vc2)
let vce_q3_v = v(xdut.xbias.nq3)
let vce_q14_v = v(xdut.xbias.nq14)
let vce_qs_v = v(xdut.xstartup.nqs)
print vce_q1_v vce_q2_v vce_q3_v vce_q14_v vce_qs_v
ac dec 10 100 10meg
meas ac gain_10k find vdb(vref) at=10k
meas ac gain_worst max vdb(vref) from=100 to=1meg
let psrr_10k_db = -gain_10k
let psrr_worst_db = -gain_worst
print psrr_10k_db psrr_worst_db
wrdata psrr.dat vdb(vref)
.endc
.end
