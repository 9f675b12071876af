===============================
COMREL block sweeps, recorded
===============================

1 Runs
======

The sweeps below run outside CI as make targets, on the schematics, with the
kit's model library and the corner's passive parameters. Each table was typed
from the CSV that the target wrote on 2026-12-25, failures included. A target
that is run again rewrites ``build/sweeps/NAME.csv``; the tables here change
only when they are typed again.

2 Comparator delay and trip (make comp-sweep)
=============================================

The comparator runs in the oscillator loop of benches/blocks/comp_td.sp. It is
biased by the bias block, its input is charged by the mirror's current into
the core's capacitor, and VTH comes from the divider with its ptat sink. td
runs from C1 crossing the live VTH to TRIP1 at half supply, and td_loop on to
the core's reset driver. The trip is taken by a third copy on a slow
0.02 mV/ns ramp, and idd is the comparator's mean supply current over one
period. The budget is 6 ns for td_loop and 0.35 ns of td movement over
supply. The bench's core has its default side of 36.5 um (2.7 pF), 4% under
the top cell's. The table below is from the comparator of the first cut,
which is the one kept (the oscillator core design notes, section 3).

========  ======  ======  =====  =======  ======  =======
Corner    VDD     Temp    td     td_loop  trip    idd
          (V)     (C)     (ns)   (ns)     (mV)    (uA)
========  ======  ======  =====  =======  ======  =======
tt        1.62    -40     6.99   7.39      -0.09     32.3
tt        1.62    27      6.58   6.95      -0.17     39.3
tt        1.62    85      6.07   6.43      -0.49     42.8
tt        1.80    -40     6.90   7.19       0.11     33.9
tt        1.80    27      6.43   6.74      -0.14     40.9
tt        1.80    85      5.95   6.24      -0.51     44.3
tt        1.98    -40     6.84   7.06       0.11     34.9
tt        1.98    27      6.19   6.38      -0.14     42.1
tt        1.98    85      5.78   6.00      -0.53     45.6
ss        1.62    -40     8.37   8.88      -0.14     27.8
ss        1.62    27      7.87   8.31      -0.19     33.7
ss        1.62    85      7.44   7.87      -0.39     36.5
ss        1.80    -40     8.20   8.57       0.01     29.0
ss        1.80    27      7.67   8.05      -0.17     34.9
ss        1.80    85      7.26   7.72      -0.39     37.7
ss        1.98    -40     8.02   8.32       0.01     29.9
ss        1.98    27      7.43   7.74      -0.17     35.9
ss        1.98    85      7.09   7.47      -0.41     38.7
ff        1.62    -40     5.71   6.02      -0.13     39.2
ff        1.62    27      5.21   5.49      -0.30     48.0
ff        1.62    85      4.56   4.89      -0.80     52.5
ff        1.80    -40     5.56   5.77       0.14     41.5
ff        1.80    27      5.03   5.23      -0.22     50.5
ff        1.80    85      4.30   4.64      -0.85     54.7
ff        1.98    -40     5.41   5.58       0.14     42.9
ff        1.98    27      4.91   5.10      -0.25     52.0
ff        1.98    85      4.03   4.21      -0.95     56.5
========  ======  ======  =====  =======  ======  =======

td_loop is 4.22 to 8.88 ns and over 6 ns in 18 of the 27 cases (all of ss,
eight of tt and one of ff), which is listed in signoff/pending. td moves at
most 0.53 ns from 1.62 to 1.98 V (ff, 85 C), and it is over its 0.35 ns
budget there and at tt and ss, 27 C (0.39 and 0.44 ns). The static trip stays within -0.95 to +0.14 mV.

3 Divider ratio (make divider-corners)
======================================

The ratio a = VTH/VREF of the divider alone, with its ptat sink open and
VREF = 0.600 V through 500 ohm, is given below. Both legs are units of one
res_high_po width, so a must equal the unit count 23/80 = 0.2875 at every
corner and temperature.

========  =========  =========  =========
Corner    -40 C      27 C       85 C
========  =========  =========  =========
tt        0.2875     0.2875     0.2875
ss        0.2875     0.2875     0.2875
ff        0.2875     0.2875     0.2875
========  =========  =========  =========

Every case gives 23.0 units to four figures.

4 Trim with REXT open and shorted (make trim-rext)
==================================================

The whole macro is trimmed at tt, 1.8 V, 27 C with the synthesized
controller. With REXT open the search ends at code 0, and with REXT shorted
to VSS at code 127, and TRIM_FAIL is high in both cases.

5 Bank steps at the poly CD extremes (make match-steps)
=======================================================

The largest step of the bank resistance between neighbouring codes is 0.325%
at ss and 0.325% at ff, both at code 0, where one LSB is largest. No code
leaves a gap wider than one LSB.

6 Threshold correction (make ptat-sweep)
========================================

The ptat block sinks its current from the divider, with VREF = 0.600 V
through 500 ohm, as in the macro. Vc = a VREF - VTH is taken from two
operating points, one with ptat on and one with it off. The sink's Vds is
the voltage of its drain node, ten units above the tap. A transient starts a
second copy on a 5 us supply ramp with RUN tied to its supply, and takes RUN
of the first copy low from 20 to 22 us. Its settling time is the last time
that Vc leaves a 1% band about the ramped copy's settled value. The limits are
a sink Vds of at least 4.5 VT at 85 C, Vc within 3% of its value at tt over
process, within 1.5% of its 1.8 V value over supply, a sigma under 1.5%, and
a start-up of 0.5 us. The table below gives the extremes of the 27 cases
(three corners, three supplies, three temperatures).

