.include ../circuits/agref_npn16.spice
.include ../circuits/agref_core.spice
.include ../circuits/agref_amp.spice
.include ../circuits/agref_bias.spice
.include ../circuits/agref_startup.spice
.include ../circuits/agref_tmux.spice
.include ../circuits/agref.spice
.include ../build/agref_tar.spice
.include harness.spice
