==========================
Integration design notes
==========================

1 Whole-macro benches
=====================

The whole macro is simulated with the synthesized controller in Icarus,
co-simulated through d_cosim, with its outputs buffered by the kit's
sky130_fd_sc_hd__buf_2 at transistor level. The failures below were met while
bringing the blocks together, and each note gives the cause and the fix.

2 Design failures
=================

2.1 Controller outputs unknown in co-simulation
    Every code bit of the synthesized controller read as unknown (mid-rail at
    the bridges), although the same netlist passed a plain Icarus testbench.
    The input bridges had separate low and high thresholds, so a 5 ns clock
    edge spent a few picoseconds in the unknown band and clocked unknowns into
    the kit's flop primitives. The bridges now use one threshold at half the
    supply.

2.2 Isolation cells in the synthesized netlist
    The first synthesis mapped two gates onto sky130_fd_sc_hd__lpflow cells,
    which need a second supply that the macro does not have. The mapping now
    excludes the lpflow and probe cells.

2.3 One transient per ngspice run with Icarus
    A second transient in the same ngspice run hangs when d_cosim runs Icarus,
    also after reset or after reloading the circuit, while Verilator's shared
    library restarts. The supply and start-up benches were therefore written
    as one transient each, with the supply stepped and the start-up cases in
    sequence. The drift bench needs three temperatures, which ngspice cannot
    change within a transient, so it runs as a command bench with one ngspice
    run for each code and temperature.

2.4 Timestep stall at a TRIM_CLK edge
    The trim runs stopped with "timestep too small" at the ninth TRIM_CLK edge,
    with the controller co-simulated and the kit's buffers on its outputs. The
    same deck passed without the buffers or with a coarser time step, and the
    method, the charge tolerance and the voltage tolerance made no difference.
    The absolute current tolerance was raised from 1 pA to 100 pA in the bench
    fixture, which is still four orders below the smallest bias current.

2.5 Capacitor side held by the bench
    After the MIM side was re-centred in the top cell the frequency did not
    move, because the bench fixture passed its own copy of the side to the
    macro. The fixture now leaves the side to the top cell, and only the
    frequency bench overrides it, for the corner's typical capacitance.

2.6 Pull-down model at ss
    The operating point failed at ss, -40 C with a singular body node in the
    pin pull-down, a single nfet_01v8 of L = 20 um. The pull-down is now two
    L = 8 um devices in series, which the model handles at every corner.

2.7 Kit sheet parameter not overridden
    The first attempt to move the res_high_po sheet alone redefined its kit
    parameter after the model lines, and then with alterparam. The divider
    ratio did not move in either case, because the redefined parameter kept
    its library value. The crossed-sheet bench now writes a run-time copy of
    the kit's nominal resistor parameter file with the one sheet scaled, and
    includes it in place of the original.

2.8 Controller not loaded from a path with capitals
    In a checkout whose path held capitals, every command bench ran without
    the controller: ngspice lowercases the strings of a model line, so the
    co-simulation could not open its compiled model, warned of zero ports and
    went on. The trims reported no result, the drift runs never enabled the
    oscillator, and two runs hung in the co-simulation's thread hand-over.
    The command benches now copy the compiled controller into the run folder
    under a lower-case name, and a log that reports a file it cannot open or
    a port count that does not match now voids the run.

