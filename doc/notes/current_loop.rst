Current loop design notes
=========================

1 Design
--------

The current loop consists of the bias, the OTA and the mirror. The OTA forces VREF
across the bank (trim mode) or the replica (run mode) by driving the gate line of
degenerated PMOS sources. Every source is built from one unit, a
pfet_01v8_lvt of W = 10 um, L = 5 um over a 20 kohm res_high_po, which carries
7.5 uA at 0.15 V of degeneration. The bank, REXT and replica branches each hold
eight units in parallel, and the caps branch holds two units in series, so k is
1/16 by construction. The OTA is a pfet_01v8_lvt pair into an NMOS mirror,
followed by an NMOS common-source stage, with a 2.9 pF MIM Miller capacitor and
a 15 kohm nulling resistor.

The bias is a constant-gm cell with a 1:4 NMOS density ratio and a
res_high_po resistor, and its PB and NB lines set 2.5 uA units in the OTA,
the comparators, the StrongARM and the mirror. Its PB diode is three units
wide, with the rest of that branch scaled to match, so the unit current is
that of a one-unit diode while PB settles twice as fast (section 2.13).

At enable the gate line is precharged by four diode-connected units that sink
7.5 uA each from NB units, for 0.45 us at tt and 0.37 us at ss. For about half
that time the OTA holds its second-stage input at a replica of its operating
voltage, and while ON is low the Miller capacitor is held at zero volts. With
both measures the capacitor starts close to its final charge.

2 Design failures
-----------------

2.1 Gate-line headroom with pfet_01v8 sources
    A pfet_01v8 unit needs 1.39 V of source-gate voltage at ss, -40 C. With
    1.62 V and 0.15 V of degeneration, the gate line would have to sit at
    about 0.1 V, and the OTA output stage cannot reach it. The sources were
    changed to pfet_01v8_lvt, which puts the gate line at 0.39 to 0.51 V at
    that corner.

2.2 Matching of the 1/16 caps source
    The kit gives pfet_01v8_lvt a threshold mismatch of 10.9 mV um, about twice
    that of pfet_01v8. A caps source made of one unit against sixteen replica
    units would need about 60 um2 per unit to meet a sigma of k under 0.5%,
    which would load the gate line with more than 20 pF. The ratio is therefore
    made as eight units in parallel against two units in series. Sigma of k
    is about 0.79 of the unit sigma, and the gate-line load stays near 7 pF.

2.3 Precharge window with inverted polarity
    In the first netlist the NOR output of the one-shot was named as the
    inverted signal. At the operating point the precharge was therefore on
    for good. The diode units loaded the gate line, the DC loop gain fell to
    -4.8 dB and the offset was 70 mV. The two nodes were swapped.

2.4 Bank source in triode at ss, code 127
    With 240 kohm in the cascode bias, the cascode gate sat too high. At ss,
    -40 C and 70 uA the source units had 0.16 V of Vds against a Vdsat of
    0.29 V, and the loop's crossing fell to 0.58 MHz. The resistor was raised
    to 360 kohm. At code 127 the source then keeps 0.05 V above Vdsat at ss,
    -40 C and the cascode keeps 0.12 V above Vdsat at ff, 85 C.

2.5 Offset from switch leakage at ff, 85 C
    The loop offset was 0.9 mV at ff, 85 C, against a few tens of uV at the
    other corners. Longer NMOS loads did not change it. The cause was about
    17 nA of subthreshold leakage from minimum-length off-state switches into
    the high-impedance first-stage output, divided by a pair gm of 22 uS. The
    switches on that node and on the Miller capacitor node were lengthened to
    0.5 and 1 um, and the offset fell to 0.09 mV.

2.6 Miller capacitor slewing at enable
    The pair's current over the Miller capacitor limits the gate-line slew to
    about 0.3 V/us at ss, so a gate line left to slew from VDD takes several
    microseconds. A precharge on the gate line alone fights the OTA's local
    Miller loop, because the capacitor's charge must still pass through the
    first stage. The capacitor is therefore held at zero volts while ON is low,
    with the nulling resistor opened, and the second-stage input is preset
    during the window. Run mode at code 64 then settles to 1% of I(REPTOP)
    0.87 us after ON at tt and 1.06 us at ss.

2.7 Closed-loop time constant at ss
    With a 3.2 pF Miller capacitor the run-mode step response at ss, code 127
    had a 63% time of 172 ns. The capacitor was reduced to 2.9 pF, which gives
    104 to 160 ns in the four cases. The lowest phase margin is then 62 deg
    (ff, run mode, code 0).

