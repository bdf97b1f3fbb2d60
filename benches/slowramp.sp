agref start-up on a 1 ms supply ramp
.include fixture.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 pwl(0 0 1m {vdd})
vsupl vsupl 0 {vddl}

* REGISTER
* Reset for the first microsecond, then left idle with every source off
.include ../build/reset_frames.spice

.control
tran 1u 1.2m 0 1u
meas tran vout_v find v(vref) at=1.2m
meas tran vr3_end find v(xdut.vb) at=1.2m
meas tran vc2_end find v(xdut.vc2) at=1.2m
meas tran vref_peak max v(vref) from=0 to=1.2m
meas tran qs_vce_most max v(xdut.xstartup.nqs) from=0 to=1.2m
let vr3_mv = 1000*(vr3_end - vc2_end)
let vref_peak_v = vref_peak
let qs_vce_max_v = qs_vce_most
print vr3_mv vref_peak_v qs_vce_max_v
.endc
.end
