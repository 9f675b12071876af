* ----------------------------------------------------------------------------
* trim_logic.spice  synthesized controller with kit output buffers
* ----------------------------------------------------------------------------

.subckt trim_logic VDD VSS TRIM_CLK TRIM_RST_N TRIM_START EN CMP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE FAIL STROBE TRIM TRIMB ON ONB RUN RUNB

* ---------------------------------------------------------------- inputs
* One threshold at mid-supply, so the controller never sees an unknown level on a slow edge.
abridge_in [TRIM_CLK TRIM_RST_N TRIM_START EN CMP] [clk_d rst_n_d start_d en_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------- controller
acontroller [clk_d rst_n_d start_d en_d cmp_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d fail_d strobe_d trim_d trimb_d on_d onb_d run_d runb_d] trim_ctrl_gates
* The busy flop powers up high for its first microsecond, the worst
* power-up state for the run mode.
.model trim_ctrl_gates d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/trim_logic" "+preset_busy_ns=1000"]

* ---------------------------------------------------------------- outputs
adac_out [code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d fail_d strobe_d trim_d trimb_d on_d onb_d run_d runb_d]
+ [code6_a code5_a code4_a code3_a code2_a code1_a code0_a done_a fail_a strobe_a trim_a trimb_a on_a onb_a run_a runb_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

Xbuf_code6 code6_a VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_2
Xbuf_code5 code5_a VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
Xbuf_code4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xbuf_code0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
Xbuf_done done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xbuf_fail fail_a VSS VSS VDD VDD FAIL sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_a VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
Xbuf_trim trim_a VSS VSS VDD VDD TRIM sky130_fd_sc_hd__buf_2
Xbuf_trimb trimb_a VSS VSS VDD VDD TRIMB sky130_fd_sc_hd__buf_2
Xbuf_on on_a VSS VSS VDD VDD ON sky130_fd_sc_hd__buf_2
Xbuf_onb onb_a VSS VSS VDD VDD ONB sky130_fd_sc_hd__buf_2
Xbuf_run run_a VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_2
Xbuf_runb runb_a VSS VSS VDD VDD RUNB sky130_fd_sc_hd__buf_2

.ends trim_logic