2.8 Long pull-up in the bias start-up
    A pfet_01v8 of W = 0.42 um, L = 20 um stopped the simulator at ss with a
    negative Pclm. The weak start-up pull-up is made of three L = 8 um devices
    in series instead.

2.9 Cascode headroom hot at low supply
    The cascode gate sits an I R drop of the bias current and one lvt Vsg
    below VDD. The drop rises with temperature and does not follow VDD, so at
    ff, 85 C, 1.62 V the bank, REXT and replica cascodes were 4 mV inside
    saturation (Vsd - Vdsat of -3.8 mV, mirror bench with ICHG at its run-mode
    voltage). The bias resistor was shortened from 360 to 300 kohm, which
    moves headroom from the sources to the cascodes. Over tt, ss and ff at
    -40 and 85 C and 1.62 and 1.98 V the smallest margins are then 41 mV for
    the sources (ss, -40 C, 1.62 V) and 28 mV for the cascodes (ff, 85 C,
    1.62 V), both from ``signoff sim signoff/comrel.toml mirror --samples 0``
    with ``--at`` each supply and temperature. The margins are thin because
    the drop tracks neither VDD nor the devices' Vt. A cascode bias from a
    replica of the degenerated source would track both.

2.10 Bias settling with the macro's gate load
    In the top cell PB drives 34 unit gates outside the bias, six in the
    OTA (tail, second stage and preset), twelve in each comparator tail and
    four in the StrongARM preamplifier tail. NB drives 13, the mirror's
    cascode bias and its precharge sinks. ptat has its own bias and loads
    neither line. With the bias's own gates and 30 fF of wire, PB carries
    0.81 pF and NB 0.27 pF at tt, 27 C. The PB diode's gm of 17.6 uS and the
    NB diode's 22.6 uS would settle the two nodes alone with 46 and 12 ns,
    and the loop's positive feedback stretches this. An AC run of PB's
    impedance on a copy of the bias bench gives a loop time constant of
    138 ns at tt, 141 ns at ss, -40 C and 158 ns at ss, 85 C. From ON the
    start-up pulls PB well below its operating point, the unit current
    peaks at 3.7 to 14 times its final value for about 30 ns, and the rest
    is the loop's relaxation. The step from 10% to 1% alone takes 2.3 time
    constants, 0.32 us, so 1% within the 0.5 us budget needs a time constant
    under about 0.1 us whatever the kick. A start-up device 5 to 19 times
    weaker (XMST W = 0.42 um, L = 1 to 4 um) cut the peak to as little as
    2.0 times and did not shorten the slowest 1% time (0.84 to 0.86 us,
    against 0.84 us).

    The bias bench (benches/blocks/bias.sp) loads the bias with kit devices
    of those sizes. The preset units and the precharge sinks have their
    drain at their source, as outside the precharge window, and the
    StrongARM tail has its source at VDD, as in trim mode, which gives the
    largest gate load. One PB and one NB unit serve as probes. The bench
    prints when each probe's current last enters 10% and 1% of its final
    value, after ON and after a 5 us supply ramp with ON tied to the supply
    reaches 90%. make bias-sweep runs it at the 27 cases of the other
    sweeps. On the first cut's bias it gave PB and NB within 10% 0.35 to
    0.49 us and within 1% 0.60 to 0.84 us after ON, and within 1% 0.32 to
    0.51 us after the ramp. The 0.56 and 0.58 us first noted for 10%
    assumed 36 unit loads on NB as well. The attempts below aim at 1% within
    0.5 us in every case, after ON and after the ramp, with the unit current
    unchanged.

2.11 NMOS ratio of 16 (bias attempt 1)
    XMN2 went from 4 to 16 units and the resistor from 37 to 62 kohm
    (l = 269.1 um), which keeps 2.471 uA at tt, 1.8 V, 27 C and lowers the
    loop gain. The time constant fell to 100 ns at tt, and PB and NB came
    within 1% 0.50 to 0.67 us after ON in six cases of the sweep, among them
    the first cut's slowest (ss at 1.8 and 1.98 V, 85 C). The unit current
    moved by -3.7% (ff, 1.98 V, 85 C) to +5.7% (ss, 1.62 V, -40 C), and
    every block's current with it. It was not kept.

