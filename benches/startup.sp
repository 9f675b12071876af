COMREL startup bench, from a supply ramp with charged caps, from enable, and past a start pulse
* ----------------------------------------------------------------------------
* startup.sp  first full-swing cycle in three starting cases
* ----------------------------------------------------------------------------

.include $ROOT/circuits/trim_logic.spice
.include $ROOT/circuits/comrel.spice
.include $ROOT/benches/fixture.spice

* ---------------------------------------------------------------- stimulus
* 0 to 5 us     supply ramp, enable tied to the supply, caps start at 0.5 V
* 12 us         enable low for 1 us, then high again at 13 us
* 20 us         TRIM_START pulse of 0.2 us with TRIM_CLK stopped
* The controller's busy flop is held high for its first microsecond (see
* trim_logic.spice), so the ramp also starts with the controller busy.
Vsupply    vdd_src        0 pwl(0 0 5u {vdd})
Ven        en_src         0 pwl(0 0 5u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
Vtrim_clk  trim_clk_src   0 0
Vrst       trim_rst_src   0 0
Vstart     trim_start_src 0 pwl(0 0 20u 0 20.001u {vdd} 20.2u {vdd} 20.201u 0)

.ic v(xdut.c1)=0.5 v(xdut.c2)=0.5

.control
save clk vdd
tran 2n 24u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(vdd)
.endc

.end
