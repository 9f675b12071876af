# ----------------------------------------------------------------------------
# constraint.sdc  trim controller timing
# ----------------------------------------------------------------------------

current_design trim_ctrl

# ---------------------------------------------------------------- clock
set period 1000.0
create_clock -name TRIM_CLK -period $period [get_ports clk]

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock TRIM_CLK -max [expr {0.2 * $period}] [get_ports {start en rst_n}]
set_input_delay -clock TRIM_CLK -min 0.0                    [get_ports {start en rst_n}]

# The comparator latch resolves after the strobe, which leaves on the falling
# edge, so cmp is timed from that edge.
set_input_delay -clock TRIM_CLK -clock_fall -max [expr {0.3 * $period}] [get_ports cmp]
set_input_delay -clock TRIM_CLK -clock_fall -min 0.0                    [get_ports cmp]

set_output_delay -clock TRIM_CLK -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock TRIM_CLK -min 0.0                    [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
