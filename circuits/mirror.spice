* ----------------------------------------------------------------------------
* mirror.spice  degenerated PMOS current sources on the gate line
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- window
.subckt mirror_window VDD VSS ON ONB PRE PREB
XRD ON dly VSS sky130_fd_pr__res_high_po w=0.35 l=600  $ 600 kohm
XCD1 VSS dly VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gate capacitor
XCD2 VSS dly VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gate capacitor
XMDR dly ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast reset at ON low

* pre = ON and not dly
XMNP1 nor1 ONB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP2 PRE dly nor1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN1 PRE ONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNN2 PRE dly VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mirror_window

* ---------------------------------------------------------------- mirror
.subckt mirror VDD VSS ON ONB TRIM TRIMB GATE BANKTOP REXT REPTOP ICHG NB

* cascode bias
XMCB casc NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, 2.5 uA
XRCB VDD cbs VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm, splits the headroom between source (ss, -40 C) and cascode (ff, 85 C) at 1.62 V
XMCD casc casc cbs VDD sky130_fd_pr__pfet_01v8_lvt W=1.25 L=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ cascode density
XMCO casc ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim cascode gate
XMTN casc TRIM ctrim VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP casc TRIMB ctrim VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTU ctrim TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bank source
XRB0 VDD sb0 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5  $ 20 kohm, 0.15 V at 7.5 uA
XRB1 VDD sb1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRB2 VDD sb2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRB3 VDD sb3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRB4 VDD sb4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRB5 VDD sb5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRB6 VDD sb6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRB7 VDD sb7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XMB0 db GATE sb0 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit, 50 um2 for matching
XMB1 db GATE sb1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 db GATE sb2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3 db GATE sb3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB4 db GATE sb4 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB5 db GATE sb5 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB6 db GATE sb6 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB7 db GATE sb7 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBC BANKTOP ctrim db VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ cascode and trim switch

* rext source
XRX0 VDD sx0 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX1 VDD sx1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX2 VDD sx2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX3 VDD sx3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX4 VDD sx4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX5 VDD sx5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX6 VDD sx6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRX7 VDD sx7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XMX0 dx GATE sx0 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX1 dx GATE sx1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX2 dx GATE sx2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX3 dx GATE sx3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX4 dx GATE sx4 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX5 dx GATE sx5 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX6 dx GATE sx6 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX7 dx GATE sx7 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMXC REXT ctrim dx VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica source
XRR0 VDD sr0 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR1 VDD sr1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR2 VDD sr2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR3 VDD sr3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR4 VDD sr4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR5 VDD sr5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR6 VDD sr6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRR7 VDD sr7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XMR0 dr GATE sr0 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR1 dr GATE sr1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2 dr GATE sr2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR3 dr GATE sr3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR4 dr GATE sr4 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR5 dr GATE sr5 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR6 dr GATE sr6 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR7 dr GATE sr7 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRC REPTOP casc dr VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* caps source, two units against the replica's eight
XRC0 VDD sc0 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRC1 VDD sc1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XMC0 dc GATE sc0 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC1 dc GATE sc1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCC ICHG casc dc VDD sky130_fd_pr__pfet_01v8_lvt W=7.5 L=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ cascode density

* gate line precharge
Xwin VDD VSS ON ONB pre preb mirror_window
XRP0 VDD sp0 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRP1 VDD sp1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRP2 VDD sp2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XRP3 VDD sp3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XMP0 pdio pdio sp0 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1 pdio pdio sp1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 pdio pdio sp2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3 pdio pdio sp3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPS pdio pre psink VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 units, 7.5 uA per diode unit
XMS1 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 psink NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN pdio pre GATE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGP pdio preb GATE VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads, outputs routed to the array, pin and core
Cwire_bank BANKTOP VSS 15f
Cwire_rep  REPTOP  VSS 15f
Cwire_rext REXT    VSS 50f   $ to the pad
Cwire_ichg ICHG    VSS 10f

.ends mirror
