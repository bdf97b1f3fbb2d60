agref output against temperature
.include fixture.spice
.include idle_pins.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 {vdd}
vsupl vsupl 0 {vddl}

* The sweep runs from hot to cold because npn13G2 self-heating stalls the
* solver when the cold end comes first. The least drop across R3 proves that
* every point is on the conducting state.
.nodeset v(vref)=1.2 v(xdut.va)=0.6 v(xdut.vb)=0.6 v(xdut.vc2)=0.55 v(xdut.pbias)={vdd-1.1} v(xdut.pcas)={vdd-1.4}

.control
dc temp 85 -40 -5
let vr3 = v(xdut.vb) - v(xdut.vc2)
let offset = v(xdut.va) - v(xdut.vb)
meas dc vr3_least min vr3
meas dc offset_most max offset
meas dc offset_least min offset
let vr3_min_mv = 1000*vr3_least
let offset_max_uv = 1e6*offset_most
let offset_min_uv = 1e6*offset_least
print vr3_min_mv offset_max_uv offset_min_uv
wrdata tc.dat v(vref)
.endc
.end
