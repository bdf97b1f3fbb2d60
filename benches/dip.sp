agref supply dips and returns
* After start-up the supply falls in 10 us to 1.7 V, where the input pair has
* little headroom, stays there for 40 us and returns. Then it falls to 0.8 V,
* where the core stops, and returns, so the start-up must kick again.
.include fixture.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 pwl(0 0 10u {vdd} 60u {vdd} 70u 1.7 110u 1.7 120u {vdd} 200u {vdd} 210u 0.8 250u 0.8 260u {vdd})
vsupl vsupl 0 {vddl}

* REGISTER
* Reset for the first microsecond, then left idle with every source off
.include ../build/reset_frames.spice

.control
tran 0.1u 400u 0 0.1u
meas tran vout_v find v(vref) at=400u
meas tran shallow_peak max v(vref) from=60u to=200u
meas tran shallow_low min v(vref) from=60u to=200u
meas tran deep_peak max v(vref) from=200u to=400u
let shallow_dip_peak_v = shallow_peak
let shallow_dip_low_v = shallow_low
let deep_dip_peak_v = deep_peak
print shallow_dip_peak_v shallow_dip_low_v deep_dip_peak_v
.endc
.end