2.12 PB diode of two units (bias attempt 2)
    XMP2 became two units, XMN2 eight units and the resistor two of 37 kohm
    in parallel. Every device of the PB branch then runs at the first cut's
    current density at twice the current, and the loop's operating point
    is the same. The start-up's three pull-up devices were also reordered,
    so that only the one at the sense end is switched by onb. With all
    three switched, their gates pulled sense 0.2 to 0.4 V below VSS at ON
    and the kick came about 40 ns late. The reorder alone moved the first
    cut's slowest 1% time from 0.84 to 0.80 us. The time constant fell to
    84 ns at tt. Over the 27 cases PB and NB came within 1% 0.36 to 0.51 us
    after ON, 6 ns over the budget at ss, 1.8 V, 85 C, and 0.27 to 0.43 us
    after the ramp. The bias drew 2.5 uA more. It was not kept.

2.13 PB diode of three units (bias attempt 3, kept)
    As section 2.12, with three diode units, twelve XMN2 units and three
    resistors in parallel. PB is pulled to VDD while off by one switch for
    each diode unit. The switch leaks into PB when hot, and with a single
    switch for three units the unit current rose by 0.64% at ff, 1.98 V,
    85 C, which would take about 6 mV of the cascodes' 28 mV margin of
    section 2.9. The time constant is 68 ns at tt, 69 ns at ss, -40 C and 78 ns at
    ss, 85 C. make bias-sweep gives PB and NB within 10% 0.16 to 0.24 us and
    within 1% 0.29 to 0.42 us after ON, and within 1% 0.25 to 0.40 us after
    the ramp (block sweeps, section 9). The unit currents equal the first
    cut's within 0.001% in every case. The bias draws 10.4 uA at tt, 1.8 V,
    27 C instead of 5.4 uA (6.9 to 14.8 uA over the cases), so the macro's
    supply current rises by about 5 uA.

    With this bias, ``signoff sim signoff/comrel.toml ota --corner tt,ss,ff
    -j 1 --schematic`` gives the first cut's figures (phase margin 61.87 to
    83.83 deg, tail margin 0.166 V at ss), and ``signoff sim
    signoff/comrel.toml mirror --samples 0`` with ``--at`` gives 41.3 mV for
    the bank, REXT and replica sources at ss, -40 C, 1.62 V and 27.8 mV for
    the cascodes at ff, 85 C, 1.62 V. The current loop alone (bias, OTA,
    mirror and array in run mode at code 64, a transient without the
    comparators' load) settles to 1% of its branch current 0.70 us after ON
    at ss, against 0.77 us with the first cut's bias. The whole macro was
    not run with it. It is kept.

2.14 Tail headroom at ss, -40 C
    The OTA tail's margin above saturation is what the supply leaves after
    VREF, the pair's Vsg and the tail's own Vdsat. The terms below come from
    ``signoff sim signoff/comrel.toml ota --corner ss -j 1 --schematic`` and
    a copy of its deck that prints the tail's and the pair's operating
    point, at ss, 1.62 V, -40 C with the kit's high and low resistor files.

    ======================  ==============  ==============
    Term                    High resistors  Low resistors
    ======================  ==============  ==============
    VDD                     1.620 V         1.620 V
    VREF at the pair        0.593 V         0.593 V
    pair Vsg                0.683 V         0.706 V
    tail Vdsat              0.179 V         0.218 V
    tail margin             0.166 V         0.103 V
    tail current            1.63 uA         2.51 uA
    ======================  ==============  ==============

    VREF is 0.600 V through the bench's 500 ohm into its 40 kohm stand-in
    for the divider. The pair is in weak inversion (gm/Id of 19/V), and its
    Vsg is its threshold, 0.690 V for pfet_01v8_lvt at L = 1 um at that
    corner. The tail's Vdsat is the overdrive of every PB unit at that
    current and moves only with the bias line. The pair must therefore give
    35 mV at ss and 97 mV with low resistors. Its Vsg falls by about as
    much at ff, 85 C, where it is 0.34 V, and the pair's own margin there
    (0.187 V) falls with it. The tail margin with low resistors and the pair
    margin at ff summed to 0.29 to 0.31 V for every pair geometry tried.

    The attempts ran benches/ota.sp on copies of ota.spice with the model
    headers of make crossings, at tt, ss and ff, at ss, 1.62 V, 27 C and at
    the three other crossings, on the schematic array as ``--schematic``
    does. The phase margin at ff was also taken with the extracted array,
    and the gain margin from the same loop gain. The settling of the
    current loop alone was taken as in section 2.13. None of the attempts
    changed the OTA's current.

2.15 Shorter input pair (OTA attempt 1)
    The pair went to W = 16 um, L = 0.5 um. pfet_01v8_lvt's threshold is
    25 mV lower at L = 0.5 um than at 1 um, and the pair's Vsg fell by
    117 mV. The tail kept 0.280 V at ss, -40 C, 0.358 V at ss, 27 C and
    0.219 V with low resistors. The pair's output conductance rose 3.4 times
    at ss and 6 times at ff, so the lowest loop gain fell from 76.5 to
    64.0 dB and the largest offset rose from 0.092 to 0.410 mV (ff). It was
    not kept.

2.16 Wider input pair (OTA attempt 2)
    The pair went to W = 64 um in four fingers at L = 1 um. It went deeper
    into weak inversion, its Vsg fell by 104 mV, and the tail kept 0.270,
    0.348 and 0.209 V. At ff its gm rose by 31% (21.9 to 28.7 uS) and the
    crossing from 2.08 to 2.53 MHz, so the phase margin at ff fell from 61.9
    to 57.6 deg, and from 58.3 to 53.6 deg with the extracted array, under
    the 55 deg limit. The lowest loop gain fell to 71.4 dB. It was not kept.

2.17 Large pair and a larger nulling resistor (OTA attempt 3)
    The pair went to W = 200 um in ten fingers at L = 2.5 um, long enough to
    hold the loop gain at the first cut's, and Rz went from 15 to
    30 kohm (l = 128 um) to win back the phase margin. The tail kept 0.266,
    0.349 and 0.206 V, the phase margin was 63.6 to 94.4 deg on the three
    corners (59.2 deg at ff with the extracted array), the lowest loop gain
    76.6 dB and the largest offset 0.096 mV. The zero then sits below the
    crossing, which rises up to 1.8 times, and the lowest gain margin fell
    from 27.3 to 10.3 dB (ff, trim mode, code 0). The pair puts about 1 pF
    of gate on each input and on the tail, and the current loop alone
    settled to 1% 1.67 us after ON at ss, against 0.70 us and against the
    1.5 us that the start-up budget gives the gate line (architecture,
    section 5.8). It was not kept.

The figures of the first cut and of the three OTA attempts are given below,
on the schematic array unless the row says otherwise. The lowest and largest
figures are taken over tt, ss and ff, codes 0 and 127 and both modes.

==========================================  =========  =========  =========  =========
Figure                                      First cut  2.15       2.16       2.17
==========================================  =========  =========  =========  =========
tail margin, ss, -40 C (V)                  0.166      0.280      0.270      0.266
tail margin, ss, 27 C (V)                   0.228      0.358      0.348      0.349
tail margin, low resistors (V)              0.103      0.219      0.209      0.206
pair margin at ff (V)                       0.187      0.074      0.105      0.105
phase margin, lowest (deg)                  61.9       62.1       57.6       63.6
phase margin at ff, extracted array (deg)   58.3       58.3       53.6       59.2
gain margin, lowest (dB)                    27.3       25.4       23.8       10.3
loop gain, lowest (dB)                      76.5       64.0       71.4       76.6
offset, largest (mV)                        0.092      0.410      0.174      0.096
current loop within 1% after ON, ss (us)    0.70       0.68       0.78       1.67
==========================================  =========  =========  =========  =========

3 Open items
------------

The following items are known and not yet fixed.

3.1 Systematic error of k
    The two series units do not behave exactly as one unit of twice the
    length. k is 1/16.36 at tt (2.2% low), and it moves by about 0.7% between
    corners (0.0611 at tt, 0.0615 at ss, 0.0607 at ff). The core's capacitor
    centring absorbs the tt value, but the corner spread enters the frequency
    budget.

3.2 Tail headroom at ss, -40 C
    The OTA tail keeps 0.166 V above saturation at ss, -40 C, 1.62 V,
    0.228 V at ss, 27 C and 0.103 V with ss transistors and low resistors at
    -40 C, 1.62 V (make crossings), against the 0.2 to 0.3 V of design review
    finding DR-3. The three attempts of sections 2.15 to 2.17 reached 0.27
    and 0.21 V, and each lost loop gain, phase margin with the extracted
    array, or gain margin and start-up time, so none was kept. The tail's
    Vdsat could only fall with a gate bias of its own below PB's overdrive,
    which takes about one more unit of current in an OTA already at its
    10 uA budget. That was not tried.

4 Revision 4
------------

The caps source is made of two units in parallel, identical to the eight of
the replica (same pfet_01v8_lvt unit over the same 20 kohm res_high_po at
0.15 V), so k = 1/4 is a unit count and carries 15 uA at the replica's 60 uA.
Its cascode keeps the others' density (W = 7.5 um, L = 1 um). The units take
the gate line directly; a gate filter was tried and removed (4.3).
The systematic error of section 3.1 belonged to the series pair, and k is now
within 0.1% of 1/4 at every corner. Over 40 samples at tt the sigma of k is
0.274% and that of the REXT copy 0.170% (``signoff sim signoff/comrel.toml
mirror --corner tt``).

The mirror bench holds C1 at VTH + 30 mV (0.43 V) through the core's own
steering switch, with the core's latch started on C1. The table below gives
the caps branch at that point (``signoff sim signoff/comrel.toml mirror
--samples 0``, one run each). Margins are Vsd - Vdsat.

==========================  =======  =======  =======  ===========
Figure                      tt       ss       ff       ff, 1.62 V
==========================  =======  =======  =======  ===========
k, % of 1/4                 99.999   99.917   100.000  100.02
ICHG (V)                    0.560    0.736    0.491    0.491
caps source margin (mV)     201      37       352      172
caps cascode margin (mV)    340      265      318      129
==========================  =======  =======  =======  ===========

The smallest margins of the other branches are unchanged by this revision
(37 mV for the sources at ss and 28 mV for the cascodes at ff, 1.62 V).

4.1 Gate-line noise on the caps source
    The noise of the ramp current, integrated over a 125 ns half period
    and divided by 15 uA, was taken from a ``.noise`` run of the run-mode
    loop at tt (bias, OTA, mirror and schematic array, 1 kHz to 300 MHz,
    weighted by the window of a 125 ns integration). Two copies of the caps
    branch, one on the gate line and one on a noiseless gate, gave 40.9 ps
    and 14.1 ps. The gate line, not the units, dominates. It carries the
    OTA's NMOS loads and the bias's noise (the largest transistor shares of
    the run), with much of it as flicker below 100 kHz, where a 125 ns
    window passes noise in full. More degeneration would not help the part
    that the loop itself imposes on the replica current, so the caps gate
    was filtered. The budget is about 20 ps a half period.

4.2 Filter resistor noise (filter attempts 1 to 3)
    A series resistor puts its own thermal noise on the gate, and below the
    filter's corner the gate sees about kT/C of it. Through the units' gm of
    about 87 uS (two degenerated units) this is of the order of the budget
    for any capacitor that fits. The gate line's flicker below the corner
    also still passes. The filters tried, with their figures from the same
    ``.noise`` run:

    =====================================  ==========  =============
    Filter                                 Time const  Noise (ps)
    =====================================  ==========  =============
    none                                   --          40.9
    600 kohm, two W = L = 10 um gates      1.3 us      27.0
    300 kohm, four gates                   1.3 us      24.9
    600 kohm, four gates                   2.5 us      23.7
    150 kohm, eight gates                  1.3 us      23.5
    =====================================  ==========  =============

    The budget of about 20 ps a half period is not met. The best figure was
    23.5 ps, from 800 um2 of gate capacitor. The 600 kohm filter with two
    gates (27.0 ps) is kept, because it settles in the same time with a
    quarter of the area, and a slower filter would lag the gate line after
    a supply step. The rest must come from the gate line itself, mainly the
    OTA's NMOS loads and the bias.

4.3 Gate filter left stale by a brown-out
    The 600 kohm filter of 4.2 was bypassed only in the precharge window,
    which opens on a rising ON. In the start-up bench's brown-out with EN
    tied to the supply, ON never fell, the filter capacitors kept the gate
    they had when the supply dipped, and the period ran 208 ns against a
    settled 249 ns, then crept back with the filter's 1.3 us over 4 us (tt).
    After the supply ramp the period also settled with that time constant,
    so a frequency window opened 3 us after enable was still moving. The
    filter was removed, and the caps units take the gate line, which the
    OTA settles in about 0.2 us. The charging source's noise then stands at
    the 40.9 ps of 4.1, against the budget of about 20 ps a half period,
    which the jitter row (a stretch row) carries.

5 Open items of revision 4
--------------------------

5.1 Spread of the cascode bias
    Over 40 samples at ss the source margin of every branch has a sigma of
    about 61 mV, and reaches -140 mV in the worst sample (37 mV at tt). The
    cascode gate sits the bias unit's 2.5 uA times 300 kohm below VDD, so
    the unit's current mismatch (a W = 1 um, L = 2 um nfet_01v8) moves it by
    about 6% of 0.75 V. A larger sink unit, or a cascode bias from a replica
    of the degenerated source, would remove it. One attempt replaced the
    sink unit by 16 units, four strings of four in series, for a quarter of
    its spread. The strings carried less than one unit's current, because
    the upper devices of each string see body effect, so the cascode gate
    rose and the nominal source margin at ss fell from 37 mV to -14 mV
    (mirror bench at ss, one run). It was not kept, and the spread stands
    as an open item in signoff/pending. No row is taken over mismatch at ss,
    so no row shows it.
