* ----------------------------------------------------------------------------
* core.spice  timing capacitors, steering, SR latch and clock buffer
* ----------------------------------------------------------------------------

.subckt core VDD VSS RUN RUNB ICHG C1 C2 TRIP1 TRIP2 CLK EN ENQ side=47.4

* timing capacitors, 4.5 pF each at the default side; the top cell sets its own
XCT1 C1 VSS sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XCT2 C2 VSS sky130_fd_pr__cap_mim_m3_1 W={side} L={side}

* steering switches
* The well is tied to ICHG so that the switch needs no body-effect headroom
* and ICHG settles one lvt Vsg above the capacitor, inside the mirror's compliance.
XS1 C1 G1 ICHG ICHG sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XS2 C2 G2 ICHG ICHG sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* reset switches, about 150 ohm
XR1 C1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XR2 C2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ---------------------------------------------------------------- input inverters
XT1N T1B  TRIP1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P T1B  TRIP1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2N T2B  TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P T2B  TRIP2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENN ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- set and reset
* Each input is taken only from the comparator of the capacitor being charged,
* so a trip of the capacitor held in reset is ignored.
* S = TRIP1 and not D1 and EN
XSN1 S    T1B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 S    D1    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3 S    ENB   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 SA   T1B   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSP2 SB   D1    SA  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSP3 S    ENB   SB  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* R = TRIP2 and not D2
XRN1 R    T2B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 R    D2    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1 RA   T2B   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2 R    D2    RA  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- latch
* Q = NOR(R, RUNB, QB), QB = NOR(S, Q)
* R and RUNB act on Q directly, so reset wins when both inputs are high.
XQN1 Q    R     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN2 Q    RUNB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN3 Q    QB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP1 QA   R     VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQP2 QC   RUNB  QA  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQP3 Q    QB    QC  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XBN1 QB   S     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 QB   Q     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP1 QD   S     VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP2 QB   Q     QD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- reset drivers
* D1 = Q or RUNB or H1 with H1 = TRIP1 and D1, and D2 alike from QB and TRIP2.
* A capacitor stays in reset while its comparator still reads it above VTH,
* so it is released only from 0 V, whatever state it was left in.
XH1N1 H1   T1B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1N2 H1   D1B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1P1 H1A  T1B   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH1P2 H1   D1B   H1A VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE1N1 D1B  Q     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1N2 D1B  RUNB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1N3 D1B  H1    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1P1 E1A  Q     VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XE1P2 E1B  RUNB  E1A VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XE1P3 D1B  H1    E1B VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD1N  D1   D1B   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P  D1   D1B   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XH2N1 H2   T2B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2N2 H2   D2B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2P1 H2A  T2B   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2P2 H2   D2B   H2A VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE2N1 D2B  QB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2N2 D2B  RUNB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2N3 D2B  H2    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2P1 E2A  QB    VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XE2P2 E2B  RUNB  E2A VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XE2P3 D2B  H2    E2B VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD2N  D2   D2B   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P  D2   D2B   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- steering drivers
* G1 follows Q and G2 follows QB
XG1N G1   QB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1P G1   QB    VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG2N G2   Q     VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2P G2   Q     VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---------------------------------------------------------------- enable
* ENQ = EN or Q feeds the controller's EN input. With Q high the macro runs
* on to the end of the high phase, and S is gated by EN, so a disable ends
* with CLK low and never cuts a phase short.
XNQN1 ENQB EN   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN2 ENQB Q    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP1 NQA  EN   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQP2 ENQB Q    NQA VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQ2N ENQ  ENQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQ2P ENQ  ENQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- clock buffer, 50 fF load
XK1N CKB  Q     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P CKB  Q     VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2N CLK  CKB   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2P CLK  CKB   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- wire load estimates
CWC1 C1   VSS 5f
CWC2 C2   VSS 5f
CWI  ICHG VSS 5f
CWQ  Q    VSS 2f
CWQB QB   VSS 2f
CWG1 G1   VSS 2f
CWG2 G2   VSS 2f
CWD1 D1   VSS 3f
CWD2 D2   VSS 3f
CWK  CLK  VSS 3f
CWE  ENQ  VSS 3f

.ends core
