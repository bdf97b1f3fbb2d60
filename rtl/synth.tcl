yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# READ AND ELABORATE
read_liberty -lib $liberty
read_slang rtl/agref_tar.sv --top agref_tar
hierarchy -check -top agref_tar
synth -flatten -top agref_tar

# MAP TO SG13G2_STDCELL
dfflibmap -liberty $liberty
abc -liberty $liberty
opt -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK AND WRITE
# Called through yosys because Tcl has a rename of its own. The Verilog and
# the JSON netlist then share their cell and net names.
yosys rename -enumerate
check -assert
stat -liberty $liberty
file mkdir build
write_verilog -noattr -noexpr -nohex -nodec build/agref_tar.v
write_json build/agref_tar.json
