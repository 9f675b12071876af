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
* REXT is held at the bank top, as at the trip point of the search. The caps
* output feeds a steering switch of the core into a capacitor held at half
* the threshold, so ICHG sits one lvt Vsg above it as in run mode.
Vbank  bank_out banktop 0
Vrep   rep_out  reptop  0
Vrext  rext_out rext_held 0
Erext  rext_held 0 banktop 0 1
XSW    cap 0 ichg_out ichg_out sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vichg  cap 0 0.075

.control
op
let rext_ratio_pct = 100*(i(vrext)/i(vbank) - 1)
let k_pct = 100*16*i(vichg)/i(vrep)
echo rext_ratio_pct = $&rext_ratio_pct
echo k_pct = $&k_pct

* headroom of each source and its cascode, Vsd - Vdsat
let source_bank = abs(@m.xmir.xmb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmb0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_rext = abs(@m.xmir.xmx0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmx0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_rep  = abs(@m.xmir.xmr0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmr0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_caps = abs(@m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_bank = abs(@m.xmir.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_rext = abs(@m.xmir.xmxc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmxc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_rep  = abs(@m.xmir.xmrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_caps = abs(@m.xmir.xmcc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmcc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_margin_mv = 1e3*min(min(source_bank, source_rext), min(source_rep, source_caps))
let cascode_margin_mv = 1e3*min(min(casc_bank, casc_rext), min(casc_rep, casc_caps))
let ichg_v = v(ichg_out)
echo source_margin_mv = $&source_margin_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo ichg_v = $&ichg_v
print source_bank source_rext source_rep source_caps casc_bank casc_rext casc_rep casc_caps
.endc

.end
