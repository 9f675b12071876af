===========================================
COMREL frequency model, design notes
===========================================

1 Design
========

model/comrel_model.py holds the equations of the oscillator, one function a
term, and the model bench (comrel/model.py) feeds them from block runs at the
corner. The bench trims the whole macro at 27 C first, because the replica's
resistance, k and td all depend on the code found. It then runs four decks
with that code beside the macro run:

================================  ===============================================
Deck                              Figures taken
================================  ===============================================
benches/model/loop.sp             k, Rrep, OTA offset and VREF at the pin from the
                                  current loop in run mode; a and Vc from the
                                  divider with ptat on and off; the noise of the
                                  charging current and of VTH
benches/model/comp_noise.sp       the comparator's input noise, kT/C of the reset
                                  switch, and the ramp node's capacitance at five
                                  points from 0 to VTH
benches/blocks/comp_td.sp         td from C1 crossing VTH to the reset driver, and
                                  the comparators' kick on VTH at the crossing
trim.ARRAY_DECK                   the bank at the code found and at the next code,
                                  at 27 C
================================  ===============================================

The comparator's noise is taken at its second-stage node Z, where the trip is
decided. The first stage's differential output has a 141 MHz bandwidth and
gave 253 uV rms at tt, while Z, with its 7 MHz pole, gives 94 uV. The second
is the noise that the trip sees, since the first stage's wide-band noise is
filtered by the second stage before the decision.

2 Failures and fixes
====================

2.1 Threshold read from the DC operating point
    The first prediction at tt with code 64 took VTH from the loop's
    operating point (143.85 mV) and gave 4.064 MHz, 1.8% above the macro
    (3.9925 MHz in the CI run of the README at that time). The comparators'
    input pairs draw charge from VTH through the divider's impedance as the
    ramp approaches the trip, so VTH at the crossing was 146.34 mV in the
    comparator loop run, 2.5 mV higher. The model now adds that kick, read
    from the same loop run at the corner, and the prediction at tt came
    within 0.19% of the macro (model bench run by hand at tt with the code
    found, 62).

2.2 Ramp capacitance read with the core in reset
    With the revision 4 comparator the model ran 1.19% under the macro at ss
    (3.496 against 3.538 MHz, first CI run of revision 4), 0.38% under at tt
    and 0.12% over at ff. Its ramp capacitance came from a copy of the core
    held in reset, where the reset switch is on, the steering switch off and
    ICHG does not follow the capacitor. The deck now holds the latch on C1
    with RUN high, so the steering switch is on and the reset switch off, and
    a 15 uA source stands in for the caps units on ICHG. The capacitance at
    ss fell from 4.98 to 4.90 pF, and the model then gave +0.34% at ss and
    +0.71% at tt (model bench at each corner). The mirror's cascode drain on
    ICHG is not in the deck, which is one reason the model still reads high.
