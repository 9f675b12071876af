COMREL bias bench, settling of PB and NB with the macro's gate load
* ----------------------------------------------------------------------------
* bias.sp  bias start-up from ON and from a supply ramp
* ----------------------------------------------------------------------------

* The sweep replaces the model and temperature lines with the corner's own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias.spice
.param vdd=1.8
.temp 27
.csparam vdd_cs={vdd}

* ---------------------------------------------------------------- gate load
* Kit devices of the sizes that hang on PB and NB in the top cell: the ota's
* tail, second stage and preset units, both comparator tails, the strongarm
* preamplifier tail, and the mirror's cascode bias and precharge sinks. PTAIL
* and NCASC bring out one unit of each line as the probe.
* The strongarm tail is taken in trim mode, with its source at VDD. The
* preset units and the precharge sinks are taken with drain at source, as
* they sit outside the precharge window, so their channels load the line.
.subckt macro_load VDD VSS PB NB PTAIL NCASC
Edrain drain VSS VDD VSS 0.5

* ota
XOT   PTAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XO7A  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XO7B  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XO7C  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XOQ1  VDD   PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XOQ2  VDD   PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58

* comparators
XC1T  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=12 ad=3.48 as=3.48 pd=54.96 ps=54.96
XC2T  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=12 ad=3.48 as=3.48 pd=54.96 ps=54.96

* strongarm
XSA1  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XSA2  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XSA3  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XSA4  drain PB VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=2 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58

* mirror
XMCB  NCASC NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS0  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS1  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS2  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS3  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS4  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS5  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS6  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS7  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS8  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS9  VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS10 VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS11 VSS   NB VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=2 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends macro_load

* ---------------------------------------------------------------- enable
* The bias has its own supply source, so its current is read apart from the
* load's. ON rises at 1 us.
Vbias  vdd_bias 0 {vdd}
Vload  vdd      0 {vdd}
Von    on       0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdd_bias 0 on pb nb bias
XLOAD vdd 0 pb nb ptail ncasc macro_load

Eptail ptail_src 0 vdd 0 0.5
Vptail ptail_src ptail 0
Encasc ncasc_src 0 vdd 0 0.5
Vncasc ncasc_src ncasc 0

* ---------------------------------------------------------------- supply ramp
* A second copy starts from 0 V on a 5 us ramp with ON tied to its supply.
Vramp vdd_ramp 0 pwl(0 0 5u {vdd})

XBIASR vdd_ramp 0 vdd_ramp pb_ramp nb_ramp bias
XLOADR vdd_ramp 0 pb_ramp nb_ramp ptail_ramp ncasc_ramp macro_load

Eptailr ptailr_src 0 vdd_ramp 0 0.5
Vptailr ptailr_src ptail_ramp 0
Encascr ncascr_src 0 vdd_ramp 0 0.5
Vncascr ncascr_src ncasc_ramp 0

* ---------------------------------------------------------------- unit currents
* Settling is taken on the probe units' currents against their value at the
* end of the run, from ON and from the ramp crossing 90% of its final supply.
Bpb  ipb  0 v = -i(vptail)
Bnb  inb  0 v = i(vncasc)
Bpbr ipbr 0 v = -i(vptailr)
Bnbr inbr 0 v = i(vncascr)

.control
set num_threads=1
op
let idd_off_na = -1e9*i(vbias)
echo idd_off_na = $&idd_off_na

tran 1n 10u
meas tran ipb_end  avg v(ipb)  from=9.5u to=10u
meas tran inb_end  avg v(inb)  from=9.5u to=10u
meas tran ipbr_end avg v(ipbr) from=9.5u to=10u
meas tran inbr_end avg v(inbr) from=9.5u to=10u
meas tran idd_end  avg i(vbias) from=9.5u to=10u
meas tran ipb_peak max v(ipb)  from=1u to=10u
meas tran inb_peak max v(inb)  from=1u to=10u
meas tran ipbr_peak max v(ipbr) from=4.5u to=10u

let pb_unit_ua = 1e6*ipb_end
let nb_unit_ua = 1e6*inb_end
let idd_ua     = -1e6*idd_end
echo pb_unit_ua = $&pb_unit_ua
echo nb_unit_ua = $&nb_unit_ua
echo idd_ua = $&idd_ua

let err_pb  = abs(v(ipb)/ipb_end - 1)
let err_nb  = abs(v(inb)/inb_end - 1)
let err_pbr = abs(v(ipbr)/ipbr_end - 1)
let err_nbr = abs(v(inbr)/inbr_end - 1)

* from ON
meas tran t_pb10 when err_pb=0.1  cross=last from=1u
meas tran t_pb1  when err_pb=0.01 cross=last from=1u
meas tran t_nb10 when err_nb=0.1  cross=last from=1u
meas tran t_nb1  when err_nb=0.01 cross=last from=1u
let pb_on_10_us = 1e6*(t_pb10 - 1.001u)
let pb_on_1_us  = 1e6*(t_pb1 - 1.001u)
let nb_on_10_us = 1e6*(t_nb10 - 1.001u)
let nb_on_1_us  = 1e6*(t_nb1 - 1.001u)
let overshoot_pb_pct = 100*(ipb_peak/ipb_end - 1)
let overshoot_nb_pct = 100*(inb_peak/inb_end - 1)
echo pb_on_10_us = $&pb_on_10_us
echo pb_on_1_us = $&pb_on_1_us
echo nb_on_10_us = $&nb_on_10_us
echo nb_on_1_us = $&nb_on_1_us
echo overshoot_pb_pct = $&overshoot_pb_pct
echo overshoot_nb_pct = $&overshoot_nb_pct

* from the ramp
let valid = 0.9*vdd_cs
meas tran t_valid when v(vdd_ramp)=$&valid cross=1
meas tran t_pbr10 when err_pbr=0.1  cross=last from=0.1u
meas tran t_pbr1  when err_pbr=0.01 cross=last from=0.1u
meas tran t_nbr10 when err_nbr=0.1  cross=last from=0.1u
meas tran t_nbr1  when err_nbr=0.01 cross=last from=0.1u
let pb_ramp_10_us = 1e6*(t_pbr10 - t_valid)
let pb_ramp_1_us  = 1e6*(t_pbr1 - t_valid)
let nb_ramp_10_us = 1e6*(t_nbr10 - t_valid)
let nb_ramp_1_us  = 1e6*(t_nbr1 - t_valid)
let overshoot_ramp_pct = 100*(ipbr_peak/ipbr_end - 1)
echo pb_ramp_10_us = $&pb_ramp_10_us
echo pb_ramp_1_us = $&pb_ramp_1_us
echo nb_ramp_10_us = $&nb_ramp_10_us
echo nb_ramp_1_us = $&nb_ramp_1_us
echo overshoot_ramp_pct = $&overshoot_ramp_pct
.endc

.end
