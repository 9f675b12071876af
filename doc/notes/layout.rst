=====================================
Bank and replica layout, design notes
=====================================

1 Design
========

The bank and the replica are drawn as one common-centroid block of
res_high_po units (w 0.35 um, l 52.94 um), placed by ``layout/array.tcl``
from the kit's Magic device generators. The units stand in three rows of 184
columns at a pitch of 0.83 um. A ring of
dummies surrounds the 536 active units: the end columns of every row, and a
row of short units (l 2 um, same width and pitch) above and below the array.
Every dummy has both ends on VSS, so LVS drops it.

The bottom row is filled from left to right by the script's pattern table,
and the top row is its image turned through 180 degrees about the array's
centre. The left half of the centre row is filled from its own table, and its
right half is the mirror image. Each entry of a table places one bank string
and one replica string side by side, bank first and replica first in turn. A
string that must be split (bits 4 to 0, and one string each of R0 and bit 5)
is drawn as two halves, the second on the image of the first, joined by a mid
node. R0 is 22 strings of 5 units and every other branch keeps its unit count,
so that the bank reaches REXT over the crossings of poly CD with the resistor
corners (the integration notes, section 2.9). Every branch of each side therefore has its centroid at the array's
centre, in both axes. The rows hold the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns
     - Contents
   * - top
     - dummies at both ends, 180 units
     - image of the bottom row, turned through 180 degrees
   * - centre
     - dummies at both ends, 176 units
     - halves of bits 0, 2, 4 and 5, each beside its mirror image
   * - bottom
     - dummies at both ends, 180 units
     - halves of bits 1 and 3, two bit 6 entries, one bit 5 entry, 11 R0
       entries

Neighbouring units of a string are joined by metal1 at their heads. Every
other node has a metal2 track in the band of each row end that it reaches,
with VSS nearest the heads, and the units reach their tracks by metal1 stubs.
Tracks are 0.38 um wide at a pitch of 0.56 um. The res_generic_po pieces and
the switches sit in one row above the top dummy row, and each pin drops to
the tracks of its net by a metal3 riser. A mid node with tracks in two bands
gets a riser of its own between two devices. The dummy rows' heads are joined
by metal1 bars, which the VSS risers reach. Bank and replica nets alternate
in every band, and their straps are drawn by the same rules.

The outer rows enter their strings from the channel between them and the
centre row, and the centre row enters its entries from the top and the bottom
in turn, so the two inner channels hold 30 and 33 tracks. Both are drawn at
33 tracks, which keeps the rows evenly spaced and the centroids exact.

Every port is labelled on a strap of the script's own, as listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - BANKTOP, REPTOP
     - metal2
     - tracks above the device row, joining the pieces' upper ends
   * - VSS
     - metal2
     - left end of the VSS track under the bottom row
   * - BC6 to BC0, RC6 to RC0
     - metal1
     - gate strap under each switch

The layout is built by ``make layout``, which also renders
``doc/figures/array_layout.png`` (figure 1). The schematic's estimated wire
loads of the two tops were removed, because the extraction replaces them.

.. figure:: ../figures/array_layout.png

   Figure 1. The array as built by ``make layout``: the whole block, its
   bottom left corner and the left end of the channel above the bottom row.

2 Results
=========

The figures below are from ``signoff run signoff/comrel_array.toml`` on the
extracted array (capacitance only), run by hand on the array with 22 R0
strings, which ended SIGNOFF PASS. The bank rows hold the nominal bank at tt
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
     - 0.275 %
     -
   * - bank at code 0
     - 12.2275 to 12.2519 kohm
     - 12.240 kohm
     - 12.240 kohm
   * - bank at code 64
     - 9.9599 to 9.9798 kohm
     - 9.970 kohm
     - 9.970 kohm
   * - bank at code 127
     - 8.4216 to 8.4384 kohm
     - 8.430 kohm
     - 8.430 kohm
   * - area
     - about 20,000 um2 (estimate)
     - 42,507 um2 (176.3 x 241.2 um)
     -
   * - wiring capacitance
     -
     - 1,349 fF in all
     -

The block is 35% smaller than the single row of the first cut (64,918 um2)
and 1.37 times as tall as it is wide. It is still 2.1 times the estimate,
which cannot be met with this unit: the active units alone cover most of it
at their pitch. The rest is taken by the channels, the dummy ring and the
device row.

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

3.6 Metal2 notches between via pads
-----------------------------------

The first fold failed DRC on metal2 spacing (met2.2, 18 places in Magic and
6 in KLayout), where a riser's via2 and a stub's via1 sat 0.4 um apart on one
track. The via pads stood 0.04 um out of the 0.3 um track and left a
0.135 um notch between them. Tracks are now 0.38 um wide, so every pad lies
inside its track, and the 0.56 um pitch still leaves 0.18 um between tracks.

3.7 Outer rows off the centre
-----------------------------

The first fold spaced the rows by the track count of each channel. The
channel under the top row held 42 tracks and the one above the bottom row
21, so the outer rows' mean height was 5.9 um above the centre row, and every
branch drawn in the outer rows had its centroid off the array's centre.
Channels that are images of each other are now drawn equal, and the centre
row's entries alternate their entry end to keep the padding small.

3.8 Plot needed a module that make's interpreter lacks
------------------------------------------------------

A version of ``layout/plot.py`` drew the figure with matplotlib, and
``make layout`` stopped, because the interpreter that it runs for KLayout
(``$PYTHON_EXE``) has no matplotlib. The plot now builds the figure as a
layout of its own and renders it with KLayout alone.

3.9 Via dropped off the grid
----------------------------

With the shorter unit some via centres fell off the 5 nm grid. The box then
rounded to 0.255 um, and the kit's via procedure drew nothing while Magic
still exited 0, so the upper VSS bar of the dummies floated and LVS failed.
The via procedure now snaps its centre to the grid first.

4 Planted fault
===============

``tests/faults/array_replica_strap.patch`` straps the image half of every
split replica string to the bank's mid node. The ``[[fault]]`` entry of the
array's sign-off configuration rebuilds the layout with ``make layout``, and
LVS fails on it.
