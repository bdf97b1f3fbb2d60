agref supply dips with fast edges
* After a 10 us start-up the supply falls in {edge} to {first}, holds for 20 us
* and returns in {edge}. 80 us later it dips to {second} in the same way. Each
* return must not overshoot and vref must be back within 1 % of its final
* value 50 us after the supply is.
.include fixture.spice
.param vdd=3.3 vddl=1.2 edge=1u first=0.8 second=1.0
.param dip1={60u} back1={dip1+2*edge+20u} dip2={back1+80u} back2={dip2+2*edge+20u}
.csparam dip1={dip1}
.csparam back1={back1}
.csparam dip2={dip2}
.csparam back2={back2}
.csparam calm1={back1+50u}
.csparam calm2={back2+50u}
.csparam tstop={back2+80u}
.csparam last={back2+79.9u}
vsup vsup 0 pwl(0 0 10u {vdd} {dip1} {vdd} {dip1+edge} {first} {back1-edge} {first} {back1} {vdd}
+ {dip2} {vdd} {dip2+edge} {second} {back2-edge} {second} {back2} {vdd})
vsupl vsupl 0 {vddl}

* REGISTER
* Reset for the first microsecond, then left idle with every source off
.include ../build/reset_frames.spice

.control
save v(vref)
tran 0.5u $&tstop 0 0.5u

* PEAKS
meas tran first_peak max v(vref) from=$&dip1 to=$&dip2
meas tran second_peak max v(vref) from=$&dip2 to=$&tstop
let first_dip_peak_v = first_peak
let second_dip_peak_v = second_peak
let fast_dip_peak_v = max(first_peak, second_peak)

* RECOVERY
* Deviation from the value at the end of each record, over its last 30 us
meas tran first_final find v(vref) at=$&dip2
meas tran first_high max v(vref) from=$&calm1 to=$&dip2
meas tran first_low min v(vref) from=$&calm1 to=$&dip2
meas tran second_final find v(vref) at=$&last
meas tran second_high max v(vref) from=$&calm2 to=$&last
meas tran second_low min v(vref) from=$&calm2 to=$&last
let first_dip_recovery_pct = 100*max(first_high - first_final, first_final - first_low) / first_final
let second_dip_recovery_pct = 100*max(second_high - second_final, second_final - second_low) / second_final
let fast_dip_recovery_pct = max(first_dip_recovery_pct, second_dip_recovery_pct)
let vout_v = second_final
print first_dip_peak_v second_dip_peak_v first_dip_recovery_pct second_dip_recovery_pct
print fast_dip_peak_v fast_dip_recovery_pct vout_v
.endc
.end
