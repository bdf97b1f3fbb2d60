agref output noise at 10 kHz
.include fixture.spice
.include idle_pins.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 {vdd} ac 1
vsupl vsupl 0 {vddl}

* A .op of a self-biased reference can find its zero-current state, so the
* operating point is guided and the drop across R3 is printed to prove it conducts
.nodeset v(vref)=1.2 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.vc2)=0.6 v(xdut.pbias)={vdd-1.1} v(xdut.pcas)={vdd-1.4}

.control
op
let vr3_mv = 1000*(v(xdut.vb) - v(xdut.vc2))
let vbg_v = v(xdut.xcore.vbg)
let vref_v = v(vref)
print vr3_mv vbg_v vref_v
noise v(vref) vsup lin 1 10k 10k 1
let vn_10k_nv = 1e9*onoise_spectrum
print vn_10k_nv

* PARTS
* Each device's share is read from this by the post step
setplot noise1
set width=400
print all > noise_parts.txt

* SPECTRUM
* For the datasheet's plot
noise v(vref) vsup dec 10 10 10meg
setplot noise2
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end
