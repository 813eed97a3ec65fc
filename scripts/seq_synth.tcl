# Synthesis of vco_seq to sky130_fd_sc_hd cells (yosys -c, from the project root)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/seq
file mkdir $out_dir

read_liberty -lib $liberty
read_slang rtl/vco_seq.sv --top vco_seq
hierarchy -check -top vco_seq

synth -top vco_seq -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty

# Yosys writes its own header, so we prepend the line that names this script.
write_verilog -noattr -noexpr -nohex -nodec $out_dir/vco_seq.raw.v
set raw [open $out_dir/vco_seq.raw.v r]
set text [read $raw]
close $raw
set netlist [open $out_dir/vco_seq.v w]
puts $netlist "// Written by scripts/seq_synth.tcl from rtl/vco_seq.sv; do not edit"
puts -nonewline $netlist $text
close $netlist
file delete $out_dir/vco_seq.raw.v
