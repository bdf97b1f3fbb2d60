agref test sources at the pad
.include fixture.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 pwl(0 0 10u {vdd})
vsupl vsupl 0 {vddl}

* TESTER METER
* The test procedure's voltmeter, 1 GOhm beside the harness's 50 pF
rmeter atest 0 1g

* REGISTER FRAMES
* VBE from a pad at 0 V, then PTAT, vref and VBE again from a pad at vref.
* The frame file sets t_select1 to t_select4, the load edge of each frame.
.include ../build/testpad_frames.spice

.control
* M6's drain current, to show that the vref selection leaves it enough
save all @n.xdut.xamp.xm6.nsg13_hv_nmos[ids]
tran 0.1u 965u 0 0.1u

* INTERNAL NODES, TEST PATH OFF
let t_off = t_select1 - 10u
meas tran vc2_off find v(xdut.vc2) at=$&t_off
meas tran vptat_off find v(xdut.vptat) at=$&t_off
meas tran vref_off find v(vref) at=$&t_off
meas tran pad_idle find v(atest) at=$&t_off
let pad_idle_mv = 1000*pad_idle
print pad_idle_mv

* PAD 200 US AFTER EACH SELECTION
let t_read = t_select1 + 200u
meas tran pad_vbe find v(atest) at=$&t_read
let t_read = t_select2 + 200u
meas tran pad_ptat find v(atest) at=$&t_read
let t_read = t_select3 + 200u
meas tran pad_vref find v(atest) at=$&t_read
let t_read = t_select4 + 200u
meas tran pad_vbe2 find v(atest) at=$&t_read
let vbe_err_uv = 1e6*abs(pad_vbe - vc2_off)
let ptat_err_uv = 1e6*abs(pad_ptat - vptat_off)
let vref_err_uv = 1e6*abs(pad_vref - vref_off)
print vbe_err_uv ptat_err_uv vref_err_uv
let vbe_err_uv = 1e6*abs(pad_vbe2 - vc2_off)
print vbe_err_uv

* VREF WHILE THE SELECTION CHANGES
* Each frame hands the pad from the previous source to the next, so vref's
* largest departure from its value with the path off is read over the whole
* frame, and the core's input error over its first 50 us
let offset = abs(v(xdut.va) - v(xdut.vb))
foreach t_from $&t_select1 $&t_select2 $&t_select3 $&t_select4
  let t_to = $t_from + 200u
  let t_early = $t_from + 50u
  meas tran vref_most max v(vref) from=$t_from to=$&t_to
  meas tran vref_least min v(vref) from=$t_from to=$&t_to
  meas tran offset_most max offset from=$t_from to=$&t_early
  let select_vref_pct = 100*max(abs(vref_most - vref_off), abs(vref_least - vref_off))/vref_off
  let vref_min_v = vref_least
  let offset_max_mv = 1000*offset_most
  print select_vref_pct vref_min_v offset_max_mv
end

* SECOND STAGE DURING THE VREF SELECTION
let t_early = t_select3 + 50u
meas tran m6_least min @n.xdut.xamp.xm6.nsg13_hv_nmos[ids] from=$&t_select3 to=$&t_early
meas tran vref_most max v(vref) from=$&t_select3 to=$&t_early
let m6_least_ua = 1e6*m6_least
let vref_overshoot_mv = 1000*(vref_most - vref_off)
print m6_least_ua vref_overshoot_mv
.endc
.end
