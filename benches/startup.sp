agref start-up on a 10 us supply ramp
.include fixture.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 pwl(0 0 10u {vdd})
vsupl vsupl 0 {vddl}

* REGISTER
* Reset for the first microsecond, then left idle with every source off
.include ../build/reset_frames.spice

.control
tran 0.1u 150u 0 0.1u
meas tran vout_v find v(vref) at=150u
meas tran vr3_end find v(xdut.vb) at=150u
meas tran vc2_end find v(xdut.vc2) at=150u
meas tran idd_avg avg i(vsup) from=140u to=150u
meas tran vref_peak max v(vref) from=0 to=150u
meas tran qs_vce_most max v(xdut.xstartup.nqs) from=0 to=150u
let idd_ua = -1e6*idd_avg
let vr3_mv = 1000*(vr3_end - vc2_end)
let vref_peak_v = vref_peak
let qs_vce_max_v = qs_vce_most
print idd_ua vr3_mv vref_peak_v qs_vce_max_v

* ENTRY INTO THE BAND
* The last time vref comes within 1 % of its value at the end and stays there
let band = 0.01*vout_v
let vref_error = abs(v(vref) - vout_v)
meas tran band_entry when vref_error=$&band fall=last
meas tran band_supply find v(vdd) at=$&band_entry
let band_entry_us = 1e6*band_entry
let band_supply_v = band_supply
print band_entry_us band_supply_v
wrdata settle.dat v(vref)
.endc
.end
