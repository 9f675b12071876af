===========================================
Threshold divider and ptat, design failures
===========================================

1 Design
========

The threshold is VTH = a VREF - Vc. The divider is 166 res_high_po units of
2.85 um by 4.0 um (598.8 ohm each at tt, 27 C), 130 of them below the tap, so
a = 130/166 = 0.7831 is a unit count of one material. Its Thevenin resistance
at the tap is 28.19 units (16.9 kohm, 17.2 kohm with the 500 ohm of the
VREF source). The ptat block is a weak-inversion beta multiplier (nfet_01v8
pair of ratio 5, body at VSS) whose degeneration resistor Rp is 22 of the
same units, so Vc = I Rth follows VT ln 5 times a ratio of unit counts. Its
sink, of the reference device's size and not cascoded, reaches the tap
through two units of the divider (the SINK pin), which cost it 5 mV of its
0.39 V of Vds and do not change Vc. Ten MIM units of 30 um by 30 um
(18.3 pF at tt) filter the tap. The unit counts are set in
scripts/gen_divider.py. Sections 2.1 to 2.6 record the revision 3 block,
whose tap sat at 150 mV, and section 3 this one.

2 Failures and fixes
====================

2.1 Two-material divider followed the sheet ratio
-------------------------------------------------

The first divider set a with a res_generic_po leg over a res_high_po leg, so
that a fell with temperature and flattened the bank's coefficient. Its ratio
followed the ratio of the two sheets, which no trim sees, and with the
res_high_po sheet alone at 0.856 and 1.135 of typical the trimmed macro ran at
4.456 and 3.654 MHz (crossed bench, tt, 27 C). Both legs are now res_high_po
units of one width and the correction comes from Vc. The crossed bench at tt
now gives 4.197 to 4.209 MHz over its four cases, before the capacitor was
re-centred.

2.2 ptat start-up overshoot broke the supply row
------------------------------------------------

With the first start-up device (XMST W = 1 um, L = 1 um) the supply bench at
tt gave a change of 1.22 to 1.33%, over the 1% row, with the 1.8 V window
faster than both others. In a 13 us run at code 0 and a fixed 1.8 V the frequency was
4.57 MHz from 1 to 2 us, 3.37 MHz from 3 to 4 us and 3.31 MHz from 6 us on,
with Vc at 60, 30 and 27.2 mV. XMST pulled PG to VSS, the mirror drove NG
about 60 mV past its operating point, and the loop then took about 6 us to
pull the 37 pF of gate on NG back, because the pair and the sink are large
for matching. The block bench had hidden it, because its settling time was
the last crossing of 99% of the final value, which an approach from above
never makes.

A sense node precharged high while the block is off removed the delay of
the kick but not the overshoot (Vc peaked at 98 mV at ss, 1.62 V, 85 C), and
was not kept. XMST is now W = 0.7 um, L = 8 um, so that it kicks NG with a
few uA. At 1.62 V NG now approaches its operating point from below, but Vc
takes up to 8.4 us to come within 1%, and at 1.98 V the kick still carries Vc
up to 158% over its final value, because the drive of XMST follows the
supply. The block bench now takes the settling time from the last time Vc
leaves a 1% band and prints the overshoot, and the frequency benches take
their figures from 6 us after enable. A start-up whose kick does not follow
the supply is still to be designed, and the start-up budget of 0.5 us for
ptat is listed as unmet. The figures are in the ptat sweep of the block
sweeps record.

2.3 Time constant of the loop
-----------------------------

Near its operating point NG is driven by XMN1's transconductance less the
loop's own positive feedback, whose gain is about a third, and PG adds its delay
to NG's gate. In the first cut NG sees 42 kohm at DC and its impedance falls
by 3 dB at 170 kHz, so its time constant is 0.93 us. A 10 ns current pulse
into NG decays with 0.80 us at tt, 27 C. Vc must come within 1% from about
two thirds of its current even after an ideal kick, which takes 3.5 time
constants, so the budget of 0.5 us needs about 0.14 us.

With the pair in weak inversion the time constant is the gate capacitance
over the current, and Vc's sigma squared goes as one over the gate area, so
their product goes as one over the current. The sigma limit allows 2.5 times
less gate area than the first cut and the supply limit twice the current,
which gives 0.16 us at best with no margin left on either. The budget of
0.5 us is therefore out of reach of this circuit within these limits, and the
attempts below aim at 1.5 us at every corner and supply. Each was run on the
ptat block bench at the 27 cases (tt, ss and ff, 1.62, 1.8 and 1.98 V, -40,
27 and 85 C), and its sigma from 40 tt_mm samples at 1.8 V and 27 C (seeds 1
to 40). Those of the first two attempts ran on a copy of the bench without
its transient and with the devices in another order, so their draws differ
from those of make ptat-sweep.

2.4 Twice the current with the first start-up
---------------------------------------------

