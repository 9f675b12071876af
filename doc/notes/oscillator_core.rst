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

The comparator kept is the first cut's (section 2), and it misses its delay
and offset budgets. Three attempts to close them are recorded in 3.1 to 3.3.
Each bought offset with delay, and the first cut was kept because the delay
and its spread go straight into the drift, supply and frequency rows, while
the offset feeds only the stretch yield row. The figures below are schematic
level.

.. list-table::
   :header-rows: 1

   * - Target
     - Limit
     - Result
     - Run
   * - delay with latch and switch drive
     - 6 ns
     - 4.22 to 8.88 ns, over 6 ns in 18 of 27 cases (6.74 ns at tt, 1.8 V,
       27 C)
     - make comp-sweep
   * - input offset sigma
     - 1 mV
     - 2.39 mV at tt, 2.44 mV at ss, 2.29 mV at ff
     - signoff sim comp, 40 samples at each corner
   * - VTH movement from the comparators
     - about 0.1 mV
     - 2.49 mV at tt
     - comp_td.sp at tt, 1.8 V, 27 C (kick_mv)

The offset and the delay trade against each other. Minimum-area units
(W = 1 um, L = 0.5 um) gave 4.95 ns and 5.4 mV, units of W = 2 um, L = 2 um
gave 11.4 ns and 1.2 mV. The kit models only threshold mismatch, with 3.36
mV um per nfet_01v8, 5.86 mV um per pfet_01v8 and 10.9 mV um per
pfet_01v8_lvt (the pair figure is sqrt(2) larger).

The attempts started from a revision of the first cut with units of
W = 2 um, L = 1.25 um, a 14-unit tail and an lvt PMOS trip device. Each
device's share of the offset was found by shifting its gate by 5 mV in the
nominal comp bench and reading the static trip. The sum of squares of share
times the device's threshold sigma predicted 1.68 mV for that revision: pair
0.85, diode loads 0.97, cross pair 0.69, NMOS copies 0.58, PMOS mirror 0.55
and the lvt trip device 0.24 mV. Its figures were 1.88 mV (signoff sim comp
at tt, 40 samples), 49.8 uA idle, over the 45 uA budget, and td_loop 5.06 ns
at tt, 1.8 V, 27 C and 7.48 ns at ss, 1.62 V, -40 C (comp_td.sp, one case
each). In the drift bench at ff it tripped about 9 mV below VTH at 85 C and
the frequency at code 0 rose 8.2% from 27 to 85 C, so that revision was not
kept either.

The load shares are gm(load)/gm(pair) times the load's threshold sigma, and
the copies and the mirror are divided again by the first stage's gain of
about 4.4. Every way to cut them, a longer load, a degenerated load or a lower
load current, also lowers the conductance at X and Y, so the first stage lags
the ramp longer. No sizing of this topology met both budgets within 45 uA.
An offset that is cancelled while the capacitor is held in reset would need a
clock from the core, which the comparator's ports do not carry.

3.1 Attempt 1: second stage turned over, larger tail and pair
-------------------------------------------------------------

Change: the pull-down of Z taken from X and the PMOS mirror fed from Y, so
that Z rests at 0 V with no second-stage current in the loop's idle state;
the trip stage became an nfet_01v8_lvt common-source stage with a weak PB
pull-up and one output inverter. The saved current went to the tail (17 PB
units, 42.5 uA); the pair became W = 128 um, L = 1.5 um (192 um2) and the
units L = 1.5 um. Why: a larger tail raises the pair's gm against the loads,
and 192 um2 takes the pair from 0.85 to 0.60 mV.

Figures: 1.29 mV (signoff sim comp at tt, 40 samples), nominal +0.16 mV;
idle 57.4 uA on the comp bench; td_loop 7.66 ns at tt, 1.8 V, 27 C and
10.61 ns at ss, 1.62 V, -40 C (comp_td.sp, one case each). Worse on both
counts. At the comp bench's idle input (10 mV below VTH) both halves of the
second stage conduct and the three-device mirror side is the one on, so the
idle current rose; the NMOS trip device needs Z to rise 0.6 V from 0 V, more
than the lvt PMOS needed from VDD. Reverted.

3.2 Attempt 2: long units for offset
------------------------------------

Change from the starting circuit: every NMOS and PMOS unit at L = 2.5 um
(W = 2 um fingers, ratios unchanged), pair W = 192 um, L = 1 um, tail 13 PB
units (32.5 uA) to pay for the current. Why: at a fixed current and length a
higher overdrive does not reduce a load's share (gm falls as the area falls),
but a longer unit does, about as 1/L; the wider pair raises its gm/I from 16
toward weak inversion.

Figures: 1.03 mV (signoff sim comp at tt, 40 samples), nominal -2.01 mV; idle
46.4 uA; td_loop 10.84 ns at tt, 1.8 V, 27 C and 15.52 ns at ss, 1.62 V,
-40 C (comp_td.sp, one case each). The sensitivity sum put the lvt trip
device at 0.30 mV, now the largest share after the pair and the loads, and
the idle current was still over 45 uA.

