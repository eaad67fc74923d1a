# ctrl synthesis onto sg13g2_stdcell

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
file mkdir $out

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten

# Map registers and gates
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Tie off constant pins
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write
check -assert
tee -o $out/ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/ctrl_synth.v

# Gate netlist for Icarus
# The kit's own Verilog cells don't compile in Icarus, so the cells are rebuilt
# from their Liberty functions and flattened into plain Verilog.
design -reset
read_verilog $out/ctrl_synth.v
read_liberty -ignore_miss_func $liberty
hierarchy -check -top ctrl
flatten
opt_clean
write_verilog -noattr $out/ctrl_gl.v
