* ----------------------------------------------------------------------------
* ptat.spice  weak-inversion PTAT sink with start-up
* ----------------------------------------------------------------------------

.subckt ptat VDD VSS RUN SINK

* enable inverter
XEIP enb RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEIN enb RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror, 4 uA a side
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascodes, native, gates on NG
* XMN1 then sits near the sink's 0.4 V of Vds, so their ratio does not move
* with temperature through the weak-inversion Vds term.
XMC1 NG NG D1 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC2 PG NG D2 VSS sky130_fd_pr__nfet_03v3_nvt W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* nmos pair, K = 5, body at VSS so that I Rp = VT ln K
XMN1  D1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
XMN2A D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
XMN2B D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
XMN2C D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
XMN2D D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
XMN2E D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96

* Rp, 22 divider units in series (13.2 kohm)
* Vc is then VT ln 5 times a ratio of unit counts. Typed out by
* scripts/gen_divider.py.
XRP1  p1   VSS  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP2  p2   p1   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP3  p3   p2   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP4  p4   p3   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP5  p5   p4   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP6  p6   p5   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP7  p7   p6   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP8  p8   p7   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP9  p9   p8   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP10 p10  p9   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP11 p11  p10  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP12 p12  p11  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP13 p13  p12  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP14 p14  p13  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP15 p15  p14  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP16 p16  p15  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP17 p17  p16  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP18 p18  p17  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP19 p19  p18  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP20 p20  p19  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP21 p21  p20  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP22 SRC  p21  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* sink, one XMN1 at the tap
XMS SINK NG VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96

* start-up
* While NG is low, zlow is high and XMW holds sense at VDD. XMK then drives NG
* from VDD, and XMB moves charge from PG into NG, so that both nodes are near
* their operating points about 0.1 us after RUN rises. Once NG is up, sense
* compares 0.1 of the mirror current (XMPS) with 0.2 of XMN1's (XMSN). With
* PG settled the mirror carries XMN2's current, so the kick ends by itself
* when XMN2 carries less than twice XMN1's current, at two thirds of the final
* current, at every corner and supply.
XMPU1 pu1   enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, five in series
XMPU2 pu2   enb pu1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 pu3   enb pu2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 pu4   enb pu3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 zlow  enb pu4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZN  zlow  NG  VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ trips near a tenth of XMN1's current density
XMZIP zb    zlow VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
XMZIN zb    zlow VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW   sense zb  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ full VDD on sense, also on a supply ramp
XMPS  sense PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.1 of XMP2, its length
XMSN  sense NG  VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16  $ 0.2 of XMN1, its length
XMK   VDD   sense kick VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, to keep the 1.98 V kick under 3% overshoot

* PG to NG bridge
* XMBD blocks the path from NG back to PG, because at 1.62 V PG settles below
* NG and a two-way bridge held the loop at PG = NG.
XMBD  PG    PG  bd   VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ native, lowest drop in the kit
XMB   bd    sense kick VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, a stronger bridge pulls PG past its operating point at 1.98 V
XMKS  kick  RUN NG   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ breaks the kick path while off

* off state
* PG is not pulled to VDD. With NG held at VSS no path carries current, XMP2
* leaves PG near one threshold below VDD, and the kick then has less to move.
XMZP  zlow  RUN VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON  NG    enb VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load, sink line to the divider
Cwire_sink SINK VSS 10f

.ends ptat