3.3 Attempt 3: larger pair and trip device, 12 units
----------------------------------------------------

Change from attempt 2: pair W = 192 um, L = 1.5 um (288 um2, with the drain
area of W = 192 um), XP9 lvt W = 2.8 um, L = 0.5 um (1.4 um2), tail 12 PB
units (30 uA). A cascode on the pair (gate at VSS) was also tried, to take
the pair's drain capacitance off X and Y: it gained only 3% at tt, and at ff,
85 C, 1.98 V it left the cascode in triode and 3 of 40 samples of the comp
bench without a trip, so it was removed.

Figures: 0.99 mV at tt, 1.05 mV at ss and 1.06 mV at ff (signoff sim comp,
40 samples each; sensitivity sum 0.90 mV at tt); nominal -0.42 mV at tt;
idle 42.6 uA at tt; td_loop 13.68 ns at tt, 1.8 V, 27 C and 15.77 ns worst
measured (tt, 1.62 V, -40 C), over 6 ns in 17 of the 18 measured cases (make
comp-sweep on this attempt). The 9 ss cases printed no figures, because
comp_td.sp stops at 3.5 us, before the second crossing and its trip complete
with this delay at the ss period. It met the offset row at tt only, and its delay was about twice the first cut's, with 8.9 ns of
spread over temperature at ff, 1.62 V and a systematic trip of -10 mV at ff,
85 C. It was not kept.

4 Revision 4 core
=================

4.1 Design
----------

The core holds two 4.5 pF timing capacitors, their steering and reset
switches, a reset-dominant SR latch and the clock buffer. Q low charges C1
and holds C2 in reset, and Q high does the reverse, so CLK is high while C2
ramps. The devices are listed in the table below.

=====================  ===========================================  ==========================
Device                 Kit device and size                          Purpose
=====================  ===========================================  ==========================
XCT1, XCT2             cap_mim_m3_1, W = L = side (47.4 um)         4.49 pF each
XS1, XS2               pfet_01v8_lvt, W = 16 um, L = 0.5 um, nf 2   steering, well on ICHG
XR1, XR2               nfet_01v8, W = 16 um, L = 0.15 um, nf 4      reset, about 150 ohm
=====================  ===========================================  ==========================

The steering switch is four times the revision 3 switch, for the fourfold
current, so ICHG stays one lvt Vsg above the capacitor. The reset switch
brings a capacitor from 0.35 V to under 1 mV in 1.6 ns at tt.

Set and reset are each taken only from the comparator of the capacitor
being charged, and a capacitor is held in reset until its own comparator
reads it below VTH. The logic is given in the table below (H1 and H2 are
the hold terms).

=======  ======================================  =================================
Signal   Function                                Effect
=======  ======================================  =================================
S        TRIP1 and not D1 and EN                 sets Q, ends a low phase
R        TRIP2 and not D2                        resets Q, ends a high phase
Q        NOR(R, RUNB, QB)                        reset wins over set
D1       Q or RUNB or H1, H1 = TRIP1 and D1      C1 in reset
D2       QB or RUNB or H2, H2 = TRIP2 and D2     C2 in reset
ENQ      EN or Q                                 controller's EN input
=======  ======================================  =================================

Each input is gated by its capacitor's reset driver, not by Q. Since D1
rises only after Q has risen, S stays asserted until the latch holds, and R
likewise. A gate taken from Q itself would end its own pulse one gate
delay after Q moved.

EN reaches the controller only through ENQ. When EN falls with CLK high,
RUN and ON stay high until C2 trips and Q falls, so the high phase runs to
its end, and S is gated by EN, so the macro then stops with CLK low. When EN
falls with CLK low, RUN falls at once and CLK stays low. On the next enable
C1 ramps from 0 V.

4.2 Failures and fixes
----------------------

4.2.1 Runt phase from a capacitor left above VTH
    With set taken as TRIP1 and not TRIP2, and reset as TRIP2 alone, a
    capacitor left above VTH acted on the latch whether or not it was being
    charged. From both capacitors above VTH the revision 3 core gave a
    12.6 ns low phase against a 125 ns half period (design review finding
    DR-29). The inputs are now gated by the reset drivers, and a capacitor
    is released only once its comparator reads it below VTH.

4.2.2 A disable cut a phase short
    EN went straight to the controller, so RUN fell at once and ended the
    phase in progress, 33.6 ns into a high phase in the revision 3 run
    (design review finding DR-37). EN now reaches the controller as EN or Q,
    and gates the set input, as described in section 4.1.

4.3 Checks
----------

The checks in this section were run with the revision 3 divider (a 150 mV
threshold) and comparator, before the revision 4 ones were in place, so the
macro ran at 9.40 MHz with a 53.2 ns half period at tt (``signoff sim
signoff/comrel.toml osc --corner tt``). The phases below are shares of that
half period. The revision 4 macro's start-up figures come from the startup
bench.

