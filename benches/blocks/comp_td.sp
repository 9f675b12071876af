* ----------------------------------------------------------------------------
* comp_td.sp  comparator delay in the running oscillator loop
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias.spice
.include ../../circuits/ota.spice
.include ../../circuits/mirror.spice
.include ../../circuits/array.spice
.include ../../circuits/divider.spice
.include ../../circuits/ptat.spice
.include ../../circuits/comp.spice
.include ../../circuits/core.spice
.param vdd=1.8
.temp 27

* ---------------------------------------------------------------- supplies and controls
* The current loop and ptat are on from the start. The core is held in reset
* until 2.5 us, so the bias, the gate line and Vc settle before the first ramp.
VDD   VDD   0 {vdd}
VDDC  VDDC  0 {vdd}
VON   ON    0 {vdd}
VONB  ONB   0 0
VTRIM TRIM  0 0
VTRB  TRIMB 0 {vdd}
VRUN  RUN   0 PWL(0 0 2.5u 0 2.5002u {vdd})
VRNB  RUNB  0 PWL(0 {vdd} 2.5u {vdd} 2.5002u 0)
VHLF  HALF  0 {vdd/2}
VHI   HIGH  0 {vdd}

* ---------------------------------------------------------------- reference and threshold
VREFS REFS 0 0.6
RREF  REFS VREF 500
XDIV  VREF VTH SINK 0 divider
XPTAT VDD 0 ON SINK ptat

* ---------------------------------------------------------------- current loop, run mode
* The replica takes the code, and the bank sits at code 0 as the controller
* leaves it in run mode, so the caps units charge the core's capacitor at
* about 15 uA. The model bench gives the top cell's capacitor side.
.param code=64 side=45.71
XBIAS   VDD 0 ON PB NB bias
XOTA    VDD 0 ON VREF BANKTOP REPTOP TRIM TRIMB GATE PB NB ota
XMIRROR VDD 0 ON ONB TRIM TRIMB GATE BANKTOP REXT REPTOP ICHG NB mirror
XARRAY  BANKTOP REPTOP 0 0 0 0 0 0 0 0 R6 R5 R4 R3 R2 R1 R0 array
RREXT   REXT 0 10k

VR6 R6 0 {vdd*(floor(code/64)-2*floor(code/128))}
VR5 R5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VR4 R4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VR3 R3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VR2 R2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VR1 R1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VR0 R0 0 {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- oscillator
* Both comparators and the core run as in the top cell. XCMP is the device
* under test, on its own supply for its current.
XCMP  VDDC 0 ON C1 VTH TRIP1 PB comp
XCMP2 VDD  0 ON C2 VTH TRIP2 PB comp
XCORE VDD  0 RUN RUNB ICHG C1 C2 TRIP1 TRIP2 CLK HIGH ENQ core side={side}
CCLK  CLK  0 50f

* ---------------------------------------------------------------- static trip
* A third copy on the same PB line takes a slow 0.02 mV/ns ramp against an
* ideal threshold, away from the loop, and drives a latch held in reset.
VSLM  SLOWM 0 0.40
VSLP  SLOWP 0 PWL(0 0.38 1.9u 0.38 3.9u 0.42)
XTRIP VDD   0 ON SLOWP SLOWM SLOWOUT PB comp
XLOAD VDD   0 0 HIGH 0 LC1 LC2 SLOWOUT 0 LCLK 0 LENQ core

.control
set num_threads=1
save v(C1) v(VTH) v(TRIP1) v(HALF) v(xcore.d1) v(SLOWP) v(SLOWM) v(SLOWOUT) i(VDDC)
tran 0.05n 3.9u 0 0.2n

* second crossing of C1, in steady oscillation
meas tran tx      when v(C1)=v(VTH) rise=2
meas tran tout    when v(TRIP1)=v(HALF) rise=2
meas tran tloop   when v(xcore.d1)=v(HALF) rise=2
meas tran tfirst  when v(C1)=v(VTH) rise=1
meas tran vthdc   find v(VTH) at=2.49u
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
