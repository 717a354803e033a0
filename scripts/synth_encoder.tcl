yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [lindex $::argv 0]

# CELLS KEPT OUT
# Low-power and probe cells need extra supplies or metal, and the delay
# cells only slow the path.
set dont_use {}
foreach pattern {*lpflow* *probe* *dlygate* *dlymetal* *clkdly*} {
  lappend dont_use -dont_use $pattern
}

# SYNTHESIS
read_liberty -lib $liberty
read_slang rtl/encoder.sv
synth -top encoder -flatten
opt_clean -purge

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert -mapped

stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