A deck of the whole macro at tt starts with both capacitors at 0.3 V, above
the 0.17 V threshold, and with EN high, and drops EN for 300 ns at four
times. The shortest CLK phase in each run is given in the table below.

====================================  ===============  ============================
Case                                  Shortest phase   Phase in which EN fell
====================================  ===============  ============================
EN dropped at four times, run 1       50.2 ns          high, high, high, high
EN dropped at four times, run 2       50.2 ns          low, low, high, low
====================================  ===============  ============================

Both capacitors started above VTH, so C1, the one being charged, tripped
first and CLK rose at 33 ns. C2 had been held in reset from 0.3 V and was
under 1 mV within 1.3 ns, and every later phase was whole. Each high-phase
drop let the phase run to its full 53 ns before CLK stopped low, and each
low-phase drop stopped CLK low within 1 ns of EN. The shortest phase is the
first high phase after EN returns. The phases then rise to 56.7 ns and
settle to 53.2 ns within about 1.5 us, while the gate line and Vc settle.

The start-up bench (``signoff sim signoff/comrel.toml startup --corner
tt``) gave the shortest phases in the table below, each taken from the
case's start to the next case's disturbance, against a settled half period
of about 53 ns.

==========  ===============
Case        Shortest phase
==========  ===============
ramp        53.3 ns
enable      51.8 ns
brownout    44.4 ns
charged     50.4 ns
pulse       52.9 ns
==========  ===============

In the charged case the 3 pC lifted the capacitor held in reset to 33 mV
only, below the threshold, because the reset switch is now about 150 ohm.
The charged capacitor ended the low phase in progress 28 ns after it began,
which no logic can prevent, since that capacitor was the one being charged.
The brownout case is the shortest because the gate line and Vc are still
settling after the supply returns. No check was run at ss or ff, nor with
the comparators and divider of revision 4.

5 Revision 4 comparator
=======================

Revision 4 raises VTH to about 0.40 V, so the comparator sees a 3.3 mV/ns
ramp and an input of 0 to 0.47 V. The pair must be pfet_01v8_lvt for tail
headroom at ss, -40 C, 1.62 V. Nine attempts were made (5.1 to 5.3 and 5.5
to 5.10, schematic level). The circuit kept is attempt 8 (5.9): a
resistor-loaded lvt pair of 120 um2 a device on 7 PB units with its well on
VDD, a clamp from X to Y, an lvt second pair into an NMOS mirror on 4 PB
units, and a trip device referenced to VSS. It meets the tail headroom and
the current at tt, and misses the delay and offset budgets. The second
pair's well was later moved from T2 to VDD, because with ff transistors and
high passives that pair left saturation (5.12).

Attempt 3, the revision 3 topology with an lvt pair, was the fastest, and
attempt 6 was 0.2 to 0.6 ns slower. Attempt 6 was preferred all the same,
because the delay is centred out by C and only its movement reaches the
rows: its delay spreads over 2.85 ns of the sweep against 3.22 ns, moves at
most 0.67 ns over supply against 0.74 ns, and its offset sigma (2.23 against
3.81 mV), noise (161 against 291 uV) and supply current are all lower. In
the macro, attempt 6 then moved the frequency at fixed code by +7.25% at
-40 C and -3.1% at 85 C (drift bench at tt), because its input capacitance
moved by up to 0.7 pF with temperature (5.8). Attempt 8 holds that
capacitance within 41 fF and gave a drift of -0.52 to +0.11% at tt with the
same Vc (drift bench, ``signoff sim signoff/comrel.toml drift --corner tt``),
so it is kept, with a wider delay range at ff (4.30 to 8.59 ns against 5.88
to 8.73 ns) and a static trip of up to -8.9 mV at ff, 85 C, which the freq,
drift and supply benches judge at every corner. The delay budget of 6 ns and
the offset row of 1 mV stay unmet after these attempts, and the analysis is
in 5.4 and 5.11.

5.1 Attempt 1: resistive loads and a second stage into a mirror
---------------------------------------------------------------

Change: the pair (lvt, W = 120 um, L = 4 um, 20 uA) loaded by two
res_high_po resistors of about 15 kohm to a common-mode NMOS diode, so that
the load mismatch is the resistors' alone, times I/gm of the pair. An NMOS
pair with a 5 uA tail took X and Y into a PMOS mirror, and its output tripped
a PMOS stage referenced to VDD. A second form had PMOS diodes on both sides
and a three-mirror output. Why: the diode and cross-coupled loads gave most
of the revision 3 offset.

Figures: 20.7 ns at tt, 1.8 V, 27 C on an ideal 3.3 mV/ns ramp, comparator
alone. With a regular nfet_01v8 common-mode diode X sat 0.93 V up and the
pair had 80 mV of Vsd, in triode. An lvt diode gave 16 ns, and the three
mirror form 20 ns. The second stage ran at 2.5 uA a side with L = 2 um
devices, so its mirror node moved 1.1 V at a few microamps, and the PMOS
diodes had time constants near 10 ns. Dropped.

5.2 Attempt 2: resistive loads, one mirror and an lvt trip device
-----------------------------------------------------------------

