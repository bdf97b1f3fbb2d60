agref core error with vref held
* vref is held at 1.200 V through 10 ohm, the input pair's tail is fed 30 uA
* and d1, d2 are held at 0.8 V, so va - vb is the error that the amplifier nulls
.param vdd=3.3
vsup vdd 0 {vdd}
vhold nhold 0 1.2
rhold nhold vref 10
itail vdd tail 30u
vd1 d1 0 0.8
vd2 d2 0 0.8

xdut vdd 0 vref va vb vc2 tail d1 d2 agref_core

.control
op
let error_mv = 1000*(v(va) - v(vb))
let vr3_mv = 1000*(v(vb) - v(vc2))
print error_mv vr3_mv
.endc
.end
