===============================
COMREL block sweeps, recorded
===============================

1 Runs
======

The sweeps below run outside CI as make targets, on the schematics, with the
kit's model library and the corner's passive parameters. Each table was typed
from the CSV that the target wrote, failures included, and each section names
the day of that run and whether it was made on revision 4 of the design (the
0.4 V threshold). A target that is run again rewrites
``build/sweeps/NAME.csv``; the tables here change only when they are typed
again.

2 Comparator delay and trip (make comp-sweep)
=============================================

The comparator runs in the oscillator loop of benches/blocks/comp_td.sp. It is
biased by the bias block, its input is charged by the mirror's caps units at
code 64 into the core's capacitor (side 45.71 um, about 15 uA and 3.3 mV/ns),
and VTH comes from the divider with its ptat sink. td runs from C1 crossing
the live VTH to TRIP1 at half supply, and td_loop on to the core's reset
driver. The trip is taken by a third copy on a slow 0.02 mV/ns ramp about
0.40 V, the kick is the step of VTH at the crossing, and idd is the
comparator's mean supply current over one period. The budget is 6 ns for
td_loop and 0.35 ns of td_loop movement from 1.62 to 1.98 V. The table below
was typed from the CSV that make comp-sweep wrote on 2026-12-26 for revision
4, with the comparator kept (attempt 8 of the oscillator core design notes,
section 5, with its second pair's well on VDD as in section 5.12).

========  ======  ======  =====  =======  ======  ======  =======
Corner    VDD     Temp    td     td_loop  trip    kick    idd
          (V)     (C)     (ns)   (ns)     (mV)    (mV)    (uA)
========  ======  ======  =====  =======  ======  ======  =======
tt        1.62    -40     5.97   6.93     -0.20    0.23     21.4
tt        1.62    27      6.23   7.14     -0.43    0.40     26.6
tt        1.62    85      6.33   7.18     -0.75    0.56     29.8
tt        1.80    -40     5.75   6.40     -0.16    0.22     22.1
tt        1.80    27      6.03   6.67     -0.32    0.39     27.3
tt        1.80    85      6.16   6.86     -0.55    0.54     30.7
tt        1.98    -40     5.56   6.11     -0.13    0.21     22.7
tt        1.98    27      5.87   6.49     -0.26    0.37     28.0
tt        1.98    85      6.02   6.58     -0.43    0.53     31.3
ss        1.62    -40     6.95   8.14     -0.13    0.18     18.4
ss        1.62    27      7.20   8.33     -0.29    0.31     22.8
ss        1.62    85      7.43   8.47     -0.46    0.44     25.6
ss        1.80    -40     6.69   7.58     -0.11    0.17     19.0
ss        1.80    27      6.96   7.89     -0.24    0.30     23.5
ss        1.80    85      7.22   8.12     -0.36    0.43     26.3
ss        1.98    -40     6.47   7.15     -0.09    0.17     19.5
ss        1.98    27      6.78   7.50     -0.20    0.29     24.0
ss        1.98    85      7.04   7.79     -0.30    0.42     26.8
ff        1.62    -40     5.05   5.79     -0.35    0.31     26.2
ff        1.62    27      5.23   5.84     -0.71    0.53     32.6
ff        1.62    85      5.03   5.72     -1.54    0.72     36.6
ff        1.80    -40     4.86   5.41     -0.25    0.30     27.1
ff        1.80    27      5.07   5.63     -0.51    0.52     33.7
ff        1.80    85      4.97   5.46     -1.06    0.71     37.7
ff        1.98    -40     4.69   5.14     -0.20    0.29     27.8
ff        1.98    27      4.94   5.37     -0.39    0.50     34.5
ff        1.98    85      4.89   5.41     -0.79    0.69     38.6
========  ======  ======  =====  =======  ======  ======  =======

td_loop is 5.14 to 8.47 ns and over 6 ns in 18 of the 27 cases (every tt
and ss case), which is listed in signoff/pending with the attempts. From
1.62 to 1.98 V it moves by -0.99 to -0.32 ns, over its 0.35 ns budget at
every tt and ss temperature and at ff at -40 and 27 C. The static trip is
-1.54 to -0.09 mV, largest at ff, 1.62 V, 85 C, and the kick on VTH 0.17 to
0.72 mV a trip.

3 Divider ratio (make divider-corners)
======================================

The ratio a = VTH/VREF of the divider alone, with its ptat sink open and
VREF = 0.600 V through 500 ohm, is given below with the tap's Thevenin
resistance, the filter capacitance and the noise at the tap. Both legs are
units of one res_high_po width, so a must equal the unit count 130/166 =
0.78313 at every corner and temperature. The table was typed from the CSV
that make divider-corners wrote on 2026-12-26 for revision 4.

========  ======  ==========  ==========  ==========  ==========
Corner    Temp    a           Rth         Filter      Noise
          (C)                 (kohm)      (pF)        (uV rms)
========  ======  ==========  ==========  ==========  ==========
tt        -40     0.783133    16.80       18.28       13.29
tt        27      0.783133    17.19       18.28       15.08
tt        85      0.783133    17.65       18.28       16.47
ss        -40     0.783133    18.97       20.50       12.55
ss        27      0.783133    19.41       20.50       14.24
ss        85      0.783133    19.93       20.50       15.55
ff        -40     0.783133    14.49       16.17       14.13
ff        27      0.783133    14.82       16.17       16.03
ff        85      0.783133    15.21       16.17       17.51
========  ======  ==========  ==========  ==========  ==========

Every case gives 130.0 units to four figures. The noise is the divider's
own, which equals kT/C of its filter to within 0.2%, so the poly resistors
make noise in .noise.

4 Trim with REXT open and shorted (make trim-rext)
==================================================

The whole macro of revision 4 is trimmed at tt, 1.8 V, 27 C with the synthesized
controller. With REXT open the search ends at code 0, and with REXT shorted
to VSS at code 127, and TRIM_FAIL is high in both cases (make trim-rext,
2026-12-26).

5 Bank steps at the poly CD extremes (make match-steps)
=======================================================

The largest step of the bank resistance between neighbouring codes is
0.357% at ss and 0.356% at ff, both from code 0 to 1, where one LSB is
largest. The smallest is 0.246% at both, from code 126 to 127. No code
leaves a gap wider than one LSB. The target also gives the trim's reach at
code 0 (R0 against the 10.0 kohm external resistor) with ss transistors and
low resistors, where poly CD and the sheet both lower R0: +0.995%, against
about 0.81% that a bank error of 1% needs at the low end, so the reach holds
with a thin margin. With ss and ff whole it is +34.8% and +7.97%. The figures
were typed from the CSV that make match-steps wrote on 2026-12-26.

6 Threshold correction (make ptat-sweep)
========================================

The ptat block sinks its current at the divider tap, with VREF = 0.600 V
through 500 ohm, as in the macro. Vc = a VREF - VTH is taken from two
operating points, one with ptat on and one with it off. A transient starts a
second copy on a 5 us supply ramp with RUN tied to its supply, and takes RUN
of the first copy low and high again. The settling time is the last time
that Vc leaves a 1% band about its settled value. The limits are a sink Vds
of at least 4.5 VT at 85 C, Vc within 3% of its value at tt over process,
within 1.5% of its 1.8 V value over supply, and a sigma under 1.5%; the
start-up budget is 0.5 us, and the frequency windows of the benches need Vc
settled about 2.5 us after RUN rises. The table below gives the extremes of
the 27 cases (three corners, three supplies, three temperatures), typed from
the CSV that make ptat-sweep wrote on 2026-12-26 for revision 4.

==============================  ===================  ==============================
Figure                          Range                Cases of the ends
==============================  ===================  ==============================
Vc at 27 C                      68.39 to 70.53 mV    ss 1.62 V, ff 1.98 V
Vc at -40 C                     53.78 to 55.74 mV    ss 1.62 V, ff 1.98 V
Vc at 85 C                      81.72 to 83.99 mV    ss 1.62 V, ff 1.98 V
Vc against tt, process          -1.13% to +1.37%     ss -40 C 1.62 V, ff -40 C 1.62 V
Vc against 1.8 V, supply        -0.71% to +0.60%     ss -40 C 1.62 V and 1.98 V
sink Vds                        12.2 to 20.4 VT      ff 85 C 1.98 V, ss -40 C 1.62 V
VREF load (divider and sink)    7.68 to 11.18 uA     ss -40 C 1.62 V, ff 85 C 1.98 V
ptat supply current             6.38 to 12.46 uA     ss -40 C 1.62 V, ff 85 C 1.98 V
Vc within 1% after RUN rises    0.98 to 2.33 us      ff -40 C 1.98 V, ss -40 C 1.62 V
Vc overshoot after RUN rises    0 to 0.00002%        no overshoot
Vc within 1%, from the ramp     4.55 to 6.92 us      ff 85 C 1.98 V, ss -40 C 1.62 V
Vc overshoot on the ramp        0 to 1.31%           ff 85 C 1.98 V
VTH noise at the tap            42.9 to 58.8 uV rms  ss -40 C 1.62 V, ff 85 C 1.98 V
==============================  ===================  ==============================

The 40 samples of tt_mm at 1.8 V and 27 C (seeds 1 to 40) give Vc a mean of
69.60 mV and a sigma of 1.250%. Every static limit is met, and x = Vc/VTH is
0.175 at 27 C. Vc rises 52% from -40 C to 85 C while absolute temperature
rises 54%. The start-up budget of 0.5 us is not met (0.98 to 2.33 us), and
neither is the VTH noise of about 33 uV (42.9 to 58.8 uV), both listed in
signoff/pending with the attempts in the threshold design notes, section 3.

7 Crossings of the ranges (make crossings)
==========================================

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

The macro is trimmed at 27 C and 1.8 V as in the freq bench, and the code
found is run at 1.62 and 1.98 V and at -40, 27 and 85 C with each MIM redrawn
to its typical capacitance, so the drift against 27 C is given at each
supply. Each of its windows shows Vc settled. The main figures of each case
are given below (schematic level, typed from build/sweeps/crossings.csv,
which make crossings wrote on 2026-12-26 for revision 4 with the StrongARM
kept and the comparator's second pair on its well at VDD). The mirror's
margins are taken with the capacitor held at VTH + 30 mV through the core's
steering switch, and the comparator's second pair margin with both inputs
at 0.47 V, as in the comp bench.

====================================  ============  ============  ===============  ================
Figure                                ss_cold_low   ff_hot_low    ss_passives_low  ff_passives_high
====================================  ============  ============  ===============  ================
OTA phase margin, worst (deg)         72.7          62.3          74.8             66.1
OTA tail above saturation (V)         0.163         0.383         0.100            0.829
OTA pair above saturation (V)         0.526         0.189         0.517            0.206
mirror source margin (mV)             34.7          161.7         31.4             239.1
mirror cascode margin (mV)            264.9         23.5          190.9            395.3
ICHG with the cap at VTH + 30 mV (V)  0.737         0.491         0.756            0.478
bank largest and smallest step (%)    0.357, 0.246  0.356, 0.246  0.357, 0.246     0.356, 0.246
StrongARM delay, fall and rise (ns)   0.95, 1.17    0.56, 0.69    0.79, 1.01       0.54, 0.62
comparator td_loop (ns)               8.14          5.72          6.17             7.09
comparator static trip (mV)           -0.13         -1.54         -0.17            -0.87
comparator second pair margin (mV)    221.4         37.9          227.2            85.7
Vc (mV)                               53.78         83.31         54.41            83.64
ptat sink Vds (mV)                    409.3         376.3         407.6            377.0
Vc within 1% after RUN (us)           2.33          1.50          1.71             1.78
trim code at 27 C, 1.8 V              97            22            2                123
frequency, six runs (MHz)             3.919-3.967   3.993-4.033   3.957-4.008      3.948-3.990
drift at 1.62 V, -40 and 85 C (%)     -0.48, -0.18  -0.38, -0.46  -0.33, -0.60     -0.50, +0.16
drift at 1.98 V, -40 and 85 C (%)     -0.36, -0.24  -0.32, -0.39  -0.27, -0.53     -0.41, +0.03
====================================  ============  ============  ===============  ================

Every block works at every crossing, every frequency is within 3.72 to
4.28 MHz, every drift within -0.60 to +0.16% against the specification's
2.5%, and no trim ends on a rail. The comparator's second pair keeps
37.9 mV above saturation at ff_hot_low, its lowest (oscillator core design
notes, section 5.12). The OTA tail margin of
0.100 V at ss_passives_low is still the lowest found and stays in the
pending list with the OTA headroom item. The mirror's smallest margins are
23.5 mV (cascode, ff_hot_low) and 31.4 mV (source, ss_passives_low). The
StrongARM, with its revision 4 loads, decides in about 1 ns at every
crossing, against 115 ns at ss_passives_low before.

8 Start-up from a slow supply ramp (make slow-ramp)
===================================================

The whole macro, with its controller, runs at ss and -40 C with the supply
ramped from 0 to 1.62 V in 100 us and EN tied to the supply, at code 64, with
the kit's ss resistor and capacitor corner. The first full-swing cycle ends
at 90.0 us, within 1 ns of the supply reaching 90% of its final value, and the
frequency from 103 to 110 us is 3.256 MHz (the capacitors are not redrawn to
their typical value in this run). The bias and ptat start-up on a slow ramp
is met. This run was made on revision 3 (the 150 mV threshold) and was not
made again for revision 4.

9 Bias start-up (make bias-sweep)
=================================

The bias block of benches/blocks/bias.sp is loaded with kit devices of the
gate sizes that hang on PB and NB in the top cell, 34 PMOS units on PB and
13 NMOS units on NB (current loop design notes, section 2.10). One PB unit and
one NB unit are probes. Each settling time is the last time that the
probe's current enters a band of 10% or 1% about its value at the end of
the run. It is counted from ON and, for a second copy on a 5 us supply ramp
with ON tied to its supply, from the supply reaching 90% of its final
value. The budget is 0.5 us to 1% after ON and after the ramp. The table
below is from make bias-sweep on the kept bias (section 2.13 of those
notes), whose PB diode is three units. idd is the bias's own supply current.
The bias block is unchanged in revision 4, and this sweep was not run again,
so its gate loads are revision 3's.

========  ======  ======  =======  =======  ======  ======  ======  ======  ======  =======  =======
Corner    VDD     Temp    PB unit  NB unit  idd     PB 10%  PB 1%   NB 10%  NB 1%   PB ramp  NB ramp
          (V)     (C)     (uA)     (uA)     (uA)    (us)    (us)    (us)    (us)    1% (us)  1% (us)
========  ======  ======  =======  =======  ======  ======  ======  ======  ======  =======  =======
tt        1.62    -40       1.941    1.947    8.08   0.197   0.342   0.211   0.358    0.364    0.377
tt        1.62    27        2.405    2.413    9.95   0.198   0.355   0.213   0.371    0.364    0.380
tt        1.62    85        2.699    2.709   11.15   0.201   0.367   0.216   0.382    0.356    0.376
tt        1.80    -40       2.001    2.021    8.50   0.187   0.328   0.201   0.343    0.311    0.347
tt        1.80    27        2.471    2.494   10.38   0.197   0.351   0.211   0.366    0.296    0.334
tt        1.80    85        2.768    2.794   11.58   0.205   0.369   0.219   0.384    0.286    0.326
tt        1.98    -40       2.050    2.085    8.94   0.180   0.318   0.193   0.332    0.294    0.336
tt        1.98    27        2.524    2.562   10.79   0.193   0.345   0.207   0.360    0.272    0.318
tt        1.98    85        2.822    2.863   11.97   0.204   0.366   0.219   0.381    0.258    0.307
ss        1.62    -40       1.656    1.659    6.91   0.219   0.377   0.235   0.394    0.354    0.369
ss        1.62    27        2.051    2.057    8.49   0.222   0.392   0.238   0.409    0.350    0.369
ss        1.62    85        2.301    2.308    9.51   0.224   0.403   0.241   0.420    0.339    0.362
ss        1.80    -40       1.707    1.723    7.28   0.205   0.358   0.220   0.374    0.306    0.343
ss        1.80    27        2.106    2.125    8.86   0.216   0.383   0.232   0.399    0.288    0.328
ss        1.80    85        2.357    2.378    9.86   0.225   0.400   0.241   0.417    0.275    0.318
ss        1.98    -40       1.749    1.779    7.67   0.196   0.345   0.211   0.361    0.290    0.333
ss        1.98    27        2.151    2.183    9.22   0.211   0.375   0.227   0.391    0.266    0.313
ss        1.98    85        2.403    2.438   10.21   0.223   0.396   0.239   0.413    0.249    0.300
ff        1.62    -40       2.389    2.396    9.91   0.173   0.306   0.186   0.319    0.382    0.392
ff        1.62    27        2.971    2.981   12.27   0.171   0.316   0.185   0.329    0.392    0.403
ff        1.62    85        3.326    3.338   13.77   0.173   0.327   0.187   0.341    0.390    0.403
ff        1.80    -40       2.464    2.490   10.42   0.167   0.296   0.179   0.309    0.319    0.352
ff        1.80    27        3.058    3.086   12.79   0.175   0.316   0.187   0.329    0.310    0.344
ff        1.80    85        3.418    3.449   14.31   0.183   0.335   0.196   0.349    0.307    0.341
ff        1.98    -40       2.524    2.567   10.91   0.162   0.288   0.174   0.301    0.299    0.339
ff        1.98    27        3.124    3.170   13.27   0.174   0.313   0.186   0.326    0.281    0.324
ff        1.98    85        3.488    3.537   14.79   0.185   0.336   0.198   0.349    0.273    0.317
========  ======  ======  =======  =======  ======  ======  ======  ======  ======  =======  =======

PB and NB come within 1% 0.29 to 0.42 us after ON and 0.25 to 0.40 us after
the ramp, so the budget is met in every case. On the ramp at 1.8 and 1.98 V
both are within 10% before the supply reaches 90%, and at 1.62 V at most
56 ns after it. The unit current peaks at
3.1 to 11.9 times its final value for about 30 ns after ON, and the bias
draws 26 to 87 pA while off. The unit currents equal those of the first cut,
on which the same bench gave 0.60 to 0.84 us to 1% after ON and 0.32 to
0.51 us after the ramp.