Change: pair W = 160 um, L = 3 um; 20 kohm loads; the NMOS pair's output W
pulled down directly and up by a one-to-one PMOS mirror; W rests at VDD and
trips an lvt PMOS one threshold below it. Why: one mirror pole in the path
and about half the swing on the slow node.

Figures: 9.1 ns at tt, 10.3 ns at ss, -40 C, 1.62 V (comparator alone, ideal
ramp), no trip within the run at ff, 1.98 V, 85 C; 1.76 mV sigma at tt (signoff
sim comp, 40 samples) with a mean of -3.2 mV; 27 uA idle at tt. The first
stage's gain is only about 2 (the pair's gm/I is 12 at a Vsg of 0.56 V), so
the second stage's pair and mirror are divided by little, and the stage-two
gates on X and Y give a first-stage lag near 2 ns. Dropped for the delay and
the ff case.

5.3 Attempt 3: revision 3 topology with the lvt pair
-----------------------------------------------------------

Change: the revision 3 circuit with the pair on pfet_01v8_lvt at the same
size and a 10-unit tail. Why: its clamped first stage and VDD-referenced trip
stage were the fastest measured, and the lvt pair removes the headroom fault.
Figures: 5.30 to 8.52 ns over make comp-sweep (6.48 ns at tt, 1.8 V, 27 C),
moving by -0.61 to +0.74 ns from 1.62 to 1.98 V; offset sigma 3.81 mV at tt
(40 samples); 29.5 uA at tt; noise 291 uV rms; static trip up to 4.69 mV at
85 C. The offset is worse than revision 3's 2.39 mV, because the lvt pair
alone gives 1.57 mV at 96 um2 and the loads add as before. Replaced by
attempt 6.

5.4 Analysis of the misses
--------------------------

The offset and the delay still trade as in section 3. At 10.9 mV um the pair
needs about 500 um2 for 0.7 mV, which with any clamped load puts 0.1 to 0.3
pF on the first stage's outputs. A comparator that detects the ramp by
integration from the crossing needs an input-to-output transconductance near
1 mS to swing a 10 to 20 fF node by 0.5 V in 3 ns at 3.3 mV/ns, against the
0.1 to 0.3 mS that 30 uA gives through these stages. The hot cases are the
slowest because the current rises less than the kit's mobility falls, and
the static trip grows to 3 to 5 mV at 85 C. The delay moves by about 0.5 ns
over supply because the core's logic after OUT speeds up with VDD as well.
The noise is taken over the first stage's band of about 185 MHz noise
bandwidth, wider than the comparator's, so it overstates the figure at the
crossing by about the square root of that ratio. A comparator whose offset
is cancelled while its capacitor is held in reset would break the trade, and
needs a phase signal from the core that the comparator's ports do not carry.

A chain of resistor-loaded stages referenced to VSS (5.5 to 5.7) moves the
trade but does not remove it. The best of them cut the offset's spread from
3.81 to 2.23 mV and held the supply and current rows, and was 0.2 to 0.6 ns
slower than attempt 3. Three facts of the kit set its limits:

- At 7.5 to 10 uA a side an lvt pair of 120 to 300 um2 is in moderate
  inversion, with gm/I of 14 to 18 (operating point at tt). Weak inversion
  would need W/L near 230, a device of several hundred um2 at L = 1.5 um and
  more drain capacitance than it saves.
- The first stage's gain is gm/I times the output's common mode, and the
  common mode is held near 0.4 V by the second pair's input range, so the
  gain stays near 5 (5.3 from comp_noise.sp). The second pair's offset is
  therefore divided by 5 only. An 8 um2 lvt pair adds about 1 mV, and every
  um2 more adds gate capacitance to X and Y.
- The first stage's outputs carry 50 to 110 fF (pair drain, resistor and
  second-stage gates), so with 40 to 50 kohm X - Y crossed 2.6 to 6.4 ns
  after the input, and each later node with 2.5 to 5 uA added 1 to 3 ns. Stages add their time
  constants, so a third stage cost more than its gain saved.

With every node of 5.7 referenced to VSS, td_loop still fell by up to
0.67 ns from 1.62 to 1.98 V, which agrees with the core's logic taking most
of the supply movement.

The Pelgrom figure of 10.9 mV um is for one device, and a pair's offset is
sqrt(2) larger, so 1 mV from the pair alone needs about 240 um2 a device
(1.26 mV at 150 um2). For 5.7 the kit's mismatch figures give 1.41 mV from
the pair, 1.0 mV from the second pair, 0.2 mV from the loads and about
0.9 mV from the mirror, 1.97 mV in all, against 2.23 mV measured. These
shares are estimates, and no sensitivity run was made.

5.5 Attempt 4: resistor-loaded first stage and a mirror stage
-------------------------------------------------------------

