StrongARM trim comparator design notes
======================================

1 Design
--------

The trim comparator is a preamplifier followed by a StrongARM latch and an SR
output latch. The preamplifier is a pfet_01v8_lvt pair (W = 400 um, L = 3 um,
20 fingers) with its well at VDD, a tail of four PB units (10 uA) behind a
trim-mode switch, and 150 kohm res_high_po loads to VSS. Its gain is 10 to 14
and its output common mode is 0.63 to 0.72 V at the three corners, which
suits the NMOS input pair of the StrongARM. A 0.46 pF MIM capacitor on each
preamplifier output holds the node against the kick of the latch, and sets
the bandwidth near 2 MHz.

The StrongARM has an nfet_01v8 input pair of W = 8 um, L = 0.5 um, and
minimum-length cross-coupled devices with four precharge switches. Its clock
is STROBE AND TRIM, so it evaluates on the rising edge of STROBE and
precharges while STROBE or TRIM is low. Each latch output drives one equal
inverter into a NOR SR latch, which holds OUT between strobes. While TRIM is
low the SR latch is cleared, OUT is low, the preamplifier switch is open and
no static current flows. NB is not used.

The ports are listed in the table below.

========  =========  =====================================================
Port      Direction  Function
========  =========  =====================================================
VDD, VSS  supply     1.62 to 1.98 V
TRIM      in         trim mode, enables the preamplifier and the strobe
TRIMB     in         complement of TRIM
INP       in         V(REXT)
INM       in         VREF
STROBE    in         rising edge evaluates, low precharges
OUT       out        high when INP > INM at the last rising edge of STROBE
PB        in         PMOS bias gate, 2.5 uA per W = 2 um, L = 2 um unit
NB        in         not connected
========  =========  =====================================================

2 Results
---------

The figures below come from the schematic in the sa testbench, which drives
INP through REXT (10.0 kohm, 5 ohm and 5 pF) and INM through 500 ohm with a
40 kohm load. The input difference is swept from -4 to +4 mV over 90 strobes
at 1 MHz, in steps of 0.089 mV. Decision time runs from the 50% point of
STROBE to the 50% point of OUT with 4 mV of input. The systematic offset comes
from the same testbench with a sweep of -0.5 to +0.5 mV, and the preamplifier
gain from an AC run at the operating point. Each printed trip is the input at
the first strobe that sets OUT, so the true trip lies up to one step below it.
The ss and ff corners carry the kit's high and low passive corners.

=====================================  ================  ==========  ==========  ==========
Figure                                 Condition         tt          ss          ff
=====================================  ================  ==========  ==========  ==========
offset sigma                           40 seeds, tt_mm   0.52 mV
mean offset                            40 seeds, tt_mm   0.12 mV
systematic offset, 0.011 mV steps      no mismatch       0.005 mV    0.005 mV    0.005 mV
decision time, OUT falling / rising    no mismatch       1.4/1.6 ns  2.1/2.4 ns  1.7/1.8 ns
supply current, trim mode              no mismatch       9.4 uA      9.0 uA      10.1 uA
supply current, run mode (leakage)     no mismatch       8 nA        6 nA        0.42 uA
preamplifier gain                      operating point   11.9        13.9        10.2
=====================================  ================  ==========  ==========  ==========

The same sweep with equal source impedances on both inputs trips at
0.006 mV, so the kickback share of the systematic offset is below the 0.011 mV
step. The preamplifier adds about 1.1 pF to REXT. One testbench run takes 10
to 22 s of CPU time.

Outside the kit's corners, ss transistors with low sheet resistance at 1.62 V
and -40 C give an output common mode of 0.54 V, and the decision time grows to
about 100 ns. This is well inside the 0.5 us strobe, and the trip point does
not move. ff transistors with high sheet resistance at 1.62 V and 85 C trip at
the same point with a gain of 8.4.

3 Design failures
-----------------

3.1 Decisions near the trip were numerical noise
    With the default relative tolerance of 1e-3, the decision was not
    monotonic over a window about 1 mV wide around the trip, and the trip
    read -1.04 mV at ff. The latch input then differs by a few mV, which is
    below the default tolerance on a 1.8 V node, so the latch amplified the
    solver's error. The testbench sets reltol to 1e-5. Runs at 1e-5 and 1e-6
    give the same trip to within 0.2 uV.

3.2 Trip shifted by kickback through the source impedances
    Each strobe pulled the preamplifier outputs down by about 35 mV, and the
    gate-drain capacitance of the large input pair carried that step into
    REXT (1.1 mV) and VREF (1.6 mV). Because the two inputs have different
    source impedances, the trip moved by +0.08 mV at tt and +0.17 mV at ff
    against a testbench with equal impedances. A 0.46 pF MIM capacitor was
    added to each preamplifier output, which brought the shift below the
    0.011 mV sweep step at every corner.

3.3 Preamplifier pair in triode at ff with high sheet resistance
    With the well tied to the common source, the pair's source sat only 0.87 V
    above VSS at ff, 85 C. High sheet resistance raised the output common
    mode to 0.83 V, the pair left saturation, the gain fell to 0.4 and the
    trip moved to 2.8 mV. The well was moved to VDD, which raises the source
    by 0.1 to 0.2 V through body effect. The gain at that crossing is now 8.4,
    while the tail keeps 0.31 V of Vds at ss, -40 C and 1.62 V.

3.4 Output latch metastable at the operating point with TRIM high
    An operating point taken with TRIM high settled the SR latch at mid-rail
    (0.87 V at tt) with 134 uA of crowbar current, because a DC solution has
    no preferred state. The latch is cleared while TRIM is low, and the
    testbench starts in run mode and enters trim mode at 0.2 us. Benches of
    the whole macro must start the same way.

3.5 Latch pair below threshold at ss with the bias block
    With the preamplifier and StrongARM fed by the bias block (sa bench, in
    place of ideal 2.5 uA units), the preamplifier's 150 kohm loads put its
    output common mode near 0.5 V at ss, -40 C, 1.62 V, below the latch
    pair's NMOS threshold. The latch then resolved only with about 4 mV at
    its input and kept its last decision against -4 mV, so the sa bench's
    delay steps found no edge at ss. The loads are now 2 x 35 kohm a side
    into one shared NMOS diode (W = 64 um, L = 1 um), which sets the common
    mode one NMOS Vgs up and so tracks the latch pair's threshold, and keeps
    the pair above in saturation at ff, 85 C. The differential gain fell, so
    the offset sigma rose from 0.49 to 0.77 mV at tt (40 samples). A version
    with 2 x 25 kohm and a W = 16 um diode gave 0.94 mV, and one with
    2 x 45 kohm and W = 128 um gave 0.70 mV with a systematic trip of
    0.50 mV at ff, where the pair begins to lose its Vsd, so the middle one
    was kept. The trim bench then gave codes 62, 97 and 22 with bank errors of
    0.269, 0.233 and 0.131% at tt, ss and ff, as before (signoff sim trim
    at each corner).
