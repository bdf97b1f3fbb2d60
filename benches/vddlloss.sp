agref loss of the logic supply with VBE selected
* The level shifters keep their state while vddl is away, so the pad holds
* VBE until rst_n, low from the end of vddl's fall until 5 us after its
* return, clears the register.
.include fixture.spice
.param vdd=3.3 vddl=1.2
.param lost=100u back={lost+22u}
.csparam lost={lost}
.csparam gone_from={lost+1u}
.csparam gone_to={back-1u}
.csparam back={back}
.csparam cleared={back+10u}
.csparam calm={back+50u}
.csparam tstop={back+80u}
.csparam last={back+79.9u}
vsup vsup 0 pwl(0 0 10u {vdd})
vsupl vsupl 0 pwl(0 {vddl} {lost} {vddl} {lost+1u} 0 {back-1u} 0 {back} {vddl})

* REGISTER
.include ../build/vddl_frames.spice

.control
save v(vref) v(atest) v(xdut.vc2) v(xdut.xtmux.on_vbe) v(xdut.xtmux.on_ptat) v(xdut.xtmux.on_vref)
tran 0.1u $&tstop 0 0.1u

* VREF
meas tran vref_before find v(vref) at=$&lost
meas tran vref_most max v(vref) from=$&lost to=$&tstop
meas tran vref_least min v(vref) from=$&lost to=$&tstop
meas tran vref_final find v(vref) at=$&last
meas tran vref_high max v(vref) from=$&calm to=$&last
meas tran vref_low min v(vref) from=$&calm to=$&last
let vref_peak_v = vref_most
let vref_step_pct = 100*max(vref_most - vref_before, vref_before - vref_least)/vref_before
let vref_recovery_pct = 100*max(vref_high - vref_final, vref_final - vref_low)/vref_final
print vref_peak_v vref_step_pct vref_recovery_pct

* LEVEL SHIFTERS
meas tran on_least min v(xdut.xtmux.on_vbe) from=$&gone_from to=$&gone_to
meas tran on_after find v(xdut.xtmux.on_vbe) at=$&cleared
meas tran ptat_most max v(xdut.xtmux.on_ptat) from=$&lost to=$&tstop
meas tran vref_on_most max v(xdut.xtmux.on_vref) from=$&lost to=$&tstop
let shifter_min_v = on_least
let shifter_after_v = on_after
let shifter_off_max_v = max(ptat_most, vref_on_most)
print shifter_min_v shifter_after_v shifter_off_max_v

* PAD
meas tran vc2_before find v(xdut.vc2) at=$&lost
meas tran pad_before find v(atest) at=$&lost
meas tran pad_least min v(atest) from=$&gone_from to=$&gone_to
meas tran pad_most max v(atest) from=$&gone_from to=$&gone_to
meas tran pad_end find v(atest) at=$&last
let pad_err_uv = 1e6*abs(pad_before - vc2_before)
let pad_drift_mv = 1000*max(pad_most - pad_before, pad_before - pad_least)
let pad_end_mv = 1000*pad_end
print pad_err_uv pad_drift_mv pad_end_mv
.endc
.end
