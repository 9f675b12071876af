==================================================
COMREL trimmed 4 MHz relaxation oscillator
==================================================

1 Design
========

COMREL is a 4 MHz relaxation-oscillator hard macro for a SKY130
microcontroller, supplied from 1.62 to 1.98 V and used from -40 to 85 C. Two
MIM capacitors are charged in turn by a current I = k VREF / Rrep and each is
compared with a threshold VTH = a VREF - Vc, so that

    f = 1 / (2 (C Rrep (a - Vc/VREF) / k + td))

where td is the delay of the comparator, latch and steering switch. Rrep is a
replica of a 7-bit parallel res_high_po bank. The bank is trimmed once, at
27 C, against one external 10.0 kohm resistor by a preamplified StrongARM
comparator and a successive-approximation controller, and the replica takes
the fused code, so the frequency rests on Rext, C, the unit ratios a and k,
and Vc. VTH is about 0.40 V at 27 C, so the ramp runs at about 3.3 mV/ns. Vc is
a PTAT current from the ptat block sunk at the divider tap, about 17% of
VTH, and cancels the bank's positive temperature coefficient. The capacitor
spread is not trimmed and is stated in section 7.

The macro's blocks are listed in the table below.

==========  ============================================================
Block       Function
==========  ============================================================
bias        start-up and bias currents for the OTA and comparators
ota         two-stage OTA that forces VREF across the bank or replica
mirror      degenerated PMOS sources for bank, REXT, replica and caps (k = 2/8)
array       bank and replica, interleaved, drawn and extracted
divider     166 res_high_po units, tap at 130 (a = 0.7831), 18 pF filter
ptat        weak-inversion PTAT sink at the divider tap, Vc about 69 mV
comp        two continuous-time comparators, pfet_01v8_lvt input pairs
core        two MIM capacitors, steering, qualified SR latch, clock buffer
strongarm   preamplifier and StrongARM latch of the trim
trim_ctrl   synthesized SAR controller on sky130_fd_sc_hd
==========  ============================================================

2 Pins and operating conditions
===============================

The macro has one supply domain, and its digital pins are 1.8 V CMOS. Its
pins are given below.

================  =============  =================================================
Pin               Direction      Function
================  =============  =================================================
VDD, VSS          supply         1.62 to 1.98 V
VREF              analog in      0.600 V reference, up to 20 uA
REXT              analog in/out  external 10.0 kohm 0.1% resistor to VSS, at most 15 pF
EN                in             oscillator enable, active high
TRIM_CODE[6:0]    in             fused trim code for the replica
CLK               out            4 MHz clock
TRIM_CLK          in             clock of the search, 1 MHz at most
TRIM_RST_N        in             controller reset, active low, weak pull-down
TRIM_START        in             starts a search on its rising edge, weak pull-down
TRIM_DONE         out            search finished
TRIM_RESULT[6:0]  out            code found, for fusing
TRIM_FAIL         out            the search ended at code 0 or 127
================  =============  =================================================

Each 10 ohm in series with REXT moves the trim by 0.1%, so the board must keep
the REXT path below 5 ohm. The benches drive every pin through 100 ohm,
VREF through 500 ohm and the supply through 0.5 ohm.

3 Modes
=======

In run mode (EN high, TRIM_RST_N low) the OTA forces VREF across the replica,
whose code comes from TRIM_CODE, and the capacitors are charged in turn. When
the comparator of the capacitor being charged trips, the SR latch toggles,
that capacitor is discharged and held, and the current is steered into the
other. A trip of the capacitor that is not being charged is ignored, and a
capacitor is released only once its comparator reads it below VTH, so a
capacitor left charged by an earlier state cannot cut a phase short. The
bank and the REXT branch carry no current.

In trim mode (TRIM_RST_N high, from TRIM_START until TRIM_DONE) the OTA forces
VREF across the bank, and a 1:1 copy of the bank current flows into REXT. The
oscillator is held in reset. The analog trim-mode line is the controller's
busy flag AND TRIM_RST_N, so a low TRIM_RST_N forces run mode whatever the
flops hold.

