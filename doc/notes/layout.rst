=====================================
Bank and replica layout, design notes
=====================================

1 Design
========

The bank and the replica are drawn as one row of 668 res_high_po units
(w 0.35 um, l 57.63 um) at a pitch of 0.83 um, placed by ``layout/array.tcl``
from the kit's Magic device generators. The two outer columns at each end are
dummies with both ends on VSS. The left half of the row holds, from the outer
end to the centre, one bank and one replica string of each entry of the
script's pattern side by side, and the right half is its mirror image, so
every branch of each side has its centroid at the centre of the row. A string
that has no mirror partner (bits 4 to 0, and one string each of R0 and bit 5)
is split into two halves joined by a mid node across the centre.

Neighbouring units of a string are joined by metal1 at their heads. Every
other node has its own metal2 track in the channel above or below the row,
reached by metal1 stubs from the units. The res_generic_po pieces and the
switches sit in one row above the top channel and reach their tracks by
metal3 drops. Bank and replica nets alternate in the channels, and their
straps are drawn alike. Every port is labelled on a strap of the script's
own: the tops and VSS on metal2 tracks, the codes on metal1 gate straps.

The layout is built by ``make layout``, which also renders
``doc/figures/array_layout.png``. The schematic's estimated wire loads of the
two tops were removed, because the extraction replaces them.

2 Results
=========

The figures below are from ``signoff run signoff/comrel_array.toml`` on the
extracted array (capacitance only). The bank rows hold the nominal bank at tt
to the schematic's value within 0.1%.

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
     - Drawn
     - Schematic
   * - DRC, LVS, pex
     - clean, match
     - pass
     -
   * - replica_match, 3 sigma of 40
     - -0.7 to 0.7 %
     - 0.238 %
     - -0.222 %
   * - bank at code 0
     - 12.100 to 12.124 kohm
     - 12.112 kohm
     - 12.112 kohm
   * - bank at code 64
     - 10.022 to 10.042 kohm
     - 10.032 kohm
     - 10.032 kohm
   * - bank at code 127
     - 8.5726 to 8.5898 kohm
     - 8.5812 kohm
     - 8.5812 kohm
   * - area
     - about 20,000 um2 (estimate)
     - 64,918 um2 (555 x 117 um)
     -
   * - wiring capacitance
     -
     - 1,748 fF in all
     -

The area is three times the estimate. The units alone need 0.83 um of pitch
for 61.8 um of height, and the single row adds two channels and the device
row. A second row, mirrored about a shared channel, would bring the block
nearer to square.

3 Failures and fixes
====================

3.1 Device generators ignore the box
------------------------------------

The first script called the resistor generator at several box positions, and
every device was drawn at the origin, because the generator resets the box
before it draws. Each device is now drawn once into a cell of its own
(``unit``, ``piece``, ``switch_10`` and so on) and placed with ``getcell``.

3.2 A cell named after a width did not load
-------------------------------------------

``load switch_2.5`` failed, because Magic takes ``.5`` for a file extension.
Switch cells are named with ``p`` for the point (``switch_2p5``).

3.3 Right half overlapped the left half
---------------------------------------

The first column count held each string's units once, while every entry
places a bank and a replica string in both halves. The right half then
overwrote the nets of the left, and only R0 was left with tracks. The count
now takes four times the half-string length of each entry.

3.4 Mid node of the centre string had no track
----------------------------------------------

The replica's odd R0 half sits next to the centre, so its mid node joins two
neighbouring columns and was bridged, but it had also been given a track. A
net is now given a track only when it is not a pair of neighbouring ends.

3.5 Code ports lacked their switch gates
----------------------------------------

The first extraction failed LVS with every BC and RC port lacking its
nfet_01v8 gate. Without the top gate contact the MOS generator moves the
device up by 0.155 um, so the gate straps, drawn for a centred device,
stopped short of the bottom gate contact. The script now adds that offset to
the gate straps and to the drain and source pads.

4 Planted fault
===============

``tests/faults/array_replica_strap.patch`` straps the mirrored half of every
split replica string to the bank's mid node. The ``[[fault]]`` entry of the
array's sign-off configuration rebuilds the layout with ``make layout``, and
LVS fails on it.
