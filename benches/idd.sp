COMREL idd bench, supply current in run mode with the trim path idle
* ----------------------------------------------------------------------------
* idd.sp  average supply current from a transient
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
save clk xdut.vth vref i(Vsupply)
tran 2n 4.4u
set wr_singlescale
set wr_vecnames
wrdata idd.txt v(clk) v(xdut.vth) v(vref) i(Vsupply)
.endc

.end
