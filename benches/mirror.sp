COMREL mirror bench, REXT copy and caps copy against their references
* ----------------------------------------------------------------------------
* mirror.sp  mismatch of the 1:1 REXT copy and of k = 1/4
* ----------------------------------------------------------------------------

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/mirror.spice
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/core.spice

* ---------------------------------------------------------------- trim mode, code 64
Vvdd   vdd    0 {vdd}
Von    on     0 {vdd}
Vonb   onb    0 0
Vtrim  trim   0 {vdd}
Vtrimb trimb  0 0
Vhigh  high   0 {vdd}

Vref   vref_src 0    0.6
Rref   vref_src vref 500
Rdiv   vref     0    100k

Xbias  vdd 0 on pb nb bias
Xota   vdd 0 on vref banktop reptop trim trimb gate pb nb ota
Xmir   vdd 0 on onb trim trimb gate bank_out rext_out rep_out ichg_out nb mirror
Xarray banktop reptop 0 high 0 0 0 0 0 0 high 0 0 0 0 0 0 array

* ---------------------------------------------------------------- ammeters
* REXT is held at the bank top, as at the trip point of the search. The caps
* output feeds C1 through the core's steering switch, with C1 held at VTH + 30 mV
* where the ramp ends, so ICHG sits at its highest as in run mode. The latch is
* started with Q low, which selects C1.
Vbank  bank_out banktop 0
Vrep   rep_out  reptop  0
Vrext  rext_out rext_held 0
Erext  rext_held 0 banktop 0 1
Xcore  vdd 0 high 0 ichg_out cap1 cap2 0 0 clk high enq core
Vichg  cap1 0 0.43
Vcap2  cap2 0 0
.nodeset v(xcore.q)=0 v(xcore.qb)={vdd}

.control
op
let rext_ratio_pct = 100*(i(vrext)/i(vbank) - 1)
let k_pct = 100*4*i(vichg)/i(vrep)
echo rext_ratio_pct = $&rext_ratio_pct
echo k_pct = $&k_pct

* headroom of each source and its cascode, Vsd - Vdsat
let source_bank = abs(@m.xmir.xmb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmb0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_rext = abs(@m.xmir.xmx0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmx0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_rep  = abs(@m.xmir.xmr0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmr0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_caps = abs(@m.xmir.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_bank = abs(@m.xmir.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_rext = abs(@m.xmir.xmxc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmxc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_rep  = abs(@m.xmir.xmrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_caps = abs(@m.xmir.xmcc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmcc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_margin_mv = 1e3*min(min(source_bank, source_rext), min(source_rep, source_caps))
let cascode_margin_mv = 1e3*min(min(casc_bank, casc_rext), min(casc_rep, casc_caps))
let ichg_v = v(ichg_out)
let steer_gate = v(xcore.g1)
echo source_margin_mv = $&source_margin_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo ichg_v = $&ichg_v
echo steer_gate = $&steer_gate
print source_bank source_rext source_rep source_caps casc_bank casc_rext casc_rep casc_caps
.endc

.end
