==============
Pair tile plan
==============

The pair tile holds two words of one bit column: the two 6T storage cells,
the AND-NOR gate that merges their stored bits with the read word lines, and
the read bit-line driver p1, n1 to n4. The generator (gosport/magic/pair.tcl)
paints the tile from a placement that gosport/tile.py computes from the design
file, and the same placement is the area model that the sizer searches over.

1. Rows and height
==================

The tile is exactly two sc_hd rows tall (5.44 um), so the word-line driver
column of the top block shares the array's rails and its word lines run
straight into the tiles. Word 0 is drawn in the lower row and word 1 as its
mirror image in the upper row. The ground rails with their substrate taps are
centred on the tile's lower and upper edges and shared with the neighbouring
tile, and the n-well tap and VPWR rail lie in the middle. Each row has an
nfet diffusion height and a pfet diffusion height, set by the design file's
tile section. The table below gives the heights of one row, from the tile
edge to the middle, for rows of 0.42 um.

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - part
     - um
   * - half of the substrate tap strip
     - 0.13
   * - tap to n diffusion
     - 0.27
   * - n diffusion (nfet_row)
     - 0.42
   * - n diffusion to lower gate pad centre
     - 0.275
   * - lower to upper gate pad centre
     - 0.485
   * - upper gate pad centre to p diffusion
     - 0.32
   * - p diffusion (pfet_row)
     - 0.42
   * - p diffusion to n-well tap, and half of that tap
     - 0.40
   * - row
     - 2.72

The two pad levels need at least 0.45 um between them, so nfet_row and
pfet_row may add up to 0.875 um at most. A taller row is refused, because it
would need a taller tile and a driver column with rails of its own.

2. Finger plan
==============

Every device is drawn as k fingers of width w, with 0.42 um <= w <= the row
height, and w times k is the device width of the design file. A width between
the row height and 0.84 um in a 0.42 um row can be drawn by no finger count
and is refused. The storage devices are drawn in one finger each. Devices that
fold together have one finger count, and each fold is a separate stack with
its own inner node, in the schematic as in the layout.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - group
     - fingers
     - drawing
   * - g5 to g8
     - 1 to 4
     - AND-NOR n stacks, alternately x to GND and GND to x, so neighbours
       share x or GND
   * - g1 to g4
     - 1 up to the g5 count
     - p networks over the first AND-NOR n stacks, sharing their gates
   * - n1 to n4
     - 1 to 4
     - read stacks after the AND-NOR stacks, alternately GND to RBL and RBL
       to GND
   * - p1
     - 1 to twice the n1 count
     - one finger over the x gate of each read stack, word 0's row first,
       then word 1's row from the far end
   * - storage
     - 1
     - WBL, wa, q, pd, GND, pd, qb, wa, WBLB in one n diffusion

Word 1's p network ends on x where word 0's ends on VPWR, so when g1 to g4
cover every AND-NOR stack, the read stack next to them can't hold a p1 finger
in word 1's row. That lowers the largest p1 by one finger. The design check
refuses a plan that the tile can't place before any netlist or layout is
written.

3. Columns
==========

Columns are placed from the left edge by the rules below, which gosport/tile.py
and the generator share. A contacted node is one with a diffusion contact in
any of the four diffusion rows at that column.

.. list-table::
   :header-rows: 1
   :widths: 60 15

   * - rule
     - um
   * - tile side to end contact centre
     - 0.28
   * - contact centre to gate edge
     - 0.14
   * - the same next to a storage node's vertical li (q, qb)
     - 0.265
   * - gate centre to gate centre, both with a 0.27 um poly pad
     - 0.48
   * - contact centre to contact centre across a diffusion break
     - 0.56

A column's length is its longest gate rounded up to 10 nm, so that the
column's centre and its poly pad lie on the 5 nm grid. Every logic gate has
its own poly contact. x gates are contacted at the lower
pad level and fed by li from the x contacts. q and RWL gates are contacted at
the upper level; q runs on metal 1 from the storage node, below the word-line
pads and up at each q gate, and each run of RWL gates is joined on metal 1 to
one via stack to the metal-3 word line. A diffusion contact next to a gate pad
at the lower level has its li pad along x, so that it keeps 0.17 um from the
gate pad.

4. Area
=======

gosport/tile.py gives the tile's width and height and the array's extent as
the drawn array measures it. That extent holds the tap strips and their
implant, 0.255 um past the outer rows above and below, and 0.045 um of n-well
past the right column when a p diffusion ends there. The figures below are
from the area model. tests/test_layout_geometry.py draws both designs and
seven variants and holds the model to the drawn tile and array within 0.5 %.
In a drawing of all nine on 2026-12-24 the tile width and the array's extent
agreed with the model exactly. Signoff measured the minimum array
at 3707.5 um² in its run of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - design
     - tile (um)
     - tile (um²)
     - array (um²)
     - per bit (um²)
   * - all devices at the logic minimum (designs/rf16x16.json)
     - 5.26 x 5.44
     - 28.61
     - 3707.5
     - 14.48
   * - reference point (designs/rf_pair_wide.json)
     - 7.18 x 5.44
     - 39.06
     - 5060.1
     - 19.77

At the logic minimum the width is spent as follows: 2.55 um from the tile
side to the WBLB contact for the storage, 0.56 um across the break between the
storage and logic diffusions, and 2.15 um for the four logic gates and the
right end. The storage takes 48 % of the tile, the break 11 % and the logic
41 %. Of each row's 2.72 um height, the two diffusions take 0.84 um, the gate
pad band 1.08 um and the taps with their spacing 0.80 um.

Each added finger of g5 to g8 or of n1 to n4 adds two gates to both rows, 0.96
um of tile width or 2.6 um² per bit. p1 fingers sit over the read stacks' x
gates and add no width. tile.finger_costs gives these costs for any design.
