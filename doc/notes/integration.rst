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
    corner at code 127 (make crossings). The crossings that keep transistors
    and passives together ended at codes 103 (ss) and 20 (ff), so the
    transistor corner moves the code by more than the margin left at each end
    of the bank. The cause of that movement was not found in this step, and
    nothing was changed. The frequency stayed within 3.90 to 4.01 MHz in both
    cases, but TRIM_FAIL would be raised, so the case is listed as unmet in
    the pending list.