Rp was cut from 73 to 37 units, so the loop carries 3.2 uA a side. The pair
and the sink went from L = 6 um to 3 um at W/L 20, the sink became one XMN1,
the mirror went from L = 20 um to 10 um and the cascodes doubled in width.
NG then sees 21 kohm and about 8 pF, and its time constant fell to 0.24 us.
The start-up was the one of section 2.2. Vc came within 1% 1.21 to 3.56 us
after RUN rose and overshot by up to 57% at ss, 1.98 V, -40 C, because the
kick through PG still followed the supply. Vc at tt, 1.8 V, 27 C was
26.35 mV, 1.2% under the first cut, and its ratio of drift to level rose by
1.8%, so no width of the sink could hold both within 1%. The sigma was 1.56%.
It was not kept.

2.5 A kick into NG and PG through a two-way bridge
--------------------------------------------------

On the sizing of section 2.4, XMK drove NG from VDD and an NMOS bridge moved
charge from PG into NG while a sense node was high. The sense node was pulled
up by 0.1 of the mirror current, and by a follower while NG was below a trip
level, and pulled down by 0.75 of XMN1's current. PG was no longer pulled to
VDD while off. Vc came within 1% after 1.30 to 2.98 us and reached 99% of its
value 5.38 to 11.89 us into the supply ramp. The bridge held PG at NG's
level, which is below PG's operating point at 1.98 V, and Vc overshot by up
to 19.3% (ff, 1.98 V, -40 C). At 1.62 V PG settles below NG, and only a sense
ratio of 7.5 kept the bridge from holding the loop at PG = NG. The kick then
ended at a low current, which gave the 2.98 us at ss, 1.62 V, -40 C. Vc and
its drift were those of section 2.4, and the sigma was 1.27%. It was not
kept.

2.6 One-way bridge, kick ended at two thirds of the current
-----------------------------------------------------------

The pair and the sink are now W = 52.5 um, L = 3.5 um (W/L 15), which brought
the ratio of drift to level back to the first cut's, and the sink is 0.5%
wider than XMN1 to centre Vc. A native diode (nfet_03v3_nvt) in the bridge
blocks the path from NG to PG. The sense node compares 0.1 of the mirror
current with 0.2 of XMN1's, so once PG has settled the kick ends when XMN2
carries less than twice XMN1's current, at two thirds of the final current
at every corner. A weak bridge and a long XMK keep the overshoot after RUN
under 3% at 1.98 V. While NG is low a PMOS holds sense at VDD, because an
NMOS follower in its place left sense two thresholds under VDD on the supply
ramp and the ramped copy did not start at ss, 1.62 V, -40 C. NG's time
constant is 0.25 us at tt, 27 C and 0.27 us at ss, 1.62 V, -40 C.

The figures of the first cut and of the three attempts are given below. The
first cut's and this attempt's come from make ptat-sweep, the others from
the runs of section 2.3.

==============================  ============  ============  ============  ============
Figure                          First cut     Section 2.4   Section 2.5   Section 2.6
==============================  ============  ============  ============  ============
Vc within 1% after RUN (us)     3.04 - 8.42   1.21 - 3.56   1.30 - 2.98   1.43 - 2.35
overshoot after RUN (%)         158           57.4          19.3          2.15
Vc at 99% on the ramp (us)      5.22 - 12.80  4.85 - 7.69   5.38 - 11.89  4.75 - 7.53
overshoot on the ramp (%)       159           22.1          0.0           5.54
Vc at tt, 1.8 V, 27 C (mV)      26.677        26.354        26.355        26.634
Vc from -40 to 85 C (mV)        9.864         9.896         9.925         9.880
Vc sigma, 40 samples (%)        0.943         1.56          1.27          1.454
sink Vds at 85 C (VT)           6.46 - 6.48   6.46 - 6.50   6.46 - 6.50   6.44 - 6.49
ptat supply current (uA)        2.46 - 4.78   4.69 - 9.01   5.01 - 9.60   5.07 - 9.69
==============================  ============  ============  ============  ============

Section 2.6 is kept. Vc at tt, 1.8 V, 27 C is 0.16% under the first cut and
its change from -40 to 85 C 0.16% over it. The sink's current, and with it
the load on VREF, is unchanged (3.3 uA). The sigma is within its 1.5% limit
with little margin, and the same sizing gave 1.01% on the other 40 draws,
so a 40-sample figure moves by about 0.2% with the draw. The start-up budget
of 0.5 us is still not met. The slowest case is ss, 1.62 V, -40 C, where PG
must fall below NG after the bridge has stopped. The bench's restart follows
2 us with RUN low. With RUN low for 30 us, PG drifts nearer VDD, and Vc came
within 1% after 2.06 us at tt, 1.8 V, 27 C and 2.77 us at ss, 1.62 V, -40 C,
with no overshoot.

3 Revision 4, tap at 0.4 V
==========================

The tap moved from 150 mV to about 0.4 V (the architecture, sections 3 and
5.5), with a = 0.78, Rth about 17 kohm and a 4 uA sink at the tap itself.
Each attempt below was run at tt, 1.8 V, 27 C on the ptat block bench, and
the kept design on make ptat-sweep and make divider-corners.