With EN and TRIM_RST_N low the macro is disabled: the bias is off, the
capacitors are shorted, the latch is reset and CLK is low. EN's fall takes
effect at the end of CLK's current phase. With CLK high the macro runs on
until the high phase ends and then stops with CLK low; with CLK low it stops
at once and CLK stays low. A clock gate downstream therefore sees only whole
phases, and no start by EN with the supply settled, EN drop or forced state
gives a phase shorter than 40% of the settled half period. With EN tied to the
supply, a 0.1 us supply ramp at ff fails this with a CLK pulse far shorter
than a phase, so EN should rise after the supply has settled.

4 Trim procedure
================

The trim is made once, at 27 C, with the external resistor on REXT and EN
low or high. The steps are:

1. Take TRIM_RST_N high and run TRIM_CLK at 1 MHz or less.
2. Raise TRIM_START for at least one TRIM_CLK cycle. It is synchronized by
   two flops, and a later rising edge restarts the search.
3. The controller holds code 64 for four cycles, so that the current loop
   settles, then decides each bit from the MSB in two cycles (settle,
   decide). The StrongARM is strobed at the falling TRIM_CLK edge of each
   decide cycle. TRIM_DONE rises 20 TRIM_CLK cycles after the first edge that
   sees TRIM_START high.
4. Read TRIM_RESULT[6:0] and TRIM_FAIL. A result of 0 or 127 raises
   TRIM_FAIL, because the bank may then not reach the external resistor.
5. Fuse the result into TRIM_CODE[6:0] and take TRIM_RST_N low.

The search of the tt corner is shown below. The bank current is V(REXT)
over the external resistor, and it settles on VREF/Rext as the code is found.

.. figure:: figures/trim_search.png

   Trim search at tt, 27 C, 1.8 V (make datasheet-plots).

5 Specification
===============

Every row of the specification is given below with its limit, the worst
figure over its corners and samples, the margin to the nearest limit and
where that figure was found. Source says whether a figure comes from the
model, the schematic or the extracted array. The bank and replica array is
simulated from its extracted layout in every bench that holds it, and every
other block from its schematic. The supply current is the idd row, taken at
1.8 V, 27 C and tt with the trim path idle. Rows that are not met are listed
with their reasons in section 11.

.. generated: run, by scripts/results.py from the run named above

Run: ``signoff run signoff/comrel.toml`` in the CI run on a clean clone of commit d25a3d6, 2026-12-26 14:45 UTC (verdict SIGNOFF OPEN).

.. end run

.. generated: specification, by scripts/results.py from the run named above

===================  ===========================  ============  ======  ========================  =======  ============================================
Row                  Limit                        Worst figure  Margin  Where                     Status   Source
===================  ===========================  ============  ======  ========================  =======  ============================================
trim_error           -1.0 to 1.0 %                0.269 %       0.731   tt temp=27                met      schematic, array extracted
replica_match        -0.7 to 0.7 %, 3sigma of 40  0.2746 %      0.4254  tt, 3sigma of 40 samples  met      schematic, array extracted
freq_trimmed         3.72 to 4.28 MHz             3.919 MHz     0.1991  ss                        met      schematic, array extracted
drift                -2.5 to 2.5 %                -0.5478 %     1.952   ss                        met      schematic, array extracted
supply               at most 1.0 %                0.8961 %      0.1039  ss                        met      schematic, array extracted
startup              at most 5.0 us               0.6472 us     4.353   ss                        met      schematic, array extracted
idd                  at most 200.0 uA             162.8 uA      37.15   tt                        met      schematic, array extracted
ota_phase_margin     at least 55.0 deg            58.13 deg     3.128   ff                        met      schematic, array extracted
sa_offset            at most 1.0 mV, sigma of 40  0.7691 mV     0.2309  tt, sigma of 40 samples   met      schematic
function_typical     3.72 to 4.28 MHz             4.008 MHz     0.2725  tt                        met      schematic, array extracted
function_corners     40.0 to 60.0 %               49.83 %       9.831   ss                        met      schematic, array extracted
model_agreement      -1.0 to 1.0 %                0.5872 %      0.4128  tt                        met      model and macro (schematic, array extracted)
logic_bench          at most 0 count              0 count       0       tt                        met      RTL and synthesized netlist in Icarus
flow_violations      at most 0 count              0 count       0       tt                        met      routed controller in OpenROAD
flow_setup_slack     at least 0.0 ns              198.4 ns      198.4   tt                        met      routed controller in OpenROAD
flow_hold_slack      at least 0.0 ns              0.226 ns      0.226   tt                        met      routed controller in OpenROAD
jitter               at most 50.0 ps              87.37 ps      -37.37  ss                        stretch  model (schematic, array extracted)
yield                at least 95.0 %              100 %         5       tt                        stretch  model (schematic, array extracted)
rext_mirror_match    at most 0.3 %, sigma of 40   0.1688 %      0.1312  tt, sigma of 40 samples   met      schematic, array extracted
freq_crossed_sheets  3.72 to 4.28 MHz             3.971 MHz     0.2508  tt                        met      schematic, array extracted
drift_passives_high  -2.5 to 2.5 %                -0.5076 %     1.992   ff                        met      schematic, array extracted
k_match              at most 0.5 %, sigma of 40   0.2727 %      0.2273  tt, sigma of 40 samples   met      schematic, array extracted
comp_offset          at most 1.0 mV, sigma of 40  2.072 mV      -1.072  tt, sigma of 40 samples   not met  schematic
startup_phase        at least 40.0 %              76.1 %        36.1    ff                        met      schematic, array extracted
comp_tail_headroom   at least 0.0 mV              195.7 mV      195.7   ss                        met      schematic
comp_pair_headroom   at least 0.0 mV              106.4 mV      106.4   ff                        met      schematic
===================  ===========================  ============  ======  ========================  =======  ============================================

