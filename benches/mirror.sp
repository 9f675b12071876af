COMREL mirror bench, REXT copy and caps copy against their references
* ----------------------------------------------------------------------------
* mirror.sp  mismatch of the 1:1 REXT copy and of k
* ----------------------------------------------------------------------------

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/mirror.spice
.include $ROOT/circuits/array.spice

* ---------------------------------------------------------------- trim mode, code 64
Vvdd   vdd    0 {vdd}
Von    on     0 {vdd}
Vonb   onb    0 0
Vtrim  trim   0 {vdd}
Vtrimb trimb  0 0
Vhigh  high   0 {vdd}

Vref   vref_src 0    0.6
Rref   vref_src vref 500
Rdiv   vref     0    40k

Xbias  vdd 0 on pb nb bias
Xota   vdd 0 on vref banktop reptop trim trimb gate pb nb ota
Xmir   vdd 0 on onb trim trimb gate bank_out rext_out rep_out ichg_out nb mirror
Xarray banktop reptop 0 high 0 0 0 0 0 0 high 0 0 0 0 0 0 array

* ---------------------------------------------------------------- ammeters
* REXT is held at the bank top, as at the trip point of the search, and the
* caps output at half the threshold.
Vbank  bank_out banktop 0
Vrep   rep_out  reptop  0
Vrext  rext_out rext_held 0
Erext  rext_held 0 banktop 0 1
Vichg  ichg_out 0 0.075

.control
op
let rext_ratio_pct = 100*(i(vrext)/i(vbank) - 1)
let k_pct = 100*16*i(vichg)/i(vrep)
echo rext_ratio_pct = $&rext_ratio_pct
echo k_pct = $&k_pct
.endc

.end
