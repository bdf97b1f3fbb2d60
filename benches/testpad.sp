agref test sources at the pad
.include fixture.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 pwl(0 0 10u {vdd})
vsupl vsupl 0 {vddl}

* REGISTER FRAMES
* One bit a microsecond, b3 first, then a load edge with sload high. The
* selections take effect at 149.5 us (VBE from a pad at 0 V), 354.5 us (PTAT),
* 559.5 us (vref) and 764.5 us (VBE from a pad at vref)
.include testpad_frames.spice

.control
* M6's drain current, to show that the vref selection leaves it enough
save all @n.xdut.xamp.xm6.nsg13_hv_nmos[ids]
tran 0.1u 965u 0 0.1u

* INTERNAL NODES, TEST PATH OFF
meas tran vc2_off find v(xdut.vc2) at=140u
meas tran vptat_off find v(xdut.vptat) at=140u
meas tran vref_off find v(vref) at=140u
meas tran pad_idle find v(atest) at=140u

* PAD 200 US AFTER EACH SELECTION
meas tran pad_vbe find v(atest) at=349.5u
meas tran pad_ptat find v(atest) at=554.5u
meas tran pad_vref find v(atest) at=759.5u
meas tran pad_vbe2 find v(atest) at=964.5u
let vbe_err_uv = 1e6*abs(pad_vbe - vc2_off)
let ptat_err_uv = 1e6*abs(pad_ptat - vptat_off)
let vref_err_uv = 1e6*abs(pad_vref - vref_off)
let pad_idle_mv = 1000*pad_idle
print vbe_err_uv ptat_err_uv vref_err_uv pad_idle_mv

* CORE DURING VBE SELECTION
* Drawing on the core must not stop it, from a pad at 0 V or at vref
let offset = abs(v(xdut.va) - v(xdut.vb))
meas tran vref_least1 min v(vref) from=149.5u to=199.5u
meas tran offset_most1 max offset from=149.5u to=199.5u
meas tran vref_least2 min v(vref) from=764.5u to=814.5u
meas tran offset_most2 max offset from=764.5u to=814.5u
let vref_min_v = vref_least1
let offset_max_mv = 1000*offset_most1
print vref_min_v offset_max_mv
let vref_min_v = vref_least2
let offset_max_mv = 1000*offset_most2
let vbe_err_uv = 1e6*abs(pad_vbe2 - vc2_off)
print vref_min_v offset_max_mv vbe_err_uv

* SECOND STAGE DURING VREF SELECTION
meas tran m6_least min @n.xdut.xamp.xm6.nsg13_hv_nmos[ids] from=559.5u to=609.5u
meas tran vref_most max v(vref) from=559.5u to=609.5u
let m6_least_ua = 1e6*m6_least
let vref_overshoot_mv = 1000*(vref_most - vref_off)
print m6_least_ua vref_overshoot_mv
.endc
.end
