# ----------------------------------------------------------------------------
# synth.tcl  trim controller to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

set liberty $::env(LIBERTY)
set output  $::env(NETLIST)

yosys read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
yosys read_slang rtl/trim_ctrl.sv
yosys synth -top trim_ctrl -flatten

# ---------------------------------------------------------------- mapping
# Low-power isolation cells need a second supply that the macro lacks.
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr $output
