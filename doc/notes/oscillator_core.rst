=======================================
Oscillator core blocks, design failures
=======================================

1 Design
========

The threshold divider, the comparator and the core were built as first-cut
transistor subcircuits. Each paragraph below names a failure met while
designing them, its cause and the fix that was taken. Failures that are not
yet fixed are listed in section 3.

2 Failures and fixes
====================

2.1 Comparator too slow with a diode-loaded first stage
-------------------------------------------------------

The first comparator had a 20 uA tail, diode and cross-coupled NMOS loads and
a push-pull stage into an inverter, and its delay was 6.9 to 7.8 ns at tt on
the 1.26 mV/ns ramp. The first stage has a gain of only about 3, so the
output node integrates a small current, and the drain capacitance of the
large input pair slows the first stage. The tail was raised to 12 PB units
(30 uA), and the second stage was made class AB so that its standing current
is near zero outside the crossing, which keeps the comparator within 45 uA.

2.2 Stronger positive feedback made the comparator slower
---------------------------------------------------------

Raising the cross-coupled to diode ratio from 0.5 to 0.75 raised the delay
by 1 to 2 ns. With a ratio r the starved node collapses to about 0 V whenever
the current ratio of the pair falls below r, so at 0.75 it recovers only in
the last 8 ns before the crossing. The ratio was kept at 0.5.

2.3 Large systematic offset with unequal mirror devices
-------------------------------------------------------

Mirror ratios made from devices of different width at L = 0.5 um gave a
systematic trip of -5 to -10 mV. Narrow-width and short-channel effects do
not scale with W. Every ratio is now built from fingers of one unit device.

2.4 Delay moved 0.8 ns from 1.62 to 1.98 V
------------------------------------------

With the output node tripping an inverter near VDD/2, the static trip moved
1 mV over the supply range and the delay 0.8 ns (limit 0.35 ns). The drain
of the mirror device that feeds the PMOS mirror sits one PMOS Vsg below VDD
and the output devices sit at VDD/2, so channel-length modulation changes
the current balance with VDD. The NMOS mirror outputs are now cascoded from
the tail node, which does not follow VDD, and the output node trips a PMOS
common-source stage at a fixed Vsg below VDD, so the PMOS mirror output also
works at a fixed Vsd. The delay now moves 0.09 to 0.30 ns over supply.

2.5 Divider ratio at ss outside 2.2%
------------------------------------

With exactly 30 kohm over 10 kohm the ratio at 27 C was -0.12% at tt, -2.25%
at ss and -0.78% at ff. The res_generic_po sheet rises more than the
res_high_po sheet at the high resistor corner. The upper leg was shortened to
29.6 kohm, which centres the ratio between ss and ff (+0.89% tt, -1.25% ss,
+0.24% ff at 27 C).

2.6 Kit parameter check failed outside hsa mode
-----------------------------------------------

The comparator bench stopped with a BSIM4 fatal error (negative Dsub) on a
W = 4 um, nf = 2 device when ngspice ran without the kit's start-up settings.
Without ``ngbehavior=hsa`` W is taken per finger and a different model bin is
picked. Every run must use the kit's start-up file, which sets
``ngbehavior=hsa``.

3 Open failures
===============

The comparator does not yet meet three of its targets. The results below are
from the block benches of this step, schematic level.

.. list-table::
   :header-rows: 1

   * - Target
     - Limit
     - Result
     - Cause
   * - delay with latch and switch drive
     - 6 ns
     - 5.6 to 7.3 ns (6.6 ns at tt, 1.8 V, 27 C)
     - load and mirror devices were enlarged for offset
   * - input offset sigma
     - 1 mV
     - 2.0 mV (20 samples, tt_mm)
     - mirror and load mismatch
   * - VTH movement from the comparators
     - about 0.1 mV
     - 2.3 to 3.2 mV at the crossing
     - input pair gate capacitance against 7.5 kohm

The offset and the delay trade against each other through the area of the
NMOS loads and the PMOS mirror. Minimum-area units (W = 1 um, L = 0.5 um) gave
4.95 ns and 5.4 mV, units of W = 2 um, L = 2 um gave 11.4 ns and 1.2 mV. Note
that the kit's pfet_01v8_lvt threshold mismatch is 10.9 mV um per device
(15.4 mV um for a pair), so an lvt pair would need about 300 um2 per device for
0.8 mV, and the pair uses pfet_01v8 (5.9 mV um per device, 96 um2).

The VTH movement is deterministic. While INP ramps, the tail follows INP and
the gate capacitance of the INM device injects about 0.4 uA into the
divider's 7.5 kohm Thevenin resistance. The 5.0 pF filter holds the reset
step but cannot hold a disturbance this slow. The movement is part of every
delay figure above, because the bench drives INM through the divider itself.
