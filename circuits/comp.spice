* ----------------------------------------------------------------------------
* comp.spice  continuous-time comparator, lvt input pair
* ----------------------------------------------------------------------------

.subckt comp VDD VSS ON INP INM OUT PB

* tail, 10 PB units for 25 uA
XT   TAIL PB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9

* input pair, well tied to the tail
XP1  X    INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=96 L=1 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32
XP2  Y    INM  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=96 L=1 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32

* first stage loads, diode plus half-strength cross-coupled pair
* The diodes hold X and Y at the mirror's own Vgs, which is the second
* stage's trip, and the cross pair (ratio 0.5) doubles the gain without hysteresis.
XD1  X    X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XD2  Y    Y    VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XC1  X    Y    VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2  Y    X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull second stage, pull-down from Y, pull-up from X through a PMOS mirror
* The NMOS outputs are cascoded from TAIL, so their drains do not follow VDD.
XN6  Z6   Y    VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XK6  Z    TAIL Z6   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7  M7   X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK7  M    TAIL M7   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8  M    M    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5  Z    M    VDD  VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* trip stage, referenced to VDD
* Z trips at a fixed Vsg below VDD, so the pull-up keeps the same Vsd at every supply.
XP9  W    Z    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN10 W    X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XI1N WB   W    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P WB   W    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N OUT  WB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2P OUT  WB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* off state, OUT low while ON is low
XONN ONB  ON   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONP ONB  ON   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZOF Z    ON   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWOF W    ONB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
CWX  X    VSS  2f
CWY  Y    VSS  2f
CWZ  Z    VSS  2f
CWW  W    VSS  1f
CWO  OUT  VSS  3f

.ends comp
