* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup vdd 10
vsupl vsupl 0 {vddl}
rsupl vsupl vddl 10

* REFERENCE
* The blocks are wired as in the top cell agref with two changes. The loads on
* vc2 (Q3 and the start-up's detector) hang on vc2p behind vload, which reads
* their base currents. The register is left out and the multiplexer's enables
* are held low, as the register holds them in reset. A deck that drives va and
* vb opens the loop there, and one that does not runs it closed.
xcore vdd 0 vref va vb vc2 tail d1 d2 agref_core
xamp vdd 0 vref tail d1 d2 pbias pcas agref_amp
xbias vdd 0 vc2p pbias pcas ncg vptat agref_bias
xstartup vdd 0 vc2p pbias ncg d1 d2 hold agref_startup
xtmux vdd vddl 0 vc2p vptat vref 0 0 0 hold atest agref_tmux
vload vc2 vc2p 0

* LOADS
xcload vref 0 cap_cmim w=81.6u l=81.6u
xnext vdd vref vdd vdd sg13_hv_pmos w=20u l=2u
ctester atest 0 50p

.nodeset v(vref)=1.2 v(pbias)={vdd-1.1} v(pcas)={vdd-1.4}
