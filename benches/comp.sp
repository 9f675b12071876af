COMREL comp bench, oscillator comparator input offset on the latch load
* ----------------------------------------------------------------------------
* comp.sp  comparator input offset from a slow ramp
* ----------------------------------------------------------------------------

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/comp.spice
.include $ROOT/circuits/core.spice

* ---------------------------------------------------------------- supplies and bias
Vsupply vdd  0 {vdd}
Vcomp   vddc 0 {vdd}
Von     on   0 {vdd}
Vhigh   high 0 {vdd}

Xbias vdd 0 on pb nb bias

* ---------------------------------------------------------------- inputs
* The threshold is held at its 27 C value. INP waits 1 us for the bias, then
* rises 40 mV in 2 us (0.02 mV/ns), so the travel during td stays near 0.15 mV.
Vinm inm 0 0.40
Vinp inp 0 pwl(0 0.38 1u 0.38 3u 0.42)

* ---------------------------------------------------------------- headroom
* A second copy holds both inputs at VREF, the threshold before the PTAT sink
* has started, for the margins of the tail and of the second pair in the
* operating point.
Vhead head 0 0.47
Xhead vdd 0 on head head headout pb comp

* ---------------------------------------------------------------- comparator and latch load
* The core is held in reset, which leaves its set inverter on OUT as in the loop.
Xdut  vddc 0 on inp inm out pb comp
Xcore vdd 0 0 high 0 c1 c2 out 0 clk 0 enq core
Cclk  clk 0 50f

.control
set num_threads=1
op
let tail_margin_mv = (abs(@m.xhead.xt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead.xt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "tail_margin_mv = $&tail_margin_mv"
let q1_margin = abs(@m.xhead.xq1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhead.xq1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let q2_margin = abs(@m.xhead.xq2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhead.xq2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_mv = (q1_margin + q2_margin - abs(q1_margin - q2_margin))*500
echo "pair_margin_mv = $&pair_margin_mv"

save v(vdd) v(inp) v(inm) v(out) i(vcomp)
tran 0.2n 3.05u 0 2n
let vhalf = v(vdd)[0]/2
meas tran t_trip when v(out)=$&vhalf rise=1 from=1u
meas tran vin_trip find v(inp) at=t_trip
meas tran i_idle avg i(vcomp) from=0.8u to=1u
let offset_mv = (vin_trip - 0.40)*1000
let idle_ua = -i_idle*1e6
echo "offset_mv = $&offset_mv"
echo "idle_ua = $&idle_ua"
.endc

.end