==============================  ===================  ==============================
Figure                          Range                Cases of the ends
==============================  ===================  ==============================
Vc at 27 C                      26.48 to 26.91 mV    tt 1.62 V, ss 1.98 V
Vc at -40 C                     21.31 to 21.79 mV    ss 1.62 V, ff 1.98 V
Vc at 85 C                      31.02 to 31.73 mV    ff 1.62 V, ss 1.98 V
Vc against tt, process          -0.67% to +0.42%     ff 85 C 1.98 V, ss 85 C 1.98 V
Vc against 1.8 V, supply        -0.96% to +0.93%     ss -40 C 1.62 V and 1.98 V
sink Vds                        6.46 to 10.67 VT     ff 85 C 1.98 V, ss -40 C 1.62 V
VREF load (divider and sink)    12.04 to 16.03 uA    ss 85 C 1.62 V, ff -40 C 1.98 V
ptat supply current             2.46 to 4.78 uA      ss -40 C 1.62 V, ff 85 C 1.98 V
Vc within 1% after RUN rises    3.04 to 8.42 us      tt 85 C 1.98 V, ss 85 C 1.62 V
Vc overshoot after RUN rises    0 to 158%            1.62 V cases, ss -40 C 1.98 V
Vc reaches 99%, from the ramp   5.22 to 12.80 us     ff -40 C 1.98 V, ss 85 C 1.62 V
Vc overshoot on the ramp        0 to 159%            1.62 V cases, ss -40 C 1.98 V
==============================  ===================  ==============================

The 40 samples of tt_mm at 1.8 V and 27 C (seeds 1 to 40) give Vc a mean of
26.65 mV and a sigma of 0.943%. Every static limit is met. Vc rises 46% from
-40 C to 85 C while absolute temperature rises 54%, and x = Vc/VTH is about
0.18 at 27 C. The start-up is not. At 1.62 V the kick is weak and Vc creeps
up from below for up to 8.4 us, and at 1.98 V it overshoots by up to 158%
before it settles, because the start-up device's drive follows the supply.
The frequency benches take their figures from 6 us after enable, and the
start-up budget is listed as unmet in signoff/pending.

7 Crossings of the ranges (make crossings)
=========================================

Each block's shortest bench, and the freq bench of the whole macro, runs
once at four crossings that the corners leave out. Each case is named by its
transistor corner, supply, temperature and resistor and capacitor corner, as
given below.

==================  ===========  ======  ======  =================
Case                Transistors  VDD     Temp    Resistor and cap
==================  ===========  ======  ======  =================
ss_cold_low         ss           1.62 V  -40 C   high (ss)
ff_hot_low          ff           1.62 V  85 C    low (ff)
ss_passives_low     ss           1.62 V  -40 C   low (ff)
ff_passives_high    ff           1.98 V  85 C    high (ss)
==================  ===========  ======  ======  =================

The freq bench trims at 27 C and 1.8 V and then runs the code found at both
supply and temperature ends with each MIM redrawn to its typical capacitance.
The capacitor side was 37.25 um in these runs, 0.27% over the final top
cell's, which lowers each frequency by about 0.5%. The main figures of each
case are given below (schematic level, build/sweeps/crossings.csv).

====================================  ============  ============  ===============  ================
Figure                                ss_cold_low   ff_hot_low    ss_passives_low  ff_passives_high
====================================  ============  ============  ===============  ================
OTA phase margin, worst (deg)         72.5          62.2          74.6             65.9
OTA tail above saturation (V)         0.166         0.385         0.103            0.832
OTA pair above saturation (V)         0.524         0.187         0.514            0.204
mirror source margin (mV)             41.3          168.0         34.6             244.7
mirror cascode margin (mV)            239.2         27.9          159.4            399.6
bank largest and smallest step (%)    0.325, 0.230  0.324, 0.230  0.325, 0.230     0.325, 0.230
StrongARM delay, fall and rise (ns)   2.33, 2.56    1.80, 1.92    114.6, 115.6     0.52, 0.60
comparator td_loop (ns)               8.88          4.90          6.23             6.14
Vc (mV)                               21.31         31.02         21.65            31.03
ptat sink Vds (mV)                    214.4         199.7         213.1            200.5
Vc overshoot after RUN (%)            none          none          none             46.5
Vc within 1% after RUN (us)           6.65          7.06          6.89             4.72
trim code at 27 C, 1.8 V              103           20            0                127
frequency, four ends (MHz)            3.910-3.979   3.955-3.987   3.923-4.013      3.902-3.943
====================================  ============  ============  ===============  ================

Every block works at every crossing and every frequency is within 3.72 to
4.28 MHz. Three findings are listed in signoff/pending. The trim ends on a
rail at two crossings (code 0 with ss transistors and low resistors, code
127 with ff transistors and high resistors), where TRIM_FAIL would be raised
although the frequency is in range. The StrongARM takes 115 ns to decide at
ss_passives_low, against about 2 ns elsewhere, which still fits in half a
TRIM_CLK period. ptat's Vc overshoots by 46% at ff_passives_high before it
settles. The OTA tail margin of 0.103 V at ss_passives_low is the lowest
found and is part of the OTA headroom item of the pending list.

8 Start-up from a slow supply ramp (make slow-ramp)
===================================================

The whole macro, with its controller, runs at ss and -40 C with the supply
ramped from 0 to 1.62 V in 100 us and EN tied to the supply, at code 64, with
the kit's ss resistor and capacitor corner. The first full-swing cycle ends
at 90.0 us, within 1 ns of the supply reaching 90% of its final value, and the
frequency from 103 to 110 us is 3.256 MHz (the capacitors are not redrawn to
their typical value in this run). The bias and ptat start-up on a slow ramp
is met.