.. end specification

6 Model
=======

model/comrel_model.py computes f from the equation of section 1. The model
bench trims the macro at 27 C and runs each block at the corner with the code
found: a and Vc from the divider loaded by ptat, k, Rrep and the OTA offset
from the current loop in run mode, td and the comparators' kick on VTH from
the comparator loop of the delay sweep, C as the ramp node's charge over
voltage from 0 to VTH with the core charging that capacitor (steering switch
on, reset switch off), and the trim error from the bank at the code found. It
then runs the whole macro with that code. The figures of each corner are
given below, from the run named in section 5.

.. generated: model, by scripts/results.py from the run named above

=====================  ========  ========  =======
Figure                 tt        ss        ff
=====================  ========  ========  =======
trim code at 27 C      62        97        22
a                      0.7831    0.7831    0.7831
VREF at the pin (V)    0.5954    0.5962    0.5944
Vc (mV)                69.47     53.78     83.99
kick on VTH (mV)       0.3854    0.1794    0.6786
VTH (mV)               397.2     413.3     382.2
k                      0.25      0.2497    0.25
OTA offset (mV)        0.006781  -0.06279  0.08559
trim error (%)         0.269     0.233     0.131
Rrep (ohm)             10027     9740      10345
charging current (uA)  14.85     15.28     14.37
C, ramp node (pF)      4.408     4.914     3.974
td (ns)                6.774     7.977     5.429
model (MHz)            4.009     3.549     4.499
transistors (MHz)      3.986     3.538     4.478
error (%)              0.5872    0.3125    0.4636
=====================  ========  ========  =======

.. end model

7 Frequency
===========

The frequency after a trim at 27 C is shown below against temperature at the
three corners and against supply at tt. Each MIM is redrawn to its typical
capacitance at the corner, as in the freq bench, because the specification
holds the capacitor typical. These runs use the array's schematic.

.. figure:: figures/freq_temperature.png

   Frequency after trim against temperature (make datasheet-plots).

.. figure:: figures/freq_supply.png

   Frequency after trim against supply at tt, 27 C (make datasheet-plots).

In the run that made these plots (make datasheet-plots on 2026-12-26, on
the schematics) the frequency stayed within 3.919 to 4.033 MHz over the three
corners and -40 to 85 C, and at tt it moved by 0.60% from 1.62 to 1.98 V.
The codes found were 62 (tt), 97 (ss) and 22 (ff).

The capacitor spread is not trimmed. The model's frequency at tt over the
kit's MIM capacitor corners is given below.

.. generated: mim, by scripts/results.py from the run named above

==========  =================  ==============
MIM corner  C, ramp node (pF)  f, model (MHz)
==========  =================  ==============
low         3.93               4.468
typical     4.408              4.009
high        4.911              3.619
==========  =================  ==============

