====================
Periphery leaves
====================

The periphery of rf16x16 is drawn as three leaves around the bit array, each a
signoff cell of its own: the word-line driver column rf_wldrv at the array's
left edge, one column end rf_colend under each column, and the enable corner
rf_enable under the driver column. Each leaf is two sc_hd rows tall for every
pair row it serves, with the lower row as drawn and the upper row mirrored, so
its rails are the pair tile's rails ("Pair tile plan", section 1). The kit's
sc_hd cells are placed by reference, and the column end's own devices are
painted with the pair tile's primitives (gosport/magic/pair.tcl). The drawing
plans are in gosport/wldrv.py, colend.py and enable.py, and their shared rows
and the area model in gosport/periphery.py.

1. Placement
============

The leaves are placed in the block as listed below, with the array's lower
left corner at the origin. Sizes are for designs/rf16x16.json.

.. list-table::
   :header-rows: 1
   :widths: 14 40 20 26

   * - leaf
     - contents
     - abutment box (um)
     - lower left corner in the block (um)
   * - rf_wldrv
     - 16 read word-line drivers (buf_2), 16 write word-line drivers (buf_1),
       16 tap cells
     - 4.14 x 43.52
     - (-4.14, 0)
   * - rf_colend
     - the data drivers of one column (buf_1 for WBL, inv_1 for WBLB), a tap
       cell, the two data-out inverters and the gated keeper
     - 5.26 x 5.44
     - (5.26 c, -5.44) for column c
   * - rf_enable
     - four first-level or4_1 of the RSEL bits, the keeper's enable_or
       (or4_1) and enable_nor (nor4_1), two tap cells
     - 9.20 x 5.44
     - (-9.20, -5.44)

The corner is wider than the driver column, because its six cells need 16.1
um of row and the driver column leaves 4.14 um. The space above the corner
and left of the driver column is kept for the RSEL lines that the corner
reads. The driver column, the sixteen column ends and the corner placed
around rf16x16_array as listed are clean in DRC on the full deck (scratch
run of 2026-12-24, without the block's own wiring).

2. Word-line driver column
==========================

Word k occupies sc_hd row k, which is drawn as the kit cell for even k and
mirrored for odd k. Each row holds the read driver, the write driver and a tap
cell from the outer edge inwards, then one clear site of 0.46 um at the
array's edge. The kit cells carry n implant along their ground rail and p
implant along their power rail, the opposite of the tile's edge taps, and the
tile's tap li leaves a notch against the kit rail's li. Abutted directly, the
column broke nsdm.1, psdm.2 and li.3 at every row of the shared edge, so the
clear site carries only the metal-1 rails and the n-well across. With it, the
column placed against rf16x16_array is clean on the full deck (scratch run
of 2026-12-24).

The driver outputs reach metal 3 through a via stack on each X pin and run to
the array-facing edge at the tile's word-line heights, so the array's word
lines continue them by abutment. Metal 3 has room for only the two word lines
and about one more track a row at those heights, so the inputs run on metal 4
from the outer edge. The pins are listed in the following table, with heights
above the lower edge of the word's row for an even word (an odd word's are
mirrored).

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - port
     - layer
     - edge
     - height
   * - RWL[k]
     - metal 3
     - right
     - the tile's RWL level (1.58 um in the lower row of a pair row)
   * - WWL[k]
     - metal 3
     - right
     - the tile's WWL level (0.61 um)
   * - RSEL[k]
     - metal 4
     - left
     - 1.90 um
   * - WSEL[k]
     - metal 4
     - left
     - 0.80 um, below the read word line that passes over the write driver
   * - VPWR, VGND
     - metal 2
     - straps
     - one strap of each joins every rail of its net in the column

WSEL must be held beyond the write time, because the write word line rises
slowly behind its buf_1 driver. At ss, -40 C, 1.62 V a pulse shorter than
1.44 ns fails to write. The width is taken at 50 % of 100 ps edges at the
input of a kit buf_1 that drives WSEL. In single-write runs of
doc/studies/wsel_pulse.sp on 2026-12-25, on the extracted array with the
drawn leaves (capacitance only), no column of words 1 and 14 took a 0 over a
1 at 1.43 ns, and every column took both values at 1.44 ns, where the word
line peaked at 1.26 to 1.28 V. Words 0, 2, 7, 8, 12, 13 and 15 took both values at
1.44 ns in every column.

As a hand check, the word line of word 14 crossed 50 % 0.88 ns after WSEL,
and the predicted write time from there is 0.66 ns ("Sizing equations",
section 2.5), 1.54 ns in all, 7 % above the shortest pulse.

3. Column end
=============

The lower row holds the write driver of the design file (buf_1) for WBL, the
inverting cell of the same drive (inv_1) for WBLB, both fed from D, and a tap
cell, which also taps the n-well that the upper row shares. The upper row
holds the own devices of the following circuit, with the sizes of the design
file's periphery section.