2.9 Trim on a rail at two crossings
    With ss transistors and the kit's low resistor corner the trim at 27 C and
    1.8 V ended at code 0, and with ff transistors and the high resistor
    corner at code 127 (make crossings). The transistor corners also set the
    poly CD (sw_polycd, +5.5 nm at ss and -5.5 nm at ff), which widens or
    narrows every 0.35 um res_high_po unit of the bank. With typical
    resistors this alone moves the bank by -3.2% at ss and +3.5% at ff, and
    the two crossings add it to the opposite sheet corner. The bank was
    measured at codes 0 and 127 from operating points of the array alone (its
    schematic) at 27 C and 1.8 V with the model files of each case, in the
    same way as the trim bench measures the bank at the code found. The table
    below gives the first bank, with its ratio to tt, which is the same at
    both codes within 0.01%.

    ================  ===========  =========  ===========  ===========  =====
    Case              Transistors  Resistors  Code 0       Code 127     Ratio
                                              (kohm)       (kohm)
    ================  ===========  =========  ===========  ===========  =====
    tt                tt           typical    12.112       8.5812       1.000
    ss_cold_low       ss           high       13.342       9.4521       1.102
    ff_hot_low        ff           low        10.685       7.5701       0.882
    ss_passives_low   ss           low        9.9940       7.0808       0.825
    ff_passives_high  ff           high       14.265       10.106       1.178
    ================  ===========  =========  ===========  ===========  =====

    The first bank met REXT only for ratios from 0.826 (code 0) to 1.165
    (code 127), so neither crossing could be trimmed. The search clears a
    bit when the bank is below REXT. It therefore ends at code 0 unless the
    bank at code 1 is still above REXT, and at code 127 unless the bank at
    code 127 is below it. At the low end the bank at code 0 must stay one LSB
    and the offsets of the bank error budget (0.45% without quantization)
    above REXT, and at the high end the bank at code 127 must stay the
    offsets below it. Over ratios of 0.825 to 1.178 this needs G(127)/G(0) of
    at least 1.445, which is an LSB of 0.35% at code 0, so the LSB and the
    reach cannot both be held tighter.

    R0 is now 22 strings of 5 units in place of 29 strings of 6, and the
    unit is 52.94 um long in place of 57.63 um. R0/R1 rises from 0.207 to
    0.228, and every branch is still built of the one unit. The same runs on
    the new schematic give the figures below.

    ================  ===========  ===========  ==============
    Case              Code 0       Code 127     Bank against
                      (kohm)       (kohm)       REXT at the end
    ================  ===========  ===========  ==============
    tt                12.240       8.4300
    ss_cold_low       13.483       9.2855
    ff_hot_low        10.797       7.4369
    ss_passives_low   10.100       6.9565       +1.00% at code 0
    ff_passives_high  14.415       9.9273       -0.73% at code 127
    ================  ===========  ===========  ==============

    The bank now meets REXT for ratios from 0.817 to 1.186 of tt, with
    G(127)/G(0) = 1.452, and gives 9.970 kohm at code 64 at tt. The largest
    step is 0.357% at code 0 and the smallest 0.246% at code 127, at ss and
    at ff (make match-steps). The array holds 536 active units in place of
    664 and covers 42,507 um2 in place of 48,411 um2. The checks run on the
    new array are listed below: the array's own sign-off (signoff run
    signoff/comrel_array.toml), the trim bench at tt with the extracted array
    (signoff sim signoff/comrel.toml trim --corner tt), and one trim of the
    whole macro at each of the two crossings that ended on a rail.

    ============================  ==========================================
    Run                           Result
    ============================  ==========================================
    comrel_array sign-off         SIGNOFF PASS, replica_match 0.275% at 3
                                  sigma of 40 (first bank 0.238%), drawn
                                  bank equal to the schematic at codes 0,
                                  64 and 127
    trim bench at tt              code 62 from both entries, bank
                                  10.027 kohm, trim_error 0.269%
    trim at ss_passives_low       code 2, TRIM_FAIL low, bank 10.028 kohm
                                  (+0.28%)
    trim at ff_passives_high      code 123, TRIM_FAIL low, bank
                                  10.026 kohm (+0.26%)
    ============================  ==========================================

    The two trims at the crossings ran on the schematics with the controller
    co-simulated, entered from EN low at 27 C and 1.8 V with the model files
    of the crossing, as the first step of the freq bench in make crossings.
    The bank at the code found was taken from the array alone at 27 C and
    1.8 V with the same model files. make crossings was not run again in
    full, so its other figures in the block sweeps record come from the first
    bank, and the trim and freq benches at ss and ff were not run again.

