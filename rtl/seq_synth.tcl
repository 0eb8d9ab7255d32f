# Synthesis of crabgap_seq to the SG13G2 std cells, run as: yosys -c rtl/seq_synth.tcl
yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $root/build

# Read
read_liberty -lib $liberty
read_slang $root/rtl/crabgap_seq.sv --top crabgap_seq
hierarchy -check -top crabgap_seq

# Map
synth -top crabgap_seq -flatten
dfflibmap -liberty $liberty

# dfflibmap gives every flop its own reset inverter, so merge them before abc.
opt_merge
abc -liberty $liberty
opt_clean -purge

# Constants and feed-throughs become cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped

# Write
tee -o $root/build/crabgap_seq.stat stat -liberty $liberty
write_blif -impltf $root/build/crabgap_seq.blif
write_verilog -noattr $root/build/crabgap_seq.v
