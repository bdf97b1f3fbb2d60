agref supply ramp and dip with VBE selected
* VBE is loaded while vdd is still at 0 V, so its switch waits for the
* start-up's hold to end. The dip to {low} comes once the switch has closed.
.include fixture.spice
.param vdd=3.3 vddl=1.2 ramp=1m low=0.8
.param rise=10u up={rise+ramp} dip={up+80u} dip_back={dip+22u}
.csparam up={up}
.csparam dip={dip}
.csparam low_from={dip+1u}
.csparam low_to={dip_back-1u}
.csparam dip_back={dip_back}
.csparam calm1={up+50u}
.csparam calm2={dip_back+50u}
.csparam tstop={dip_back+80u}
.csparam last={dip_back+79.9u}
vsup vsup 0 pwl(0 0 {rise} 0 {up} {vdd} {dip} {vdd} {dip+1u} {low} {dip_back-1u} {low} {dip_back} {vdd})
vsupl vsupl 0 {vddl}

* SOLVER
* Some mismatch samples at slow_cold stopped on a too-small timestep near the
* start-up's release or the dip's return, whatever the step limit. Ten times
* the default gmin lets them run and moves vref by less than 0.1 mV. With Qs's
* cascode the 1 ms ramp at fast_hot stopped at 0.21 ms with steps of 1 us, and
* runs with 0.5 us.
.option gmin=1e-11

* REGISTER
* Reset for the first microsecond, then VBE loaded at t_select1
.include ../build/events_frames.spice

.control
save v(vref) v(vdd) v(atest) v(xdut.vc2) v(xdut.hold) v(xdut.xtmux.gn_vbe) v(xdut.xtmux.hold_on)
+ v(xdut.xtmux.xdelay_vbe.slow)
tran 0.1u $&tstop 0 0.5u

* PEAKS
meas tran ramp_peak max v(vref) from=0 to=$&dip
meas tran dip_peak max v(vref) from=$&dip to=$&tstop
let ramp_peak_v = ramp_peak
let dip_peak_v = dip_peak
print ramp_peak_v dip_peak_v

* RECOVERY
* Largest departure from the value at the end of each record, from 50 us
* after the supply's return
meas tran ramp_final find v(vref) at=$&dip
meas tran ramp_high max v(vref) from=$&calm1 to=$&dip
meas tran ramp_low min v(vref) from=$&calm1 to=$&dip
meas tran dip_final find v(vref) at=$&last
meas tran dip_high max v(vref) from=$&calm2 to=$&last
meas tran dip_low min v(vref) from=$&calm2 to=$&last
let ramp_recovery_pct = 100*max(ramp_high - ramp_final, ramp_final - ramp_low)/ramp_final
let dip_recovery_pct = 100*max(dip_high - dip_final, dip_final - dip_low)/dip_final
let vref_recovery_pct = max(ramp_recovery_pct, dip_recovery_pct)
let vout_v = dip_final
print ramp_recovery_pct dip_recovery_pct vref_recovery_pct vout_v

* SWITCH AND REPLICA UNTIL THE HOLD ENDS
* The gate is read against a fixed 1 V because before the ramp every node
* sits at 0 V, where a threshold that follows vdd crosses at once.
let hold_gap = v(xdut.hold) - 0.5*v(vdd)
meas tran ramp_release when hold_gap=0 fall=last from=0 to=$&dip
let held_to = ramp_release - 0.2u
meas tran gate_held max v(xdut.xtmux.gn_vbe) from=0 to=$&held_to
meas tran replica_held max v(xdut.xtmux.hold_on) from=0 to=$&held_to
meas tran ramp_close when v(xdut.xtmux.gn_vbe)=1 rise=1 from=0 to=$&dip
meas tran ramp_release_vdd find v(vdd) at=$&ramp_release
let gate_before_release_v = gate_held
let replica_before_release_v = replica_held
let ramp_release_vdd_v = ramp_release_vdd
let ramp_close_us = 1e6*(ramp_close - ramp_release)
print gate_before_release_v replica_before_release_v ramp_release_vdd_v ramp_close_us

* SWITCH IN THE DIP
* A fast vdd fall couples the delay node below vss, so the gate is held off by
* the hold alone
meas tran dip_release when hold_gap=0 fall=last from=$&dip to=$&tstop
meas tran dip_close when v(xdut.xtmux.gn_vbe)=1 rise=1 from=$&dip_back to=$&tstop
meas tran slow_least min v(xdut.xtmux.xdelay_vbe.slow) from=$&dip to=$&dip_back
meas tran dip_gate max v(xdut.xtmux.gn_vbe) from=$&low_from to=$&low_to
let dip_close_us = 1e6*(dip_close - dip_release)
let slow_min_v = slow_least
let dip_gate_max_v = dip_gate
print dip_close_us slow_min_v dip_gate_max_v

* PAD
meas tran pad_ramp find v(atest) at=$&dip
meas tran vc2_ramp find v(xdut.vc2) at=$&dip
let pad_ramp_err_uv = 1e6*abs(pad_ramp - vc2_ramp)
print pad_ramp_err_uv
.endc
.end
