===========================================
Threshold divider and ptat, design failures
===========================================

1 Design
========

The threshold is VTH = a VREF - Vc. The divider is 80 res_high_po units of
2.85 um by 4.0 um, 23 of them below the tap, so a = 0.2875 is a unit count
of one material. The ptat block is a weak-inversion beta multiplier (nfet_01v8
pair of ratio 8, body at VSS) whose degeneration resistor is 73 of the same
units, so I Rp = VT ln 8. Its sink, twice the reference device, pulls from a
node ten units above the tap, which gives Vc = 2 I times the divider's
resistance seen at the tap, a ratio of unit counts times VT ln 8. The figures
of the block are in the ptat sweep of the block sweeps record (make
ptat-sweep).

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
