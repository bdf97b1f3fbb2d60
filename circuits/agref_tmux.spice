* LEVEL SHIFTER VDDL TO VDD
* With vddl absent, in and in_b both sit at 0 V and only the latch itself
* decides its state. It is skewed to come up with out low: out has the larger
* capacitance to vss, out_b is coupled to vdd, and xkeep pulls out down as
* soon as out_b passes about 0.8 V. No path conducts once the latch settles.
* A vddl loss while vdd stays up leaves the latch in its last state until the
* enable register is reset after vddl returns.
.subckt agref_tmux_ls vdd vddl vss in out out_b

* input inverter on vddl
xinv_n in_b in vss vss sg13_lv_nmos w=0.74u l=0.13u    $ sg13g2_inv_1 size, drives one hv gate
xinv_p in_b in vddl vddl sg13_lv_pmos w=1.12u l=0.13u    $ sg13g2_inv_1 size

* pull-downs
xset out_b in vss vss sg13_hv_nmos w=2u l=0.45u    $ 69 uA at 1.08 V gate, ss, -40 C, over 3x xpull_out_b at 3.6 V
xreset out in_b vss vss sg13_hv_nmos w=2u l=0.45u    $ as xset, against xpull_out

* cross-coupled pull-ups
xpull_out out out_b vdd vdd sg13_hv_pmos w=0.3u l=4u    $ 10 uA at 3.6 V, ss, -40 C, long gate adds coupling of out_b to vdd
xpull_out_b out_b out vdd vdd sg13_hv_pmos w=0.3u l=2u    $ 21 uA at 3.6 V, ss, -40 C, small gate keeps vdd coupling off out

* power-up skew
xkeep out out_b vss vss sg13_hv_nmos w=0.3u l=1u    $ 10x xpull_out, off in both settled states
xcap_out out vss cap_cmim w=5u l=5u    $ 38 fF, holds out near vss during a fast vdd ramp
xcap_out_b out_b vdd cap_cmim w=5u l=5u    $ 38 fF, lifts out_b with a fast vdd ramp

xwire_in_b in_b vss cparasitic c=2f    $ estimated wire load
xwire_out out vss cparasitic c=5f    $ estimated wire load
xwire_out_b out_b vss cparasitic c=5f    $ estimated wire load
.ends agref_tmux_ls

* TEST MULTIPLEXER
* Riso is placed between the core node and its TG. The TG gate swing and its
* junction capacitance then reach the core node only through Riso, and a
* forced or shorted pad is limited by Riso before it reaches the TG.
* The TG PMOS barely conducts at these levels because its n-well is on vdd.
* It is kept at the NMOS size because its opposite gate edge roughly halves
* the net charge the path puts on the core node when it switches.
* A core node held above vdd, which cannot happen while the core runs from
* vdd, turns the TG PMOS on and forward biases its junction into the n-well.
.subckt agref_tmux vdd vddl vss vc2 vptat vref en_vbe en_ptat en_vref atest

* enable level shifters
xls_vbe vdd vddl vss en_vbe on_vbe off_vbe agref_tmux_ls
xls_ptat vdd vddl vss en_ptat on_ptat off_ptat agref_tmux_ls
xls_vref vdd vddl vss en_vref on_vref off_vref agref_tmux_ls

* vc2 path
xriso_vbe vc2 sw_vbe vss rppd w=0.5u l=393.5u    $ 200 kOhm at 260 ohm/sq
xtgn_vbe sw_vbe on_vbe atest vss sg13_hv_nmos w=1u l=0.5u    $ 1.9 kOhm at 0.75 V, 3.0 V, ss, -40 C, 4 pA off at 85 C, ff
xtgp_vbe sw_vbe off_vbe atest vdd sg13_hv_pmos w=1u l=0.5u    $ NMOS size, halves the net switching charge into the core node
xwire_sw_vbe sw_vbe vss cparasitic c=3f    $ estimated wire load

* vptat path
xriso_ptat vptat sw_ptat vss rppd w=0.5u l=393.5u    $ 200 kOhm at 260 ohm/sq
xtgn_ptat sw_ptat on_ptat atest vss sg13_hv_nmos w=1u l=0.5u    $ as xtgn_vbe, lower Ron at 0.5 V
xtgp_ptat sw_ptat off_ptat atest vdd sg13_hv_pmos w=1u l=0.5u    $ NMOS size, halves the net switching charge into the core node
xwire_sw_ptat sw_ptat vss cparasitic c=3f    $ estimated wire load

* vref path
xriso_vref vref sw_vref vss rppd w=0.5u l=590.5u    $ 300 kOhm at 260 ohm/sq
xtgn_vref sw_vref on_vref atest vss sg13_hv_nmos w=1u l=0.5u    $ 2.7 kOhm at 1.2 V with body effect, 3.0 V, ss, -40 C
xtgp_vref sw_vref off_vref atest vdd sg13_hv_pmos w=1u l=0.5u    $ NMOS size, halves the net switching charge into the core node
xwire_sw_vref sw_vref vss cparasitic c=3f    $ estimated wire load

* idle detect
xnor_p1 idle_p1 on_vbe vdd vdd sg13_hv_pmos w=1u l=0.5u    $ three in series, drives only the pull-down gate
xnor_p2 idle_p2 on_ptat idle_p1 vdd sg13_hv_pmos w=1u l=0.5u    $ as xnor_p1
xnor_p3 idle on_vref idle_p2 vdd sg13_hv_pmos w=1u l=0.5u    $ as xnor_p1
xnor_n1 idle on_vbe vss vss sg13_hv_nmos w=0.5u l=0.5u    $ any one input turns the pull-down off
xnor_n2 idle on_ptat vss vss sg13_hv_nmos w=0.5u l=0.5u    $ as xnor_n1
xnor_n3 idle on_vref vss vss sg13_hv_nmos w=0.5u l=0.5u    $ as xnor_n1
xwire_idle idle vss cparasitic c=3f    $ estimated wire load
xwire_idle_p1 idle_p1 vss cparasitic c=1f    $ estimated wire load
xwire_idle_p2 idle_p2 vss cparasitic c=1f    $ estimated wire load

* pad pull-down
xpulldown atest idle vss vss sg13_hv_nmos w=1u l=1u    $ 2.8 kOhm at 3.0 V, ss, -40 C, 2 pA off at 1.2 V, 85 C, ff
xwire_atest atest vss cparasitic c=50f    $ estimated wire load
.ends agref_tmux
