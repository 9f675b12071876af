COMREL sa bench, preamplifier and StrongARM trim comparator offset
* ----------------------------------------------------------------------------
* sa.sp  trim comparator offset through macro source impedances
* ----------------------------------------------------------------------------

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/strongarm.spice


* ---------------------------------------------------------------- sweep plan

* The REXT current is centred on the loaded VREF node, which sits 3 mV
* below the 0.600 V source because of the 100 kohm divider stand-in (ptat is
* off in trim mode).
.param vref_node = {0.6*100k/100.5k}
.param rext_dc   = 10.005k
.param sweep_mv  = 4
.param i_low     = {(vref_node - sweep_mv*1m)/rext_dc}
.param i_high    = {(vref_node + sweep_mv*1m)/rext_dc}
.param t_start   = 2u
.param t_stop    = 47u

* ---------------------------------------------------------------- supplies

VSUPPLY vdd  0 {vdd}
VBIAS   vddb 0 {vdd}

* ---------------------------------------------------------------- bias
* The bias block feeds PB and NB as in the macro, on its own supply so that
* the comparator's current is read alone.
VON   on 0 {vdd}
XBIAS vddb 0 on pb nb bias

* ---------------------------------------------------------------- controls

* Trim mode from 0.2 us to 49.2 us, then run mode for the idle current.
VTRIM   trim_src  0 PWL(0 0 0.2u 0 0.2001u {vdd} 49.2u {vdd} 49.2001u 0)
VTRIMB  trimb_src 0 PWL(0 {vdd} 0.2u {vdd} 0.2001u 0 49.2u 0 49.2001u {vdd})
RTRIM   trim_src  trim  200
RTRIMB  trimb_src trimb 200

* strobe, rising at 0.5 us + k x 1 us, 200 ohm buffer output
VSTROBE strobe_src 0 PULSE(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)
RSTROBE strobe_src strobe 200

* ---------------------------------------------------------------- inputs

* REXT from the mirror drain, slow ramp of 45 strobes (0.18 mV a strobe),
* then -4 mV and +4 mV steps
IMIRROR 0 rext PWL(0 {i_low} {t_start} {i_low} {t_stop} {i_high}
+                  47.2u {i_high} 47.21u {i_low} 48.2u {i_low} 48.21u {i_high})
CREXT   rext      0         5p
RSERIES rext      rext_pad  5
REXT    rext_pad  0         10.0k

* VREF through the bench source resistance, divider and OTA load
VREF    vref_src  0         0.6
RSOURCE vref_src  vref      500
RLOAD   vref      0         100k

* ---------------------------------------------------------------- comparator

XSA vdd 0 trim trimb rext vref strobe out pb nb strongarm
COUT    out       0         10f

* ---------------------------------------------------------------- measurement

* Near the trip the latch resolves a few mV, which is below the default
* tolerance on a 1.8 V node. Keep reltol at 1e-5, or the decisions there are
* solver noise.
.option reltol=1e-5

.control
set num_threads=1
save v(out) v(rext) v(vref) v(vdd) v(strobe) i(vsupply)
tran 0.1n 51u 0 10n

let vhalf = v(vdd)[0]/2
let t_trip = -1
meas tran t_trip when v(out)=$&vhalf rise=1 from=2u to=47.2u
let out_start = 0
meas tran out_start find v(out) at=2u

if (t_trip > 0) & (out_start < vhalf)
  let t_edge = 0.5u + floor((t_trip - 0.5u)/1u)*1u
  let input_difference = v(rext) - v(vref)
  meas tran vin_trip find input_difference at=$&t_edge
  let offset_mv = vin_trip*1000
  echo "offset_mv = $&offset_mv"
  echo "trip_mv = $&offset_mv"
else
  echo "error: no trip inside the sweep"
end

let t_fall = -1
let t_rise = -1
meas tran t_fall when v(out)=$&vhalf fall=1 from=47.4u to=48.4u
meas tran t_rise when v(out)=$&vhalf rise=1 from=48.4u to=49.2u
if (t_fall > 0) & (t_rise > 0)
  let delay_fall_ns = (t_fall - 47.50005u)*1e9
  let delay_rise_ns = (t_rise - 48.50005u)*1e9
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
end

meas tran i_trim avg i(vsupply) from=35u to=45u
meas tran i_run avg i(vsupply) from=50u to=51u
let trim_ua = -i_trim*1e6
let run_ua = -i_run*1e6
echo "trim_ua = $&trim_ua"
echo "run_ua = $&run_ua"
.endc

.end
