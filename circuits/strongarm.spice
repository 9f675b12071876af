* ----------------------------------------------------------------------------
* strongarm.spice  preamplifier and StrongARM trim comparator
* ----------------------------------------------------------------------------

* NB is not used, because the block needs no NMOS bias.
.subckt strongarm VDD VSS TRIM TRIMB INP INM STROBE OUT PB NB

* ---------------------------------------------------------------- preamplifier

* trim-mode switch, 10 mV drop at 10 uA
XMPS  pre_supply TRIMB    VDD        VDD sky130_fd_pr__pfet_01v8     W=4   L=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* tail, 4 PB units for 10 uA
XMPT1 pre_source PB       pre_supply VDD sky130_fd_pr__pfet_01v8     W=2   L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMPT2 pre_source PB       pre_supply VDD sky130_fd_pr__pfet_01v8     W=2   L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMPT3 pre_source PB       pre_supply VDD sky130_fd_pr__pfet_01v8     W=2   L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMPT4 pre_source PB       pre_supply VDD sky130_fd_pr__pfet_01v8     W=2   L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* input pair, 1200 um2 each for 0.45 mV sigma
* The well is tied to VDD, not to the source. Body effect lifts the source by
* 0.1 to 0.2 V, which keeps the pair saturated at ff, 85 C with high sheet
* resistance.
XMP1  pre_outm   INP      pre_source VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=3    nf=20 ad=58.0  as=63.8  pd=405.8  ps=446.38
XMP2  pre_outp   INM      pre_source VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=3    nf=20 ad=58.0  as=63.8  pd=405.8  ps=446.38

* loads, 2 x 35 kohm per side into one shared NMOS diode
* The diode sets the common mode one NMOS Vgs up, so the latch pair below
* keeps its overdrive at ss, -40 C, where the bias current is lowest, while
* the pair above keeps its Vsd at ff, 85 C.
XRM1  pre_outm   pre_m1   VSS sky130_fd_pr__res_high_po w=0.69 l=74
XRM2  pre_m1     pre_cm   VSS sky130_fd_pr__res_high_po w=0.69 l=74
XRP1  pre_outp   pre_p1   VSS sky130_fd_pr__res_high_po w=0.69 l=74
XRP2  pre_p1     pre_cm   VSS sky130_fd_pr__res_high_po w=0.69 l=74
XMD   pre_cm     pre_cm   VSS        VSS sky130_fd_pr__nfet_01v8     W=64  L=1    nf=8  ad=9.28  as=11.6  pd=68.64  ps=85.8
* kickback hold, 0.46 pF each
* Without it each strobe pulls the outputs down by about 35 mV, which couples
* through the pair into REXT and VREF unequally and shifts the trip.
XCP   pre_outp   VSS      sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCM   pre_outm   VSS      sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire load
CWPP  pre_outp   VSS      5f
CWPM  pre_outm   VSS      5f

* ---------------------------------------------------------------- strobe gating

* clock = STROBE and TRIM
XMGN1 gate_mid   STROBE   VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMGN2 clock_b    TRIM     gate_mid   VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMGP1 clock_b    STROBE   VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMGP2 clock_b    TRIM     VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* clock driver, tail and four precharge gates
XMCN  clock      clock_b  VSS        VSS sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMCP  clock      clock_b  VDD        VDD sky130_fd_pr__pfet_01v8     W=4   L=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---------------------------------------------------------------- StrongARM latch

* tail
XMT   sa_tail    clock    VSS        VSS sky130_fd_pr__nfet_01v8     W=4   L=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* input pair, 4 um2 for 2.4 mV sigma before the preamplifier gain
XMN1  sa_xp      pre_outp sa_tail    VSS sky130_fd_pr__nfet_01v8     W=8   L=0.5  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XMN2  sa_xm      pre_outm sa_tail    VSS sky130_fd_pr__nfet_01v8     W=8   L=0.5  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16

* cross-coupled pairs, short for speed at ss
XMN3  sa_setb    sa_resetb sa_xp     VSS sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMN4  sa_resetb  sa_setb  sa_xm      VSS sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMP3  sa_setb    sa_resetb VDD       VDD sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMP4  sa_resetb  sa_setb  VDD        VDD sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* precharge
XMR1  sa_setb    clock    VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMR2  sa_resetb  clock    VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMR3  sa_xp      clock    VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMR4  sa_xm      clock    VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* wire load
CWS   sa_setb    VSS      2f
CWR   sa_resetb  VSS      2f

* ---------------------------------------------------------------- output latch

* output isolation
* Each latch output drives one equal inverter, so its load does not depend
* on the state held in the SR latch.
XMIN1 set        sa_setb  VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMIP1 set        sa_setb  VDD        VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMIN2 reset      sa_resetb VSS       VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMIP2 reset      sa_resetb VDD       VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* latch_qb = nor(set, latch_q), third input tied off to match the reset side
XMLN1 latch_qb   set      VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN2 latch_qb   latch_q  VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN6 latch_qb   VSS      VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP6 set_mid1   set      VDD        VDD sky130_fd_pr__pfet_01v8     W=3   L=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XMLP7 set_mid2   latch_q  set_mid1   VDD sky130_fd_pr__pfet_01v8     W=3   L=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XMLP8 latch_qb   VSS      set_mid2   VDD sky130_fd_pr__pfet_01v8     W=3   L=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58

* latch_q = nor(reset, latch_qb, TRIMB), cleared while TRIM is low
XMLN3 latch_q    reset    VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN4 latch_q    latch_qb VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN5 latch_q    TRIMB    VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP3 reset_mid1 reset    VDD        VDD sky130_fd_pr__pfet_01v8     W=3   L=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XMLP4 reset_mid2 latch_qb reset_mid1 VDD sky130_fd_pr__pfet_01v8     W=3   L=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XMLP5 latch_q    TRIMB    reset_mid2 VDD sky130_fd_pr__pfet_01v8     W=3   L=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58

* output buffer
XMBN1 out_b      latch_q  VSS        VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMBP1 out_b      latch_q  VDD        VDD sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBN2 OUT        out_b    VSS        VSS sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMBP2 OUT        out_b    VDD        VDD sky130_fd_pr__pfet_01v8     W=4   L=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* wire load
CWO   OUT        VSS      5f

.ends strongarm
