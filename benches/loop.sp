agref loop gain at the amplifier output
* The loop is opened between the amplifier output and vref, the one node that
* every feedback path crosses, so the blocks are wired here as in agref.spice
* with the probe between them. Middlebrook's double injection gives the loop
* gain T = (Tv Ti - 1) / (Tv + Ti + 2) from a voltage and a current run.
.include ../circuits/agref_npn16.spice
.include ../circuits/agref_core.spice
.include ../circuits/agref_amp.spice
.include ../circuits/agref_bias.spice
.include ../circuits/agref_startup.spice
.include ../circuits/agref_tmux.spice
.include ../build/agref_tar.spice
.param vdd=3.3 vddl=1.2
vsup vsup 0 {vdd}
rsup vsup vdd 10
vsupl vsupl 0 {vddl}
rsupl vsupl vddl 10

* DEVICE UNDER TEST
xcore vdd 0 vref va vb vc2 tail d1 d2 agref_core
xamp vdd 0 aout tail d1 d2 pbias pcas agref_amp
xbias vdd 0 vc2 pbias pcas ncg vptat agref_bias
xstartup vdd 0 vc2 pbias ncg d1 d2 hold agref_startup
xtar vddl 0 sclk sdi sload rst_n en_vbe en_ptat en_vref sdo agref_tar
xtmux vdd vddl 0 vc2 vptat vref en_vbe en_ptat en_vref hold atest agref_tmux

* PROBE
vprobe vref aout dc 0 ac 1
iprobe 0 aout dc 0 ac 0

* LOADS
xcload vref 0 cap_cmim w=81.6u l=81.6u
xnext vdd vref vdd vdd sg13_hv_pmos w=20u l=2u
ctester atest 0 50p
csdo sdo 0 10p
vsclk sclk 0 0
vsdi sdi 0 0
vsload sload 0 0
vrst rst_n 0 0
.nodeset v(vref)=1.2 v(va)=0.65 v(vb)=0.65 v(vc2)=0.6 v(pbias)={vdd-1.1} v(pcas)={vdd-1.4}

.control
op
let vr3_mv = 1000*(v(vb) - v(vc2))
let offset_uv = 1e6*(v(va) - v(vb))
print vr3_mv offset_uv

* voltage run
ac dec 20 10 100meg
let tv = -v(aout)/v(vref)
let feedback = mag((v(va) - v(vb))/v(vref))
let feedback_real = real((v(va) - v(vb))/v(vref))
meas ac beta_lf find feedback at=10
meas ac beta_sign find feedback_real at=10
let noise_gain = 1/beta_lf
print beta_lf beta_sign noise_gain

* current run
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 100meg
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0
meas ac phase_u find loop_deg when loop_db=0
meas ac t10k find loop_db at=10k
meas ac tdc find loop_db at=10
let pm_deg = 180 + phase_u
let fu_mhz = fu/1e6
let t10k_db = t10k
let tdc_db = tdc
print pm_deg fu_mhz t10k_db tdc_db
wrdata loop.dat loop
.endc
.end
