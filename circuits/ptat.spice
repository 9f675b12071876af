* ----------------------------------------------------------------------------
* ptat.spice  weak-inversion PTAT sink with start-up
* ----------------------------------------------------------------------------

.subckt ptat VDD VSS RUN SINK

* enable inverter
XEIP enb RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEIN enb RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror, 1.4 uA a side
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ 400 um2, its ratio error goes straight into the sink
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascodes, lvt, gates on NG
* XMN1 and XMN2 then sit at about 0.15 V of Vds whatever VDD is, to avoid
* the supply reaching I Rp through the DIBL of XMN2.
XMC1 NG NG D1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ lvt and W/L 80, leaves XMN1 about 5 VT
XMC2 PG NG D2 VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=0.5 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56  $ 8 x XMC1, as the pair

* nmos pair, K = 8, body at VSS so that I Rp = VT ln K
XMN1  D1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48  $ W/L 10, near weak inversion at 1.4 uA
XMN2A D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2B D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2C D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2D D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2E D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2F D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2G D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMN2H D2 NG SRC VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* Rp, 73 divider units in series (43.8 kohm)
* Vc is then VT ln 8 times a ratio of unit counts. Typed out by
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
XRP22 p22  p21  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP23 p23  p22  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP24 p24  p23  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP25 p25  p24  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP26 p26  p25  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP27 p27  p26  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP28 p28  p27  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP29 p29  p28  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP30 p30  p29  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP31 p31  p30  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP32 p32  p31  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP33 p33  p32  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP34 p34  p33  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP35 p35  p34  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP36 p36  p35  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP37 p37  p36  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP38 p38  p37  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP39 p39  p38  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP40 p40  p39  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP41 p41  p40  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP42 p42  p41  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP43 p43  p42  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP44 p44  p43  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP45 p45  p44  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP46 p46  p45  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP47 p47  p46  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP48 p48  p47  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP49 p49  p48  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP50 p50  p49  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP51 p51  p50  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP52 p52  p51  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP53 p53  p52  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP54 p54  p53  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP55 p55  p54  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP56 p56  p55  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP57 p57  p56  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP58 p58  p57  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP59 p59  p58  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP60 p60  p59  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP61 p61  p60  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP62 p62  p61  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP63 p63  p62  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP64 p64  p63  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP65 p65  p64  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP66 p66  p65  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP67 p67  p66  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP68 p68  p67  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP69 p69  p68  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP70 p70  p69  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP71 p71  p70  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP72 p72  p71  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XRP73 SRC  p72  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* sink, twice XMN1, 2.8 uA out of the divider
XMS SINK NG VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=6 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96  $ long channel against DIBL at 0.2 V

* start-up
* sense rises through the weak pull-up only while NG is near VSS, and XMST
* then pulls PG low. Once NG is up XMSN holds sense within millivolts of VSS.
* XMST is long because a strong kick carried NG past its operating point, and
* the loop took 6 us to pull 37 pF of gate back.
XMPU1 pu1   enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, five in series
XMPU2 pu2   enb pu1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPU3 pu3   enb pu2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPU4 pu4   enb pu3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPU5 sense enb pu4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN  sense NG  VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48  $ as XMN1, so it tracks the pair
XMST  PG  sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=8 nf=1 ad=0.203 as=0.203 pd=2.0 ps=2.0  $ long, to limit the kick into NG

* off state
XMOP PG  RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON NG  enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOS sense enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load, sink line to the divider
Cwire_sink SINK VSS 10f

.ends ptat
