current_design agref_tar

# CLOCK
create_clock -name sclk -period 20.0 [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [get_ports {sdi sload rst_n}]
set outputs [get_ports {en_vbe en_ptat en_vref sdo}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {sclk sdi sload rst_n}]
set_load 0.01 $outputs

# PORT BUDGETS
# Before the tree these are plain -clock delays; after it they count from
# the register nearest the mean clock arrival
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival sclk]
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
