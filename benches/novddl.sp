agref test path with the logic supply absent
* vdd ramps in 10 us while vddl stays at 0 V. The level shifters must come up
* off, so the pad is held down and draws nothing from the core
.include fixture.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 pwl(0 0 10u {vdd})
vsupl vsupl 0 0
vsclk nsclk 0 0
vsdi nsdi 0 0
vsload nsload 0 0
vrst nrst 0 0

.control
tran 0.1u 150u 0 0.1u
meas tran pad_end find v(atest) at=150u
meas tran pad_peak max v(atest) from=20u to=150u
meas tran vout_novddl find v(vref) at=150u
let pad_mv = 1000*pad_end
let pad_peak_mv = 1000*pad_peak
print pad_mv pad_peak_mv
.endc
.end