Change: an lvt pair of W = 120 um, L = 2.5 um (300 um2) on a 6-unit tail
(15 uA), res_high_po loads of W = 1.41 um, L = 230 um (about 50 kohm) to VSS,
then an lvt pair of W = 16 um, L = 1 um on 2 PB units into an NMOS mirror
(W = 2 um, L = 1 um). The mirror's output Z drives an NMOS trip device equal
to the mirror diode against one PB unit, and its drain W drives the output
inverter. Z is held low and W high while ON is low. Why: the loads' share
of the offset falls to dR/R times I/gm, and every node is referenced to VSS.

Figures (comparator alone, ideal 3.3 mV/ns ramp from 0 V, 10 fF load):
13.1 ns at tt, 1.8 V, 27 C, 13.7 ns at ss, 1.62 V, -40 C and 12.0 ns at ff,
1.98 V, 85 C, with 19.8 uA idle at tt. X - Y crossed 6.4 ns after the input,
Z reached 0.4 V 3.5 ns later and W fell 3.1 ns after that. The pair's gm/I
was 14, not the 25 of weak inversion, and X carried about 110 fF (33 fF of
pair drain, a 324 um2 resistor and 40 fF of second-stage gate). A second
form with a pair of W = 80 um, L = 1.5 um on 8 units, W = 0.69 um loads and
an 8 um2 second pair crossed X - Y at 2.6 ns and gave 9.3 ns, since Z and W
each still took 3.3 ns at 2.5 uA. Dropped for the delay. The offset was not
run.

5.6 Attempt 5: three stages
---------------------------

Change: the pair of the second form of 5.5 on 6 units with 53 kohm loads,
then a second resistor-loaded lvt stage (W = 12 um, L = 1 um, 3 PB units,
107 kohm loads of W = 0.69 um) ahead of a mirror stage on one PB unit (pair
W = 4 um, L = 0.5 um). Why: the third
stage's pair is divided by the gain of the first two, so the mirror stage
can be small and fast.

Figures (comparator alone as in 5.5): 11.2 ns at tt, 12.3 ns at ss, -40 C,
1.62 V and 10.0 ns at ff, 85 C, 1.98 V, 24.7 uA idle at tt. The crossings
came at 3.9 ns (X - Y), 5.9 ns (second stage), 8.1 ns (Z at 0.4 V) and
11.0 ns (W). Each stage added about 2 ns at the currents the budget leaves.
Dropped. The offset was not run.

5.7 Attempt 6: two stages with the current moved to the second
--------------------------------------------------------------

Change from the second form of 5.5: first stage 7 PB units (17.5 uA) with
W = 0.69 um, L = 98 um loads (about 46 kohm), second pair W = 10 um,
L = 0.8 um on 4 PB units (10 uA), mirror and trip device W = 1 um,
L = 0.75 um, and one output inverter of W = 0.42 and 0.84 um. Why: with
10 uA the mirror node and Z move twice as fast, a shorter second pair of the
same area loads X and Y less, and a smaller inverter loads W less.

The sizes were chosen from the comparator-alone runs at tt in the following
table. The first row has a second pair of W = 8 um, L = 1 um and a mirror at
L = 0.5 um, and each later row changes it as named, except the last, which
changes the third row. The offset is the signoff comp bench at tt, 40
samples.

==============================================  ========  ==============
Variant                                         td        offset sigma
==============================================  ========  ==============
first row                                       6.58 ns   2.93 mV
second pair W = 10 um, L = 0.8 um               6.22 ns   not run
second pair as above, mirror L = 0.75 um        6.55 ns   2.23 mV
second pair W = 16 um, L = 1 um                 7.59 ns   not run
first pair W = 100 um, L = 2 um                 7.24 ns   not run
mirror and trip device W = 2 um, L = 1 um       8.02 ns   not run
one more PB unit in either stage                6.2 ns    not run
==============================================  ========  ==============

The third row was run through the full checks, with the results in the
following table beside those of attempt 3.

==================================  ======================  ======================
Figure                              Attempt 6               Attempt 3
==================================  ======================  ======================
offset sigma, tt, 40 samples        2.23 mV                 3.81 mV
offset sigma, ss, 40 samples        2.26 mV                 not run
td_loop over make comp-sweep        5.88 to 8.73 ns         5.30 to 8.52 ns
td_loop at tt, 1.8 V, 27 C          7.09 ns                 6.48 ns
td_loop change, 1.62 to 1.98 V      -0.03 to -0.67 ns       -0.61 to +0.74 ns
supply current at tt, 1.8 V, 27 C   27.4 uA                 29.5 uA
supply current over the sweep       18.5 to 38.7 uA         19.8 to 45.8 uA
static trip over the sweep          -3.95 to -0.19 mV       -0.74 to +4.69 mV
tail margin, ss, -40 C, 1.62 V      261 to 310 mV           294 mV
input noise                         161 uV rms              291 uV rms
==================================  ======================  ======================

The tail margin is the range over the 40 ss samples. The noise is from
comp_noise.sp at tt with a first-stage gain of 5.3 and its pole at 64 MHz.
It was better on offset, supply movement, current and noise. It was 0.61 ns
slower at tt, and its slowest case (ss, 1.62 V, 85 C) was 0.21 ns over
attempt 3's slowest. One more PB unit in either stage gained about 0.35 ns
but raised the current at tt to about 29.7 uA. It was preferred to attempt 3
and then replaced by attempt 8 (5.9).