3.1 Rp sized by VT ln K gave 5.6 uA
-----------------------------------

With the revision 3 pair (K = 8, W/L 15) and Rp cut to 22 units (13.2 kohm),
the loop carried 5.56 uA and Vc was 98.1 mV. I Rp was 73 mV against
VT ln 8 = 53.8 mV. Widening the pair to W/L 50 and 200 left I Rp at 69.6 and
66.8 mV, so the excess is not from moderate inversion. The kit's subthreshold
slope and body coefficient do not cancel exactly, and with the body at VSS
I Rp comes out 1.28 to 1.35 times VT ln K from -40 to 85 C. The pair is now
K = 5 (W = 120 um, L = 2.5 um, W/L 48), which gives 4.06 uA on 22 units and
a Vc close to PTAT (54.7, 69.5 and 82.9 mV at -40, 27 and 85 C). The ratio 5
also takes three units of gate off NG, which shortens the start-up.

3.2 Native cascodes left XMC2 in triode
---------------------------------------

Native cascodes (nfet_03v3_nvt) were put in place of the lvt ones, so that
XMN1 runs at about 0.5 V of Vds like the sink's 0.39 V, and the two no longer
differ by the weak-inversion Vds term, which moves with temperature. With the
pfet_01v8 mirror PG settled at 0.52 V at tt, 1.8 V, 27 C, against 0.52 V on
D2, so XMC2 had no Vds and the supply reached XMN2. The mirror is now
pfet_01v8_lvt, and PG sits at 1.02 V.

3.3 VTH noise over its budget
-----------------------------

With six filter units (11.0 pF) VTH noise was 60.0 uV rms from 1 Hz to
10 GHz at tt, 27 C, against about 33 uV. The divider alone gives 19.4 uV,
the kT/C of 11.0 pF, so the poly resistors do make noise. The split by device
(18 filter units) is led by XMN1 (22.5 uV channel noise and 17.0 uV flicker)
and the sink (16.9 and 10.7 uV), both in weak inversion at 4 uA, with XMN1's
share raised by the loop's own positive feedback. The mirror gives 10 uV,
XMN2 8.5 uV and Rp 9.4 uV.

The filter capacitor trades against the start-up. The tap's time constant
is Rth C, and Vc must still come within 1% after RUN rises.

====================================  ==========  ==========  ================
Attempt (tt, 1.8 V, 27 C)             VTH noise   Vc in 1%    slowest Vc in 1%
====================================  ==========  ==========  ================
6 units (11.0 pF)                     60.0 uV     1.21 us
6 units, mirror W 10 um L 20 um       56.1 uV     1.87 us
12 units, mirror W 10 um L 20 um      45.4 uV     2.37 us
18 units, mirror W 10 um L 20 um      40.1 uV     3.05 us
10 units (18.3 pF), kept              51.2 uV     1.61 us     2.33 us (ss)
====================================  ==========  ==========  ================

Above about 30 uV the noise no longer falls as 1/C, because the flicker of
XMN1 and the sink lies below the tap's corner. The longer mirror took 3 uV
off and added 0.5 us, so it was not kept. The budget of about 33 uV is not
met after these attempts. The best figure within the start-up budget of
2.5 us is 51.2 uV at tt, 27 C (42.9 to 58.8 uV over the 27 cases). Reaching
33 uV needs less noise current at the tap, which in weak inversion at a
fixed Vc and Rth means a filter with about 0.55 us of time constant, or a
filter that is bypassed while ptat starts.

3.4 Figures of the kept design
------------------------------

The figures below come from make ptat-sweep (27 cases of corner, supply and
temperature, and 40 tt_mm samples at 1.8 V, 27 C, seeds 1 to 40) and make
divider-corners.

=====================================  =============================
Figure                                 Value
=====================================  =============================
a (divider corners)                    0.783133 (130.0001 units)
Rth at 27 C, tt / ss / ff (kohm)       17.19 / 19.41 / 14.82
filter, tt / ss / ff (pF)              18.28 / 20.50 / 16.17
divider noise alone, tt, 27 C (uV)     15.08 (kT/C 15.06)
Vc at tt, 1.8 V, 27 C (mV)             69.47 (x = 0.175)
Vc over process (%)                    -1.13 to +1.37
Vc over supply (%)                     -0.71 to +0.60
Vc sigma, 40 samples (%)               1.30
Vc within 1% after RUN (us)            0.98 to 2.33
overshoot after RUN (%)                0.0
Vc at 99% on the 5 us ramp (us)        4.55 to 6.92
overshoot on the ramp (%)              1.8
sink Vds at 85 C (VT)                  12.17 to 12.28
ptat supply current (uA)               6.38 to 12.46 (9.08 at tt)
VREF current, divider and sink (uA)    7.68 to 11.18
VTH noise, 1 Hz to 10 GHz (uV)         42.9 to 58.8 (51.2 at tt)
=====================================  =============================
