* LEVEL SHIFTER VDDL TO VDD
* With vddl absent, in and in_b both sit at 0 V and only the latch decides its
* state. It is skewed to come up with out low: out has the larger capacitance
* to vss, out_b is coupled to vdd, and xkeep pulls out down once out_b passes
* about 0.8 V. A vddl loss while vdd stays up leaves the latch in its last
* state until the register is reset after vddl returns.
.subckt agref_tmux_ls vdd vddl vss in out out_b

* INPUT INVERTER ON VDDL
xinv_n in_b in vss vss sg13_lv_nmos w=0.74u l=0.13u    $ sg13g2_inv_1 size, drives one hv gate
xinv_p in_b in vddl vddl sg13_lv_pmos w=1.12u l=0.13u

* PULL-DOWNS
xset out_b in vss vss sg13_hv_nmos w=2u l=0.45u    $ 69 uA at 1.08 V gate, ss, -40 C, over 3x xpull_out_b at 3.6 V
xreset out in_b vss vss sg13_hv_nmos w=2u l=0.45u

* CROSS-COUPLED PULL-UPS
xpull_out out out_b vdd vdd sg13_hv_pmos w=0.3u l=4u    $ 10 uA at 3.6 V, ss, -40 C, long gate couples out_b to vdd
xpull_out_b out_b out vdd vdd sg13_hv_pmos w=0.3u l=2u    $ 21 uA, small gate keeps vdd coupling off out

* POWER-UP SKEW
xkeep out out_b vss vss sg13_hv_nmos w=0.3u l=1u    $ 10x xpull_out, off in both settled states
xcap_out out vss cap_cmim w=5u l=5u    $ 38 fF, holds out near vss during a fast vdd ramp
xcap_out_b out_b vdd cap_cmim w=5u l=5u    $ lifts out_b with a fast vdd ramp

* WIRE LOADS
xwin_b in_b vss cparasitic c=2f
xwout out vss cparasitic c=5f
xwout_b out_b vss cparasitic c=5f
.ends agref_tmux_ls

* TURN-ON DELAY
* A source's switch closes 6 to 14 us after its enable at the three sign-off
* corners, and later with slow transistors at 85 C and 3.0 V, because the
* current of xslow_n1 and xslow_n2 falls with slow MOS, heat and low supply.
* It opens within 20 ns, so every change of selection leaves a gap in which
* the pad is held near VBE before the next node sees it. The start-up's hold
* opens the switch at once and empties the delay, so the switch closes after
* the same delay counted from the end of the hold, as after a fresh selection.
.subckt agref_tmux_delay vdd vss on hold hold_b gate_n gate_p

xslow_n1 slow on nslow vss sg13_hv_nmos w=0.3u l=200u    $ two in series, sets the delay with xhold
xslow_n2 nslow on vss vss sg13_hv_nmos w=0.3u l=200u
xslow_p slow on vdd vdd sg13_hv_pmos w=1u l=0.45u    $ empties the delay at once when the source is deselected
xhold slow vdd cap_cmim w=28u l=28u    $ 1.2 pF, to vdd so that slow follows a vdd ramp and the switch stays open
xslow_hold slow hold_b vdd vdd sg13_hv_pmos w=1u l=0.45u

* SWITCH GATES
* gate_n is the NOR of slow and hold. A fast vdd fall couples slow below vss,
* which turns xgate_p fully on, so hold must pull gate_n down on its own.
xgate_n gate_n slow vss vss sg13_hv_nmos w=0.5u l=0.45u
xgate_hold_n gate_n hold vss vss sg13_hv_nmos w=0.5u l=0.45u
xgate_p gate_n slow ngate vdd sg13_hv_pmos w=1u l=0.45u
xgate_hold_p ngate hold vdd vdd sg13_hv_pmos w=1u l=0.45u
xinv_n gate_p gate_n vss vss sg13_hv_nmos w=0.5u l=0.45u
xinv_p gate_p gate_n vdd vdd sg13_hv_pmos w=1u l=0.45u

* WIRE LOADS
xwslow slow vss cparasitic c=3f
xwnslow nslow vss cparasitic c=1f
xwgate_n gate_n vss cparasitic c=3f
xwgate_p gate_p vss cparasitic c=3f
xwngate ngate vss cparasitic c=1f
.ends agref_tmux_delay

* TEST MULTIPLEXER
* Riso sits between the core node and its switch, so the switch's gate swing
* and junction capacitance reach the core node only through Riso, and a
* forced or shorted pad is limited by Riso before it reaches the switch.
* The switch PMOS barely conducts at these levels because its n-well is on
* vdd. It is kept at the NMOS size because its opposite gate edge roughly
* halves the net charge that the path puts on the core node when it switches.
* A core node held above vdd, which cannot happen while the core runs from
* vdd, turns that PMOS on and forward biases its junction into the n-well.
.subckt agref_tmux vdd vddl vss vc2 vptat vref en_vbe en_ptat en_vref hold atest

* ENABLES
xls_vbe vdd vddl vss en_vbe on_vbe off_vbe agref_tmux_ls
xls_ptat vdd vddl vss en_ptat on_ptat off_ptat agref_tmux_ls
xls_vref vdd vddl vss en_vref on_vref off_vref agref_tmux_ls
xdelay_vbe vdd vss on_vbe hold hold_b gn_vbe gp_vbe agref_tmux_delay
xdelay_ptat vdd vss on_ptat hold hold_b gn_ptat gp_ptat agref_tmux_delay
xdelay_vref vdd vss on_vref hold hold_b gn_vref gp_vref agref_tmux_delay

