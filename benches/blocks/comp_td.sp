* ----------------------------------------------------------------------------
* comp_td.sp  comparator delay in the running oscillator loop
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias.spice
.include ../../circuits/comp.spice
.include ../../circuits/core.spice
.param vdd=1.8
.temp 27

* ---------------------------------------------------------------- supplies and controls
* The core is held in reset until 1 us, so the bias settles before the first ramp.
VDD   VDD   0 {vdd}
VDDC  VDDC  0 {vdd}
VON   ON    0 {vdd}
VRUN  RUN   0 PWL(0 0 1u 0 1.0002u {vdd})
VRNB  RUNB  0 PWL(0 {vdd} 1u {vdd} 1.0002u 0)
VHLF  HALF  0 {vdd/2}
VHI   HIGH  0 {vdd}

XBIAS VDD 0 ON PB NB bias

* ---------------------------------------------------------------- threshold
* res_high_po divider from the 0.6 V reference through 500 ohm, a Thevenin
* resistance of about 17 kohm and 10 pF of MIM at the tap, for a VTH of about
* 0.40 V. It stands in for the revision 4 divider and has no PTAT sink.
VREFS REFS 0 0.6
RREF  REFS  VREF 500
XRTOP VREF  VTH  0 sky130_fd_pr__res_high_po W=1.41 L=110.6
XRBOT VTH   0    0 sky130_fd_pr__res_high_po W=1.41 L=221.3
XCF1  VTH   0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCF2  VTH   0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCF3  VTH   0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCF4  VTH   0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* ---------------------------------------------------------------- charging current
* A kit PMOS mirror, fed 15 uA, drives ICHG in place of the landed mirror,
* whose caps units give a quarter of revision 4's current.
IREF  SRCG  0 15u
XMREF SRCG  SRCG VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSRC ICHG  SRCG VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- oscillator
* Both comparators and the core run as in the top cell, with 4.5 pF timing
* capacitors. XCMP is the device under test, on its own supply for its current.
.param side=47.3
XCMP  VDDC 0 ON C1 VTH TRIP1 PB comp
XCMP2 VDD  0 ON C2 VTH TRIP2 PB comp
XCORE VDD  0 RUN RUNB ICHG C1 C2 TRIP1 TRIP2 CLK HIGH ENQ core side={side}
CCLK  CLK  0 50f

* ---------------------------------------------------------------- static trip
* A third copy on the same PB line takes a slow 0.02 mV/ns ramp against an
* ideal threshold, away from the loop, and drives a latch held in reset.
VSLM  SLOWM 0 0.40
VSLP  SLOWP 0 PWL(0 0.38 0.4u 0.38 2.4u 0.42)
XTRIP VDD   0 ON SLOWP SLOWM SLOWOUT PB comp
XLOAD VDD   0 0 HIGH 0 LC1 LC2 SLOWOUT 0 LCLK 0 LENQ core

.control
set num_threads=1
save v(C1) v(VTH) v(TRIP1) v(HALF) v(xcore.d1) v(SLOWP) v(SLOWM) v(SLOWOUT) i(VDDC)
tran 0.05n 2.4u 0 0.2n

* second crossing of C1, in steady oscillation
meas tran tx      when v(C1)=v(VTH) rise=2
meas tran tout    when v(TRIP1)=v(HALF) rise=2
meas tran tloop   when v(xcore.d1)=v(HALF) rise=2
meas tran tfirst  when v(C1)=v(VTH) rise=1
meas tran vthdc   find v(VTH) at=0.99u
meas tran vthx    find v(VTH) at=tx
meas tran tslow   when v(SLOWOUT)=v(HALF) rise=1
meas tran vps     find v(SLOWP) at=tslow
meas tran vms     find v(SLOWM) at=tslow
meas tran icmp    avg i(VDDC) from=tfirst to=tx

* td from C1 crossing the live VTH to TRIP1 at half supply
* td_loop runs on to the C1 reset driver, so it holds the latch and switch drive
* trip less the slow ramp's travel during td
let td_ns      = (tout - tx)*1e9
let td_loop_ns = (tloop - tx)*1e9
let trip_mv    = (vps - vms)*1e3 - 0.02*td_ns
let kick_mv    = (vthx - vthdc)*1e3
let period_ns  = (tx - tfirst)*1e9
let vth_mv     = vthx*1e3
let idd_ua     = -icmp*1e6
print td_ns td_loop_ns trip_mv kick_mv period_ns vth_mv idd_ua
.endc

.end