.. list-table::
   :header-rows: 1
   :widths: 14 12 38 36

   * - device
     - type
     - drain, gate, source
     - size (um)
   * - inv1p, inv1n
     - p, n
     - RBLB, RBL, supply
     - 0.42/0.15 each
   * - inv2p, inv2n
     - p, n
     - Q, RBLB, supply
     - 0.84/0.15 and 0.42/0.15
   * - kp, kpe
     - p
     - kpm, RBLB, VPWR and RBL, ANY, kpm
     - 0.42/0.15 each
   * - kn, kne
     - n
     - knm, RBLB, VGND and RBL, ANYB, knm
     - 0.42/0.15 each

The upper row's diffusions are 0.64 um (n) and 0.84 um (p) tall. Its p
diffusion starts at the middle rail, so its implant meets the kit cells'
implant below with no gap. A device wider than its diffusion is drawn in
fingers, and a folded keeper stack as separate stacks with their own inner
nodes. colend.check refuses sizes that the row can't hold in the tile's
width, and the sizer leaves those peripheries out. In the 5.26 um tile the
keeper may be up to 0.71 um long with the other sizes as designed, so the
sizer's keeper length of 1.0 um is never drawable.

WBL, WBLB and RBL enter at the top edge on metal 2 at the array's pin
positions (0.28, 2.55 and 4.98 um), and the VGND and VPWR straps of the array
continue into the leaf at the tile's strap positions. D and Q leave at the
bottom edge on metal 2. ANY and ANYB cross the leaf as metal-3 straps at
3.45 and 4.45 um, so sixteen abutted column ends join them.

4. Enable corner
================

The corner holds the first level of the keeper's enable, one or4_1 for each
four RSEL bits, and the second level, enable_or (ANY, the OR of all RSEL
bits) and enable_nor (ANYB). The upper row takes the first-level ORs of the
outer RSEL groups (first0 and first3) with enable_or, the lower row the inner
ones (first1 and first2) with enable_nor, and each row ends with a tap cell.
A row that leaves its end empty has its n-well filled to the corner's edge,
so the well meets the first column end's. The corner carries one clear site
at its right end, as the driver column does at the array, so that the
channel left of the driver column keeps the width of the corner's kit rows.

Its wiring runs on metal 1 and metal 2 between the kit cells' li pins and is
found by a grid router in gosport/enable.py, which places each contact on its
pin, checks the spacing between nets and the width of every shape, and
refuses a corner that does not route. The generator only paints the result.
For designs/rf16x16.json the routing takes about 12 s.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - port
     - layer
     - edge
     - place
   * - RSEL[15:0]
     - metal 2
     - top
     - in index order from the left, in four groups of four at a 0.28 um
       pitch with 0.46 um between groups, from x = 0.25 to 4.99 um, all
       inside the channel left of the driver column
   * - ANY, ANYB
     - metal 3
     - right
     - straps at y = 3.45 and 4.45 um, which continue into the column ends
   * - VPWR, VGND
     - metal 1
     - rails
     - the ground rails are joined by a metal-2 strap near the right edge

5. Area model
=============

The area model gives each leaf's abutment box and its drawn extent, which
holds what the kit cells draw past their boxes (0.19 um of n-well at the
sides, and the metal-1 rails, 0.24 um past the row edges). The block's extent
is the union of the array's extent and the leaves' at their places, and the
sizer takes it as the block area. The model is compared with the drawn leaves
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 16 16

   * - leaf
     - abutment box (um)
     - drawn extent (um)
     - model (um²)
     - drawn (um²)
   * - rf_wldrv
     - 4.14 x 43.52
     - -0.19 to 4.14, -0.24 to 43.76
     - 190.52
     - 190.52
   * - rf_colend
     - 5.26 x 5.44
     - -0.19 to 5.45, -0.24 to 5.68
     - 33.39
     - 33.39
   * - rf_enable
     - 9.20 x 5.44
     - -0.19 to 9.39, -0.24 to 5.68
     - 56.71
     - 56.71

The drawn figures are signoff's area figures of its run of 2026-12-24 (drc,
lvs and pex of every cell), and tests/test_layout_geometry.py holds each
drawn extent to the model. With the leaves at their places the block's
extent runs from -9.39 to 84.35 um and from -5.68 to 43.775 um, which is
4635.9 um², or 18.11 um² per bit. The estimate of the earlier release, with a
one-row data-out leaf and the kit cells' areas added, was 16.06 um² per bit.
The block's drawn area against the model waits for the top block.

6. Sign-off
===========

Each leaf is a cell of signoff/rf16x16.toml with its ports, DRC clean on
the full deck, matched in LVS with device sizes (the kit cells as the kit's
subcircuits) and extracted. ``gosport layout`` refuses a column end whose
bit-line pins or a driver column whose word-line pins miss the array's
(gosport/geometry.py), before any file is written.
