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

The comparator is loaded by the core's latch and driven by a 1.26 mV/ns ramp
against VTH through the divider's own impedance. td runs from the crossing of
the live threshold to OUT at half supply, and td_loop on to the reset driver
of the capacitor that tripped. The trip is taken on a slow ramp. The budget is
6 ns for td_loop and 0.35 ns of td movement over supply.

========  ======  ======  =====  =======  =======
Corner    VDD     Temp    td     td_loop  trip
          (V)     (C)     (ns)   (ns)     (mV)
========  ======  ======  =====  =======  =======
tt        1.62    -40     6.00   6.48     -0.26
tt        1.62    27      6.39   6.82     -0.19
tt        1.62    85      6.33   6.70     -0.45
tt        1.80    -40     6.07   6.35      0.05
tt        1.80    27      6.34   6.62     -0.14
tt        1.80    85      6.23   6.57     -0.46
tt        1.98    -40     6.10   6.31      0.06
tt        1.98    27      6.21   6.42     -0.14
tt        1.98    85      6.13   6.34     -0.49
ss        1.62    -40     6.25   6.70     -0.39
ss        1.62    27      6.62   7.22     -0.26
ss        1.62    85      6.80   7.30     -0.40
ss        1.80    -40     6.31   6.68     -0.07
ss        1.80    27      6.59   6.96     -0.20
ss        1.80    85      6.67   7.04     -0.39
ss        1.98    -40     6.24   6.52     -0.07
ss        1.98    27      6.58   6.88     -0.20
ss        1.98    85      6.66   6.98     -0.40
ff        1.62    -40     5.81   6.12     -0.17
ff        1.62    27      5.95   6.20     -0.17
ff        1.62    85      5.64   6.00     -0.63
ff        1.80    -40     5.83   6.04      0.13
ff        1.80    27      5.93   6.14     -0.14
ff        1.80    85      5.51   5.79     -0.67
ff        1.98    -40     5.83   6.02      0.14
ff        1.98    27      5.81   5.99     -0.16
ff        1.98    85      5.30   5.58     -0.74
========  ======  ======  =====  =======  =======

td moves at most 0.33 ns from 1.62 to 1.98 V (ff, 85 C), within its budget.
td_loop is over 6 ns in 24 of the 27 cases, which is listed in signoff/pending.
The delay is carried by the re-centred capacitor, and the supply row is met.

3 Divider ratio (make divider-corners)
======================================

The ratio a = VTH/VREF of the divider alone, from VREF = 0.600 V, is given
below. The limit is 2.2% from 1/4 at 27 C at every corner. The movement with
temperature is the intended compensation of the bank's temperature
coefficient.

========  =========  =========  =========
Corner    -40 C      27 C       85 C
========  =========  =========  =========
tt        0.2578     0.2522     0.2483
ss        0.2524     0.2469     0.2430
ff        0.2561     0.2506     0.2467
========  =========  =========  =========

At 27 C the ratio is +0.89% at tt, -1.25% at ss and +0.24% at ff.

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
