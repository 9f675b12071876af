* ----------------------------------------------------------------------------
* comp_td.sp  comparator delay and trip on the latch load
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/comp.spice
.include ../../circuits/divider.spice
.include ../../circuits/core.spice
.param vdd=1.8
.temp 27

* supplies and controls
VDD  VDD  0 {vdd}
VON  ON   0 {vdd}
VRUN RUN  0 PWL(0 0 20n 0 20.2n {vdd})
VRNB RUNB 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
VHLF HALF 0 {vdd/2}

* bias, one diode-connected unit
IPB  PB   0 2.5u
XPB  PB   PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold from the divider
VREFS REFS 0 0.6
RREF  REFS VREF 500
XDIV  VREF INM 0 divider

* fast ramp at 1.26 mV/ns, back to 0 V, then slow ramp for the static trip
VINP INP 0 PWL(0 0 40n 0 198.73n 0.2 200n 0.2 201n 0 800n 0 801n 0.13 2801n 0.17)

* device under test and its load
XCMP VDD 0 ON INP INM OUT PB comp
ICHG 0 ICHG 3.75u
XCORE VDD 0 RUN RUNB ICHG C1 C2 OUT 0 CLK core
CCLK CLK 0 50f

.control
set num_threads=1
save v(INP) v(INM) v(OUT) v(HALF) v(xcore.d1) i(VDD)
tran 0.05n 2900n 0 0.2n
meas tran tx      when v(INP)=v(INM) cross=1
meas tran tout    when v(OUT)=v(HALF) rise=1
meas tran tloop   when v(xcore.d1)=v(HALF) rise=1
meas tran vthdc   find v(INM) at=38n
meas tran vthx    find v(INM) at=tx
meas tran tslow   when v(OUT)=v(HALF) rise=2
meas tran vps     find v(INP) at=tslow
meas tran vms     find v(INM) at=tslow
meas tran icmp    avg i(VDD) from=60n to=150n
* td from INP crossing the live V(INM) to OUT at VDD/2 on the fast ramp
* trip from the slow 0.02 mV/ns ramp, less its travel during td
* td_loop runs on to the C1 reset driver, so it holds the latch and switch drive
let td_ns      = (tout - tx)*1e9
let td_loop_ns = (tloop - tx)*1e9
let trip_mv    = (vps - vms)*1e3 - 0.02*td_ns
let kick_mv    = (vthx - vthdc)*1e3
let idd_ua     = -icmp*1e6
print td_ns td_loop_ns trip_mv kick_mv idd_ua
.endc

.end