.. end mim

8 Jitter
========

The period jitter is an estimate from .noise at the operating point, because
ngspice has no periodic noise analysis and its devices are silent in
transient. Each term is the rms voltage noise at the crossing over the ramp's
slope. The comparator term is its input-referred noise shaped by its own
response, the kT/C term is the noise left on the capacitor when its reset
switch opens, the source term is the charging current's noise integrated
over one ramp, and the VTH term is the noise of the divider and ptat through
the comparator's response. Noise below 1 kHz is left out as wander. A period
holds two independent half periods. The divider's poly resistors are shown to
make noise by their own contribution. The terms of each corner are given
below.

.. generated: jitter, by scripts/results.py from the run named above

======================================  =====  =====  =====
Figure                                  tt     ss     ff
======================================  =====  =====  =====
ramp slope (mV/ns)                      3.368  3.11   3.615
comparator noise (uV rms)               111.6  94.08  147.8
kT/C from .noise (uV rms)               27.71  22.79  32.39
kT/C, textbook (uV rms)                 30.66  25.59  35.28
VTH noise (uV rms)                      49.7   41.42  57.35
of it, divider poly resistors (uV rms)  14.85  12.37  17.22
comparator term (ps)                    33.15  30.25  40.89
kT/C term (ps)                          8.227  7.328  8.958
charging source term (ps)               37.89  51.68  39.72
VTH term (ps)                           14.76  13.32  15.86
period jitter (ps rms)                  75.1   87.37  84.63
======================================  =====  =====  =====

.. end jitter

9 Yield
=======

The yield is taken from 200 model dies at 27 C with the capacitors at their
typical global value and a fixed seed. Each die draws every term from its
sigma in the 40-sample mismatch runs of ``make mismatch``, whose results are
committed in model/mismatch.csv with the date of their run, and a
quantization error uniform over one bank step at the code found. The two
comparators and the two capacitors are drawn apart. The OTA's offset moves
the bank and the replica alike, because one input pair serves both modes, so
it leaves the frequency after trim unchanged. Each term's share of the
frequency sigma is given below.

.. generated: yield, by scripts/results.py from the run named above

===================  ==============
Term                 Sigma of f (%)
===================  ==============
a                    0.046
capacitor            0.00647
comparator offset    0.349
k                    0.237
ota offset           0
replica match        0.0836
rext mirror          0.16
sa offset            0.122
vc                   0.207
quantization         0.0795
all terms, 200 dies  0.544
===================  ==============

Model dies within 2%: 100% of 200.

.. end yield

10 Layout
=========

The bank and the replica are drawn as one interleaved common-centroid array
with a ring of dummies by layout/array.tcl from the kit's device generators.
Its extraction replaces the schematic in every bench that holds it. Every
other block is simulated from its schematic with estimated wire loads.

.. figure:: figures/array_layout.png

   Bank and replica array (make layout).

11 Open items
=============

The rows and block budgets that are not met are listed in signoff/pending
with their best figures and reasons, and CI prints that list. They are
summarized below, the rows with the figures of the run named in section 5
and the block budgets with those of the block sweeps record and the design
notes.

=======================  ===================  =========================================
Item                     Limit or budget      Best figure
=======================  ===================  =========================================
comp_offset              1 mV sigma           2.07 mV at tt, after recorded attempts
jitter (stretch)         50 ps rms            75.1 to 87.4 ps, estimate
comparator delay         6 ns                 5.14 to 8.47 ns, after recorded attempts
ptat start-up            0.5 us to 1%         0.98 to 2.33 us, after three attempts
VTH noise                about 33 uV rms      42.9 to 58.8 uV, after three attempts
charging source noise    about 20 ps          40.9 ps a half period at tt
OTA tail headroom        0.2 to 0.3 V         0.100 V at a crossing, three attempts
mirror cascode spread    none (a finding)     margin sigma 61 mV at ss, 40 samples
=======================  ===================  =========================================

The second frequency range, the model's own trim search, the yield's global
terms, the jitter per half period, the Verilog model of the pins, and the
drawn timing capacitors and divider are not built yet, and are listed there
too. The yield row is met with mismatch terms only, so its figure is
optimistic until the global terms are added.
