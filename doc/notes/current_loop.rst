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

3 Open items
------------

The following items are known and not yet fixed.

3.1 Systematic error of k
    The two series units do not behave exactly as one unit of twice the
    length. k is 1/16.36 at tt (2.2% low), and it moves by about 0.7% between
    corners (0.0611 at tt, 0.0615 at ss, 0.0607 at ff). The core's capacitor
    centring absorbs the tt value, but the corner spread enters the frequency
    budget.

3.2 Bias settling with the full gate load
    With 36 unit loads on each of PB and NB, PB comes within 7 mV of its
    final value (about 10% of the unit current) 0.56 us after ON at tt and
    0.58 us at ss. It comes within 0.7 mV after 1.0 us. This misses the
    0.5 us start-up budget by the stricter reading.

3.3 Tail headroom at ss, -40 C
    The tail's Vds - Vdsat is 0.17 V at ss, -40 C, 1.62 V and 0.23 V at ss,
    27 C, below the 0.2 to 0.3 V expected in the architecture (section 3).