* START-UP HOLD
* While the start-up holds the loop, every switch and the hand-over hold stay
* off. A switch that closed on a half-started core pushed 1 uA into vc2 from
* the held pad and set the core back to zero current.
xhinv_n hold_b hold vss vss sg13_hv_nmos w=0.5u l=0.5u
xhinv_p hold_b hold vdd vdd sg13_hv_pmos w=1u l=0.5u
xwhold_b hold_b vss cparasitic c=5f

* VC2 PATH
xriso_vbe vc2 sw_vbe vss rppd w=0.5u l=393.5u    $ 200 kOhm at 260 ohm/sq, tau 10 us with 50 pF
xtgn_vbe sw_vbe gn_vbe atest vss sg13_hv_nmos w=1u l=0.5u    $ 1.9 kOhm at 0.75 V, 3.0 V, ss, -40 C, 4 pA off at 85 C, ff
xtgp_vbe sw_vbe gp_vbe atest vdd sg13_hv_pmos w=1u l=0.5u
xwsw_vbe sw_vbe vss cparasitic c=3f

* VPTAT PATH
xriso_ptat vptat sw_ptat vss rppd w=0.5u l=393.5u
xtgn_ptat sw_ptat gn_ptat atest vss sg13_hv_nmos w=1u l=0.5u
xtgp_ptat sw_ptat gp_ptat atest vdd sg13_hv_pmos w=1u l=0.5u
xwsw_ptat sw_ptat vss cparasitic c=3f

* VREF PATH
xriso_vref vref sw_vref vss rppd w=0.5u l=590.5u    $ 300 kOhm, so the pad never takes more than 4 uA from M6
xtgn_vref sw_vref gn_vref atest vss sg13_hv_nmos w=1u l=0.5u    $ 2.7 kOhm at 1.2 V with body effect, 3.0 V, ss, -40 C
xtgp_vref sw_vref gp_vref atest vdd sg13_hv_pmos w=1u l=0.5u
xwsw_vref sw_vref vss cparasitic c=3f

* IDLE DETECT
xidle_p1 idle_p1 on_vbe vdd vdd sg13_hv_pmos w=1u l=0.5u    $ three in series, drives two gates
xidle_p2 idle_p2 on_ptat idle_p1 vdd sg13_hv_pmos w=1u l=0.5u
xidle_p3 idle on_vref idle_p2 vdd sg13_hv_pmos w=1u l=0.5u
xidle_n1 idle on_vbe vss vss sg13_hv_nmos w=0.5u l=0.5u
xidle_n2 idle on_ptat vss vss sg13_hv_nmos w=0.5u l=0.5u
xidle_n3 idle on_vref vss vss sg13_hv_nmos w=0.5u l=0.5u
xwidle idle vss cparasitic c=3f
xwidle_p1 idle_p1 vss cparasitic c=1f
xwidle_p2 idle_p2 vss cparasitic c=1f

* PAD PULL-DOWN
xpulldown atest idle vss vss sg13_hv_nmos w=1u l=1u    $ 2.8 kOhm at 3.0 V, ss, -40 C, 2 pA off at 1.2 V, 85 C, ff
xwatest atest vss cparasitic c=50f

* HAND-OVER HOLD
* While a source is selected and its switch is still open, the pad is held at
* the VBE of 32 units fed 10 uA from vdd, about 40 mV above vc2. A pad
* charged from 0 V through Riso drew 3 uA from vc2 and lifted vref 5 %, and a
* pad at vref pushed the same into vc2 and pulled vref 5 % low.
xhon_p0 hon_p0 hold vdd vdd sg13_hv_pmos w=1u l=0.5u    $ five in series
xhon_p1 hon_p1 idle hon_p0 vdd sg13_hv_pmos w=1u l=0.5u
xhon_p2 hon_p2 gn_vbe hon_p1 vdd sg13_hv_pmos w=1u l=0.5u
xhon_p3 hon_p3 gn_ptat hon_p2 vdd sg13_hv_pmos w=1u l=0.5u
xhon_p4 hold_on gn_vref hon_p3 vdd sg13_hv_pmos w=1u l=0.5u
xhon_n0 hold_on hold vss vss sg13_hv_nmos w=0.5u l=0.5u
xhon_n1 hold_on idle vss vss sg13_hv_nmos w=0.5u l=0.5u
xhon_n2 hold_on gn_vbe vss vss sg13_hv_nmos w=0.5u l=0.5u
xhon_n3 hold_on gn_ptat vss vss sg13_hv_nmos w=0.5u l=0.5u
xhon_n4 hold_on gn_vref vss vss sg13_hv_nmos w=0.5u l=0.5u
xhoff_n hold_off hold_on vss vss sg13_hv_nmos w=0.5u l=0.45u
xhoff_p hold_off hold_on vdd vdd sg13_hv_pmos w=1u l=0.45u
xhcap hold_on vss cap_cmim w=5u l=5u    $ holds the gate low while vdd ramps
xwhold_on hold_on vss cparasitic c=3f
xwhold_off hold_off vss cparasitic c=3f
xwhon_p0 hon_p0 vss cparasitic c=1f
xwhon_p1 hon_p1 vss cparasitic c=1f
xwhon_p2 hon_p2 vss cparasitic c=1f
xwhon_p3 hon_p3 vss cparasitic c=1f

xhsource nhsrc hold_off vdd vdd sg13_hv_pmos w=2u l=0.45u    $ on only while the pad is held
xhres nhsrc vhold vss rppd w=0.5u l=520u    $ 265 kOhm, 10 uA, charges 50 pF to VBE in 4 us
xhq1 vhold vhold vss vss agref_npn16    $ 0.31 uA a unit, four times vc2's, 36 mV above it at 27 C
xhq2 vhold vhold vss vss agref_npn16
xhswitch vhold hold_on atest vss sg13_hv_nmos w=1u l=0.5u
xwvhold vhold vss cparasitic c=5f
.ends agref_tmux
