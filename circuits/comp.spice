* ----------------------------------------------------------------------------
* comp.spice  continuous-time comparator, resistor-loaded lvt pair
* ----------------------------------------------------------------------------

.subckt comp VDD VSS ON INP INM OUT PB

* first stage, 7 PB units for 17.5 uA
XT   TAIL PB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=14 L=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32

* input pair, well on VDD
* The body effect lifts TAIL by about 0.2 V, so the device on INP stays in
* saturation down to a 0 V input and its gate capacitance does not move with
* temperature along the ramp.
XP1  X    INP  TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1.5 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XP2  Y    INM  TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1.5 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* resistor loads to VSS, about 41 kohm
* The loads set X and Y near 0.4 V, which is the second pair's input range,
* and their mismatch adds only dR/R times the pair's I/gm to the offset.
XR1  X    VSS  VSS  sky130_fd_pr__res_high_po W=0.69 L=88
XR2  Y    VSS  VSS  sky130_fd_pr__res_high_po W=0.69 L=88

* clamp, X to one lvt Vsg above Y
* It limits X while INP's device takes the whole tail, and stays off near
* the balance.
XC   Y    Y    X    X    sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage, lvt pair into an NMOS mirror, 4 PB units
* The pair's well is on VDD, so its body effect lifts T2 about 0.1 V and
* the pair stays saturated above the mirror diode, also where high resistors
* pull X and Y down at ff.
XT2  T2   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XQ1  Z    X    T2   VDD  sky130_fd_pr__pfet_01v8_lvt W=10 L=0.8 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQ2  M    Y    T2   VDD  sky130_fd_pr__pfet_01v8_lvt W=10 L=0.8 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1  M    M    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.75 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2  Z    M    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.75 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip stage, referenced to VSS
* XN copies the mirror diode against one PB unit, so Z trips near the
* diode's own Vgs and the trip does not follow VDD.
XN   W    Z    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.75 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL   W    PB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
XI1N OUT  W    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P OUT  W    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off state, OUT low while ON is low
XONN ONB  ON   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONP ONB  ON   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZOF Z    ONB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWOF W    ON   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
CWX  X    VSS  2f
CWY  Y    VSS  2f
CWZ  Z    VSS  2f
CWW  W    VSS  1f
CWO  OUT  VSS  3f

.ends comp
