.subckt agref vdd vddl vss vref atest sclk sdi sload rst_n sdo

* REFERENCE
xcore vdd vss vref va vb vc2 tail d1 d2 agref_core
xamp vdd vss vref tail d1 d2 pbias pcas agref_amp
xbias vdd vss vc2 pbias pcas ncg vptat agref_bias
xstartup vdd vss vc2 pbias ncg d1 d2 hold agref_startup

* TEST ACCESS
xtar vddl vss sclk sdi sload rst_n en_vbe en_ptat en_vref sdo agref_tar
xtmux vdd vddl vss vc2 vptat vref en_vbe en_ptat en_vref hold atest agref_tmux
.ends agref
