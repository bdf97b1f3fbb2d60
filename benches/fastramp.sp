agref start-up on a fast supply ramp
* The supply rises in {ramp}, 1 us by default, the fastest power-on edge of the
* specification. vref must not overshoot while the start-up releases.
.include fixture.spice
.param vdd=3.3 vddl=1.2 ramp=1u
.csparam tstop={ramp+60u}
.csparam last={ramp+59.9u}
* A thousandth of the ramp, at least 0.1 us. Steps of 0.5 us stopped on the 1 us ramp at
* fast_hot and 85 C, and steps of 5 us on the 1 ms ramp, on timestep too small.
.csparam step={max(0.1u, ramp/1000)}
vsup vsup 0 pwl(0 0 {ramp} {vdd})
vsupl vsupl 0 {vddl}

* REGISTER
* Reset for the first microsecond, then left idle with every source off
.include ../build/reset_frames.spice

.control
save v(vref) v(xdut.xstartup.nqs)
tran $&step $&tstop 0 $&step
meas tran vout_v find v(vref) at=$&last
meas tran vref_peak max v(vref) from=0 to=$&tstop
meas tran qs_vce_most max v(xdut.xstartup.nqs) from=0 to=$&tstop
let fast_ramp_peak_v = vref_peak
let qs_vce_max_v = qs_vce_most
print vout_v fast_ramp_peak_v qs_vce_max_v
.endc
.end
