COMREL ptat bench, Vc and sink headroom with the divider as load
* ----------------------------------------------------------------------------
* ptat.sp  Vc, sink Vds and start-up at one corner
* ----------------------------------------------------------------------------

* The sweep replaces the model and temperature lines with the corner's own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/divider.spice
.include ../../circuits/ptat.spice
.param vdd=1.8
.temp 27

* ---------------------------------------------------------------- run mode, enable toggled
* RUN is high at the first operating point and low at the second, which gives
* the divider's own ratio a. In the transient it is low from 20 us to 22 us.
Vsupply vdd      0 {vdd}
Vrun    run_src  0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.01u 0 22u 0 22.01u {vdd})
Rrun    run_src  run 100
Vref    vref_src 0 dc 0.6 ac 1
Rref    vref_src vref 500

XDIV  vref vth sink 0 divider
XPTAT vdd 0 run sink ptat

* ---------------------------------------------------------------- supply ramp
* A second copy starts from 0 V on a 5 us ramp with RUN tied to its supply.
Vramp  vdd_ramp  0 pwl(0 0 5u {vdd})
Rrunr  vdd_ramp  run_ramp 100
Vrefr  vrefr_src 0 0.6
Rrefr  vrefr_src vref_ramp 500

XDIVR  vref_ramp vth_ramp sink_ramp 0 divider
XPTATR vdd_ramp 0 run_ramp sink_ramp ptat

* ---------------------------------------------------------------- Vc probes
* a is the divider's unit count, LOWER/(LOWER + UPPER) of scripts/gen_divider.py,
* and a_error_ppm checks it against the ratio with RUN low. The ramped copy has
* settled long before RUN is toggled, so it is the reference of the settling
* error.
.param a = {130/166}
.csparam a = {a}
Bvc  vc  0 v = a*v(vref) - v(vth)
Bvcr vcr 0 v = a*v(vref_ramp) - v(vth_ramp)
Berr err 0 v = abs(v(vc)/max(v(vcr), 1m) - 1)

.control
set num_threads=1
op
let vds_mv   = 1000*v(sink)
let sense_mv = 1000*v(xptat.sense)
let iref_ua  = -1e6*i(vref)
let idd_ua   = -1e6*i(vsupply)
echo vds_mv = $&vds_mv
echo sense_mv = $&sense_mv
echo iref_ua = $&iref_ua
echo idd_ua = $&idd_ua

* VTH noise, 1 Hz to 10 GHz as in the model's loop bench
noise v(vth) Vref dec 20 1 10G 1
let vth_noise_uv = 1e6*onoise_total
echo vth_noise_uv = $&vth_noise_uv
setplot op1
let vref_on = v(vref)
let vth_on  = v(vth)
set vref_on = "$&vref_on"
set vth_on  = "$&vth_on"

alter vrun dc = 0
op
let ratio = v(vth)/v(vref)
let vc_mv = 1000*(ratio*$vref_on - $vth_on)
let a_error_ppm = 1e6*(ratio/a - 1)
echo ratio = $&ratio
echo a_error_ppm = $&a_error_ppm
echo vc_mv = $&vc_mv

tran 10n 40u
meas tran vc_ramp find v(vcr) at=19u
meas tran vc_restart find v(vc) at=40u
let settle_ramp = 0.99*vc_ramp
meas tran peak_ramp max v(vcr) from=0 to=19u
meas tran t_ramp when v(vcr)=$&settle_ramp cross=1
meas tran t_restart when v(err)=0.01 cross=last from=22.01u
meas tran peak_restart max v(vc) from=22.01u to=40u
let t_ramp_us     = 1e6*t_ramp
let t_restart_us  = 1e6*(t_restart - 22.01u)
let vc_ramp_mv    = 1000*vc_ramp
let vc_restart_mv = 1000*vc_restart
let overshoot_pct = 100*(peak_restart/vc_ramp - 1)
let overshoot_ramp_pct = 100*(peak_ramp/vc_ramp - 1)
echo t_ramp_us = $&t_ramp_us
echo overshoot_ramp_pct = $&overshoot_ramp_pct
echo t_restart_us = $&t_restart_us
echo overshoot_pct = $&overshoot_pct
echo vc_ramp_mv = $&vc_ramp_mv
echo vc_restart_mv = $&vc_restart_mv
.endc

.end