2.10 Period noise from trapezoidal integration
    With ff transistors at 1.98 V and 85 C the period moved by up to 1% from
    cycle to cycle, while VTH at each crossing, the gate line and ptat's
    nodes held within 0.01 mV. At code 127 the mean of 12 cycles read
    5.98 MHz. The same run with a 0.5 ns maximum step, with reltol = 1e-4 or
    with Gear integration gave a steady 5.935 to 5.938 MHz (sigma 0.01 to
    0.08% a cycle), while trtol = 1 did not help (runs by hand, 4.5 us each).
    The trapezoidal default rang on the comparator's fast edges, which read
    0.7% high at 1.98 V only and inflated the supply figure at ff. Every
    simulation now uses Gear integration (the [spice] options of the
    sign-off configuration, and the sweeps' header). The Gear run took 122 s
    against 93 s for the trapezoidal run with trtol = 1. The frequency
    benches now run to 5.5 us in place of 9 us, since ptat settles sooner
    (threshold design notes, section 2.6).

2.11 Trim runs held to a 2 ns step
    A transient of 20 us took as much processor time in trim mode, with the
    oscillator held in reset, as in run mode, because the 2 ns step of every
    macro deck is also ngspice's largest step. A trim run of the revision 3
    macro entered from EN low at tt (25 us, extracted array) took 39 s with
    the largest step at 2 ns, 22 s at 5 ns, 16 s at 10 ns and 14 s at 20 ns,
    and every one gave code 62 with the same seven strobe errors within
    1 uV (2.142, -53.071, -25.432, -11.618, -4.704, -1.246 and 0.484 mV),
    so the trim's figures did not move at all against a margin of 0.73% on
    trim_error. Trim runs now take a 10 ns largest step. The oscillator runs
    keep 2 ns, because the same change moved them: a 5 ns step read
    4.131 MHz against 4.015 MHz, with a cycle-to-cycle spread of 1.7%.

2.12 Frequency windows and a settling threshold
    The frequency benches took their figures from 3.5 us after enable
    without a check that ptat had settled. Each window now takes Vc = a VREF
    - VTH averaged over its first and its last whole cycle, and a change of
    more than 0.5% voids the run (comrel/measure.py, vc_change_pct). With
    the revision 4 ptat (Vc within 1% in 0.98 to 2.33 us) the windows run
    from 3.0 to 4.4 us after a start at 0.2 us, and the supply bench holds
    each level for 1.2 us before its window, so it steps only after a window
    has shown Vc settled. At tt the period was steady to 0.02% from 2.1 us on
    (osc bench at code 64), and the windows' Vc changed by 0.01 to 0.19%
    (osc, drift and supply benches at tt). A window of 1.4 us holds about
    four cycles at code 0 at ss, so the frequency is taken over three or
    more whole cycles.

2.13 Start-up cases packed closer
    The start-up bench ran 31 us, most of it waiting for Vc readings 2.5 to
    3 us into each case. The cases now follow each other as soon as the
    previous case has shown its first cycles and phases (23 us), the late
    reading is replaced by Vc over the last two cycles before the next case,
    and three EN drops of 0.3 us are added, placed a third of a period apart
    after each restart so that one falls in each CLK phase at any corner
    (the bench fails if they do not). The DR-29 case was run once on the
    revision 3 macro (commit 17869d0) with this bench at tt: its shortest
    phase after the forced charge was 9.9% of the settled half period, and
    the EN drops gave 14.1%, so both cases can fail. The revision 3 latch in
    the revision 4 macro gave 50.8% in the charged case and 19.7% at the EN
    drops.

    In the first CI run of revision 4 the brown-out case at ff gave a phase
    of 2.8 ns: as the supply fell from 1.98 V through 1.08 V in 0.2 us, CLK,
    still high, followed it down through its mid level and back (startup
    bench, ff). No logic downstream runs there, so a phase is now judged only
    where the supply is above 90% of its value at both of its edges, the
    level from which the bench counts the supply as valid. The forced-charge
    and EN cases are untouched by this.

2.14 Mismatch draws not repeated from their seeds
    make mismatch and the 40 samples of make ptat-sweep put each sample's
    seed in its folder's .spiceinit as setseed. The same loop sample run
    twice gave k = 0.25127 and 0.24955 and an OTA offset of -0.46 and
    -1.87 mV, so the draws did not follow the seed, and two runs of make
    mismatch gave different sigmas for a, Vc, k and the OTA offset. The seed
    is now an .option seed line ahead of the model library in each sample's
    deck, which gave the same draw twice and a different one for another
    seed, and both targets were run again.

2.15 StrongARM bench shortened
    The sa bench swept REXT over +-4 mV in 90 strobes, 96 us a sample, and
    took about 15 of CI's processor minutes for its 40 samples. It now takes
    45 strobes (0.18 mV a strobe, 51 us a sample). With the bias block in
    place of the ideal units and the revision 3 StrongARM, the 40 samples at
    tt gave a sigma of 0.490 mV against 0.487 mV before (signoff sim sa, 40
    samples), 0.5% of the row's 0.51 mV margin, in 6.1 processor minutes.
    The StrongARM's loads were then changed (StrongARM design notes,
    section 3.5).