5.8 Attempt 7: input capacitance over temperature, pair well on VDD
-------------------------------------------------------------------

With attempt 6 in the macro, the frequency at a fixed code rose 7.25% from
27 C to -40 C and fell 3.1% at 85 C (row limit 2.5%). The capacitance of the
ramp node (the ramp node capacitance part of comp_noise.sp, a core in reset
with its comparator) moved by up to 0.70 pF over -40, 27 and 85 C at tt while
the input was below VTH, and by 18 fF at 0.4 V. Attempt 3 moved by at most
0.36 pF.

Cause: with INP low, INP's device carries the whole tail and X sits at
17.5 uA times 46 kohm. The device's Vsd is then a few tens of millivolts, so
it runs in triode and its channel holds X, and the whole gate capacitance
reaches INP. The lvt threshold falls by about 1.9 mV/K while X rises with
the tail current, so the input level at which the device leaves triode moves
across the ramp with temperature. At -40 C the device is close to saturation,
where TAIL follows INP and the gate capacitance is bootstrapped. The
operating point of INP's device with the input at 0 V is given in the
following table (tt, 1.8 V).

=======  ========  ========  ========  ==========
Temp     X         TAIL      Vsd       abs(Vth)
=======  ========  ========  ========  ==========
-40 C    0.637 V   0.696 V   59 mV     0.598 V
27 C     0.760 V   0.780 V   19 mV     0.467 V
85 C     0.735 V   0.752 V   17 mV     0.354 V
=======  ========  ========  ========  ==========

At 85 C INM's device also conducts with the input at 0 V, since its Vsg is
close to its threshold, which is why X is lower there than at 27 C.

Change: the pair's well moved from TAIL to VDD. Why: the body effect raises
the threshold by about 0.2 V and TAIL with it, so the device has more Vsd
at the foot of the ramp. Figures: abs(Vth) 0.81, 0.69 and 0.58 V at -40, 27
and 85 C, but X at the full tail rose to 0.64, 0.81 and 0.86 V, so Vsd was
210, 35 and 20 mV and the capacitance still moved by 587 fF at 0 V. td_loop
at tt, 1.8 V, 27 C fell from 7.01 to 6.58 ns in the loop bench, because the
well's capacitance left TAIL. Not enough alone, and kept as the base of the
next attempts.

5.9 Attempt 8: well on VDD, 41 kohm loads and a clamp on X
----------------------------------------------------------

The first stage's gain is gm/I times the swing of X above its balanced
level, for any linear load, so the loads cannot be cut far without the
offset. A clamp that conducts only well above balance limits X and keeps
the gain. The variants were run at tt with the well on VDD, and are listed
in the following table. The spread is the largest movement of the ramp node
capacitance over -40, 27 and 85 C at any input point from 0 to 0.4 V. The
delay and static trip are from the loop bench at tt, 1.8 V, 27 C.

=======================================================  ========  ==========  ==========
Variant                                                  Spread    td_loop     Trip
=======================================================  ========  ==========  ==========
attempt 6 (well on TAIL)                                 702 fF    7.01 ns     -0.89 mV
well on VDD (5.8)                                        587 fF    6.58 ns     -0.82 mV
loads L = 75 um (about 35 kohm)                          273 fF    not run     not run
loads L = 65 um (about 30 kohm)                          88 fF     4.81 ns     -8.24 mV
loads L = 80 um (about 37 kohm)                          380 fF    6.03 ns     -2.76 mV
two nfet_01v8_lvt diodes X to Y, W = 4 um, L = 0.15 um   320 fF    not run     not run
two pfet_01v8_lvt diodes X to Y, W = 10 um, L = 0.35 um  68 fF     8.25 ns     -0.82 mV
one pfet diode X to Y, W = 10 um, L = 0.35 um            70 fF     7.43 ns     -0.81 mV
one pfet diode X to Y, W = 12 um, L = 0.5 um             130 fF    not run     not run
loads L = 80 um, one pfet diode W = 4 um, L = 0.35 um    23 fF     6.39 ns     -2.77 mV
loads L = 88 um, one pfet diode W = 6 um, L = 0.35 um    41 fF     6.82 ns     -1.58 mV
=======================================================  ========  ==========  ==========

The lower loads move the stage's output common mode down, and the second
stage's systematic offset grows (-8.2 mV at 30 kohm). The nfet clamp carries
its body effect and is too weak. Two pfet diodes put their gate capacitance
between X and Y, which counts twice in the differential mode and cost
1.7 ns. Only the X side needs a clamp, because INP always starts below INM.

The last row was run through the full checks. It has the pair well on VDD,
W = 0.69 um, L = 88 um loads, and a pfet_01v8_lvt diode of W = 6 um,
L = 0.35 um with its source and well on X and its gate and drain on Y. Its
ramp node capacitance is given in the following table, in pF.

