COMREL supply bench, code 64 stepped through 1.8, 1.62 and 1.98 V
* ----------------------------------------------------------------------------
* supply.sp  frequency against supply voltage
* ----------------------------------------------------------------------------

.include $ROOT/circuits/trim_logic.spice
.include $ROOT/circuits/comrel.spice
.include $ROOT/benches/fixture.spice

* ---------------------------------------------------------------- stimulus
* Each supply level is held for 4 us; the first 2 us of each settle the loop.
Vsupply    vdd_src        0 pwl(0 1.8 5u 1.8 5.02u 1.62 9u 1.62 9.02u 1.98 13u 1.98)
Ven        en_src         0 pwl(0 0 0.2u 0 0.201u 1.8 5u 1.8 5.02u 1.62 9u 1.62 9.02u 1.98)
Vtrim_clk  trim_clk_src   0 0
Vrst       trim_rst_src   0 0
Vstart     trim_start_src 0 0

.control
save clk
tran 2n 13u
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(clk)
.endc

.end
