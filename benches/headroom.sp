agref headroom of the amplifier and bias devices
.include fixture.spice
.include idle_pins.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 {vdd}
vsupl vsupl 0 {vddl}
.nodeset v(vref)=1.2 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.vc2)=0.6 v(xdut.pbias)={vdd-1.1} v(xdut.pcas)={vdd-1.4}

.control
op
let vr3_mv = 1000*(v(xdut.vb) - v(xdut.vc2))
let offset_uv = 1e6*(v(xdut.va) - v(xdut.vb))
let rb_drop_mv = 1000*(v(xdut.pbias) - v(xdut.pcas))
print vr3_mv offset_uv rb_drop_mv

* VDS - VDSAT, mV
* vsat is the PSP model's VDS less its own saturation voltage, positive for
* either polarity. The core's M1 and M2 are reached by name only with --schematic.
let m1_mv = 1000*@n.xdut.xcore.xm1.nsg13_hv_pmos[vsat]
let m2_mv = 1000*@n.xdut.xcore.xm2.nsg13_hv_pmos[vsat]
let m3_mv = 1000*@n.xdut.xamp.xm3.nsg13_hv_nmos[vsat]
let m4_mv = 1000*@n.xdut.xamp.xm4.nsg13_hv_nmos[vsat]
let m6_mv = 1000*@n.xdut.xamp.xm6.nsg13_hv_nmos[vsat]
let m7_mv = 1000*@n.xdut.xamp.xm7.nsg13_hv_pmos[vsat]
let m7c_mv = 1000*@n.xdut.xamp.xm7c.nsg13_hv_pmos[vsat]
let m10_mv = 1000*@n.xdut.xamp.xm10.nsg13_hv_pmos[vsat]
let m10c_mv = 1000*@n.xdut.xamp.xm10c.nsg13_hv_pmos[vsat]
let m8_mv = 1000*@n.xdut.xbias.xm8.nsg13_hv_pmos[vsat]
let m9_mv = 1000*@n.xdut.xbias.xm9.nsg13_hv_pmos[vsat]
let m11_mv = 1000*@n.xdut.xbias.xm11.nsg13_hv_pmos[vsat]
let m11c_mv = 1000*@n.xdut.xbias.xm11c.nsg13_hv_pmos[vsat]
let m12_mv = 1000*@n.xdut.xbias.xm12.nsg13_hv_nmos[vsat]
let m13_mv = 1000*@n.xdut.xbias.xm13.nsg13_hv_pmos[vsat]
let m14_mv = 1000*@n.xdut.xbias.xm14.nsg13_hv_nmos[vsat]
print m1_mv m2_mv m3_mv m4_mv m6_mv m7_mv m7c_mv m10_mv m10c_mv
print m8_mv m9_mv m11_mv m11c_mv m12_mv m13_mv m14_mv

* LEAST
let least_headroom_mv = m1_mv
set least_device = m1
foreach device m2 m3 m4 m6 m7 m7c m10 m10c m8 m9 m11 m11c m12 m13 m14
  let margin = {$device}_mv
  if margin < least_headroom_mv
    let least_headroom_mv = margin
    set least_device = $device
  end
end
print least_headroom_mv

* The device's name goes into a figure's name, because a figure's value is a number
let least_at = least_headroom_mv
echo "least_at_{$least_device}_mv = $&least_at"
.endc
.end