==============  ======  ======  ======  ======  ======
Case            0 V     0.1 V   0.2 V   0.3 V   0.4 V
==============  ======  ======  ======  ======  ======
tt, -40 C       4.158   4.185   4.215   4.257   4.302
tt, 27 C        4.159   4.180   4.208   4.254   4.306
tt, 85 C        4.199   4.185   4.210   4.258   4.306
ss, -40 C       4.644   4.687   4.728   4.769   4.790
ff, 85 C        3.805   3.739   3.748   3.794   3.840
==============  ======  ======  ======  ======  ======

The ss and ff rows carry the kit's high and low MIM values. The ss row has
the shape of the tt, -40 C row, and the ff row keeps about 70 fF of triode
at 0 V. The other figures are compared with attempt 6 in the following
table.

==================================  ======================  ======================
Figure                              Attempt 8 (kept)        Attempt 6
==================================  ======================  ======================
capacitance spread, tt, 0 to 0.4 V  41 fF                   702 fF
offset sigma, tt, 40 samples        2.21 mV                 2.23 mV
offset sigma, ss, 40 samples        2.26 mV                 2.26 mV
td_loop over make comp-sweep        4.30 to 8.59 ns         5.88 to 8.73 ns
td_loop at tt, 1.8 V, -40/27/85 C   6.79, 6.96, 6.65 ns     not run
td_loop change, 1.62 to 1.98 V      -0.65 to +0.30 ns       -0.03 to -0.67 ns
supply current at tt, 1.8 V, 27 C   27.4 uA                 27.4 uA
supply current over the sweep       18.5 to 38.8 uA         18.5 to 38.7 uA
static trip over the sweep          -8.93 to -0.28 mV       -3.95 to -0.19 mV
tail margin, ss, -40 C, 1.62 V      179 to 223 mV           261 to 310 mV
==================================  ======================  ======================

The offset and tail margin are from the comp bench with 40 samples. The
delay range misses at ff, where td_loop is 4.30 to 4.60 ns at 85 C with a
static trip of -6.7 to -8.9 mV. At ff, 1.62 V, 85 C the trip was -3.94 mV
with attempt 6, -3.41 mV with the well on VDD, -6.78 mV with the 41 kohm
loads added and -8.93 mV with the clamp. The lower common mode adds to the
second stage's systematic offset, and at 85 C the clamp's leakage at the
45 mV or so of X - Y that the second stage needs at its trip steers current
from X to Y. Over temperature at ff, 1.62 V the trip moves by 7.0 mV and
td_loop by 1.7 ns, about 1.4% of the half period. Kept, for the reasons
given at the head of this section.

5.10 Attempt 9: attempt 8 with a half-width trip device
-------------------------------------------------------

Change: the trip device XN at W = 0.5 um, half the mirror diode, against
the same PB unit. Why: XN then trips at the diode's own Vgs, so Z equals M
at the trip and the second stage needs no X - Y there, which removes the
clamp's leakage and most of the systematic trip.

Figures from the loop bench: trip -1.00 mV and td_loop 6.69 ns at ff,
1.62 V, 85 C, -0.20 mV and 5.96 ns at ff, 1.98 V, -40 C, +0.10 mV and
7.56 ns at tt, 1.8 V, 27 C, and +0.46 mV and 9.62 ns at ss, 1.62 V, 85 C.
Centring the trip takes away the early trip that had shortened the slow
cases, and Z must rise further. The slowest case is 0.89 ns over attempt 6's,
so the delay range misses at the top. The capacitance, offset and sweep
were not run. Not kept.

5.11 Result of attempts 7 to 9
------------------------------

A clamp on X with the pair well on VDD removes the input capacitance's
movement with temperature (41 fF against 702 fF at tt), with the offset,
current and supply movement held, but it moves the static trip at ff and
85 C. The clamp must be strong at 85 C, where the lvt threshold is lowest,
and must leak nothing at the X - Y of the trip, so the second stage's
systematic offset has to be removed without slowing the ss case to centre
the trip as well. Attempt 8 is kept with that trip, because in the macro the
capacitance's movement cost 7% of drift and the trip's movement costs about
1.4% of the half period at ff, 1.62 V only.

5.12 Second pair's headroom with high passives at ff
----------------------------------------------------

With ff transistors and the kit's high resistor and capacitor corner, each
MIM drawn to its typical capacitance, the macro trimmed at 27 C and 1.8 V
(code 123) and run at 1.62 V gave 4.0007 MHz at 27 C, 3.9479 MHz at -40 C
and 4.1255 MHz at 85 C, a drift of -1.32% and +3.12% against the
specification's 2.5% (crossdrift bench, ``signoff sim signoff/comrel.toml
crossdrift --corner ff``, on the circuit of 5.9). The drift bench takes ff
with the kit's low passives only, and make crossings held this case to the
frequency window alone, so neither saw it. The crossdrift bench and its row
drift_passives_high now hold the case in CI.

