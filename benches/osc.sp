COMREL osc bench, whole macro with code 64 on the pins
* ----------------------------------------------------------------------------
* osc.sp  whole macro oscillating from enable
* ----------------------------------------------------------------------------

.include $ROOT/circuits/trim_logic.spice
.include $ROOT/circuits/comrel.spice
.include $ROOT/benches/fixture.spice

* ---------------------------------------------------------------- stimulus
Vsupply    vdd_src        0 {vdd}
Ven        en_src         0 pwl(0 0 0.2u 0 0.201u {vdd})
Vtrim_clk  trim_clk_src   0 0
Vrst       trim_rst_src   0 0
Vstart     trim_start_src 0 0

.control
save clk xdut.vth vref
tran 2n 4.4u
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(xdut.vth) v(vref)
.endc

.end