Cause: the second pair's tail T2 sits one lvt Vsg above X and Y, and its
drains one NMOS diode Vgs above VSS. High resistors lower the bias block's
current more than they raise the first stage's loads, so X and Y sit lower,
and T2 with them. With 74 to 81 mV from T2 to M the pair runs in triode, the
trip stage fires well before balance, and the trip falls further as the
device warms. The operating point and static trip of one comparator with the
bias block and the comp bench's latch load, both inputs at 0.39 V and
1.62 V, are given in the following table (a deck run by hand, not
committed). The margin is the pair's Vsd - Vdsat.

==========================  =============  =============  ==============
Case                        T2 - M (mV)    Pair margin    Static trip
                            27 C, 85 C     27 C, 85 C     27 C, 85 C
==========================  =============  =============  ==============
tt                          143, 131       +5, -40        -1.7, -3.6
ff, low passives            119, 116       -47, -91       -3.8, -8.8
ff, high passives           81, 74         -69, -118      -6.6, -18.6
==========================  =============  =============  ==============

The circuit of 5.9 and three changes to it were run on the same deck over
30 cases (tt, ss, ff, ff with high passives and ss with low passives, at 1.62
and 1.98 V and -40, 27 and 85 C). Their worst figures are given in the following table, each worst
case being ff with high passives at 1.62 V and 85 C, except the second
tail's, which is ss with low passives at 1.62 V and 85 C.

===================================================  ===========  ===========  ===========
Variant                                              Pair margin  Trip         Second tail
===================================================  ===========  ===========  ===========
well on T2 (5.9)                                     -117.6 mV    -18.6 mV     230.5 mV
well on VDD                                          +23.0 mV     -1.7 mV      137.8 mV
mirror and trip device W = 4 um, L = 0.75 um         -27.0 mV     -2.7 mV      240.3 mV
mirror and trip device nfet_01v8_lvt                 -20.7 mV     -3.7 mV      238.2 mV
===================================================  ===========  ===========  ===========

The well on VDD was kept. The body effect raises the pair's threshold by
about 0.1 V and lifts T2 with it (T2 - M 168 mV at the worst case), with no
device resized, so the capacitance of X, Y, Z and M and the trip device are
as before. Lowering the mirror diode instead gained less, and the wider
devices load Z and M. The loop bench (comp_td.sp, one case each, side
45.65 um) gave the figures in the following table.

==============================  ====================  ====================
Case                            td_loop, trip (5.9)   td_loop, trip (kept)
==============================  ====================  ====================
tt, 1.8 V, 27 C                 7.01 ns, -1.58 mV     6.76 ns, -0.32 mV
ff, high passives, 1.62 V, -40  7.59 ns, -2.82 mV     7.59 ns, -0.31 mV
ff, high passives, 1.62 V, 27   6.38 ns, -6.72 mV     7.71 ns, -0.73 mV
ff, high passives, 1.62 V, 85   1.49 ns, -18.63 mV    7.26 ns, -1.87 mV
ss, 1.62 V, -40 C               8.45 ns, -0.34 mV     8.09 ns, -0.13 mV
ff, 1.98 V, 85 C                4.59 ns, -6.71 mV     5.33 ns, -0.79 mV
==============================  ====================  ====================

The period at tt, code 64, fell from 249.44 to 248.87 ns in that bench, so
the MIM side was raised from 45.65 to 45.71 um, which brought
function_typical from 4.0172 to 4.0075 MHz (``signoff sim
signoff/comrel.toml osc --corner tt``). With both changes crossdrift gave
3.9676 MHz at 27 C and a drift of -0.51% and +0.16%, and the drift bench
-0.41 to -0.21% at tt, -0.55 to -0.13% at ss and -0.47 to -0.20% at ff
(signoff sim at each corner, the tt run made before the side changed).
make comp-sweep on the kept circuit gave a static trip of -1.54 to
-0.09 mV against -8.93 to -0.28 mV, and td_loop 5.14 to 8.47 ns against
4.26 to 8.66 ns (block sweeps record, section 2).

One row lost margin. With the well on VDD the pair's threshold, and so T2,
follow VDD through the body effect, and from 1.62 to 1.98 V td_loop at ss,
-40 C now falls by 0.99 ns against 0.82 ns. The supply bench at ss gave a
change of 0.896% against 0.773% on the circuit of 5.9, against the
specification's 1% (``signoff sim signoff/comrel.toml supply --corner ss``
on each). The mechanism of the extra 0.17 ns was not isolated further. The
comp bench prints the second pair's margin with both inputs at 0.47 V, held
at zero or more by the own row comp_pair_headroom at every corner, and make
crossings gives it, with the drift, at each crossing.

The CI run of commit d25a3d6 gave the same crossdrift and supply figures,
an offset sigma of 2.07 mV against 2.21 mV, and a comparator noise in the
model bench of 111.6 uV at tt and 147.8 uV at ff against 167.6 and
284.5 uV in the CI run of commit 88fc08d, so the comparator's jitter term
fell from 49.7 to 33.2 ps at tt and from 78.5 to 40.9 ps at ff. Why the
noise fell that far was not examined.
