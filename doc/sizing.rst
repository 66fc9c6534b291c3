=================
Sizing equations
=================

The sizer predicts every figure of rf16x16 from device data and the extracted
pair tile, so that a design point can be judged without a transistor-level run
of the array. This document gives the data, the equations, their
comparison with schematic-level benches and the search that sizes the block.
Section numbers refer to "gosport-sizer architecture".

1. Data
=======

1.1 Characterisation
--------------------

``gosport characterise`` runs batch ngspice for each corner of the limits copy
(signoff/rf16x16.limits.toml), with one thread, ``ngbehavior=hsa`` and the
kit's combined model library. Inside each run it steps the four (temperature,
supply) points of the specification's ranges, so the five corners give the 20
PVT points that sign-off judges. Each corner is written to
build/char/CORNER.json, and nothing is written unless every corner succeeded.

Each corner takes four processes, each with its own run folder and one load
of the models: the DC tables, the transient runs of the kit cells and the
capacitances, the mismatch samples (which load the corner's ``_mm``
section), and the timing and drive of the write drivers' inverses. One
circuit holding the first three ran the table sweeps 10 to 40 times slower,
because ngspice solves every device at every sweep point, and a second
circuit loaded into one process took about three times as long as the first.
The inverses run on their own because, added to the transient of the other
cells, they moved its adaptive time steps and with them those cells' slews
into 5 fF by up to 40 %, and added to the mismatch deck they moved every
sample's draw. On the 8-core machine of 2026-12-24
``gosport characterise -j 2`` took 6 min 16 s for the five corners, 11 min
53 s of processor time, of which the inverses' runs took about 23 s a corner.

The data held for each point are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - data
     - content
   * - drain current tables
     - nfet and pfet at ten widths from 0.42 to 2.0 um at L = 0.15 um and at
       twelve lengths from 0.18 to 8 um at W = 0.42 um, over gate and drain
       voltage on a 37-point grid from 0 to VDD and five source levels from 0
       to 1 V above the rail
   * - two-device stacks
     - equal devices in series, one gate fully on and the other swept
   * - capacitances
     - gate capacitance per area and per width, drain overlap per width, and
       junction capacitance per area and per perimeter, each as charge over
       the full swing and over the half of the swing nearest the device's own
       rail
   * - mismatch
     - sigma of the saturation current and of the threshold over 64 samples
       at seven sizes
   * - transfer curves
     - three storage-inverter sizes, as a second method for the curves that
       the equations build from the tables
   * - kit cells
     - delay, output slew and output resistance of the sc_hd buffers, or4,
       nor4 and inv_1 to inv_16 into seven loads, with the input driven by a
       buf_1, or for inv_N by buf_N

A device between grid sizes takes the current per width interpolated
linearly in width, and the current of a long device is interpolated in 1/L.
A device that is both wider and longer than the base size takes the product of
the two ratios. Between source levels the tables are read at the same
gate-source and drain-source voltage, so the interpolation carries only the
body effect.

The kit's models leave the gate edge out of the junction sidewall (permod 1)
and count it in the drain overlap, so the equations take the gate edge off
the extracted perimeter.

1.2 Per-cell capacitance
------------------------

``gosport cellcap`` draws the pair tile from a design file, places it in
blocks of three by three, three by two, two by three and two by two tiles
through the array generator, extracts them with Magic and writes
designs/cellcap.json for the middle tile of the three by three block. In the
array RBL couples to the next column's WBL, which a tile extracted alone never
sees, so every interior column would read slower than the sizer predicts.

The tile's own nets (q0, x and the other inner nodes) and the crossings of
its lines are taken from the middle tile. A line that runs through the tile
(a bit line along the column, a word line across the row, the rails) is
shared with its neighbours, so its share of one tile is the three-tile block
less the two-tile block along that line, which cancels the ends. Couplings to
other signals of neighbouring tiles are listed by side (for example east.WBL,
the next column's WBL) and counted in the net's wiring. The extraction refuses
a block whose tiles are misplaced, a line that is split, and a share below
zero.

The file holds the wiring capacitance of every net (every coupling capacitor
counted in full on both of its nets, and every neighbour coupling on the
tile's own net) and, for every net, the drain and source area, perimeter and
width of the devices of each type on it. Magic's sky130 extraction leaves
junction capacitance to the device models, so the equations add it from the
characterised coefficients. For widths other than the extracted ones the area
is scaled with the width, and the perimeter grows by twice the added width.
The committed file is extracted from the design of one finger a device. A
folded design can't be extracted by ``gosport cellcap`` yet, because its
parallel fingers map onto the schematic in more than one way, so its
junctions are scaled from the one-finger tile.

The sizer reads the file only when every net has its wiring, coupling,
neighbour and diffusion entries, every capacitance and geometry is zero or
more, the tile's width and height are positive and each wiring total is the
sum of its entries. A missing entry is never read as zero.

The per-tile figures were compared with a flat Magic extraction of the drawn
16x16 array (2026-12-24). The table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - quantity
     - array
     - middle tile
   * - RBL to the next column's WBL, a column of 8 tiles
     - 3.7463 fF
     - 8 x 0.4683 fF
   * - RBL wiring a tile, column 7
     - 1.3956 fF
     - 1.3933 fF
   * - WWL0 wiring a tile, row 3
     - 1.9446 fF
     - 1.9435 fF
   * - x wiring, tile at row 3, column 7
     - 2.3523 fF
     - 2.3529 fF

The edge column carries 1.118 fF of RBL wiring a tile, close to the 1.135 fF
of the tile extracted alone.

2. Equations
============

All figures are computed by ``gosport.model.figures(design, cellcap,
point)`` at one PVT point. Currents are taken from the tables, capacitances
from the per-cell data, and node voltages follow C dV/dt = I by explicit
integration with a step that moves no node by more than 10 mV. Every loop is
bounded by a count. A read ends after the last edge once every node has
stopped moving, the inner nodes of the stacks included, because a word line
driven by buf_16 can fall before X begins to rise.

Three effects were found necessary by comparison with the benches of
section 3.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - effect
     - treatment
   * - charge of the inner node of a stack (xp, xn0, xn1, rd0, rd1)
     - the inner node keeps its charge between steps and is solved by a
       backward-Euler step with bisection, started from its DC level
   * - charge through capacitors to a switching word line or X
     - gate overlaps and the extracted wiring capacitors to RWL0 and RWL1
       inject C dV/dt into X, RBL and the inner nodes
   * - capacitance that depends on the node's level
     - every node takes the capacitances of the half of the supply it is in,
       and a device held on by a steady gate adds half its channel
       capacitance to each of its source and drain

All figures of the all-minimum design took 0.75 to 1.18 s of processor time
at each of the four ss points (one timing run on 2026-12-24, with other runs
on the machine).

2.1 Read bit line
-----------------

The RBL of a column carries words/(2 n) pair tiles. Its capacitance is the
tile's RBL net (wiring, the junctions and drain overlap of p1, n1 and n3, scaled
to their widths) times the number of tiles, plus the keeper's drains and the
gate of the first data-out inverter.

2.2 Read access
---------------

Read access runs from the rising RWL at 50 % at its driver's output to Q at
50 % into 10 fF. The word line is a linear edge whose 10 to 90 % time is the
driver's characterised slew into the row's load (16 tiles of RWL wiring and
the gates of g2, g6 and n1), delayed by the Elmore delay of the metal-3 wire.
The AND-NOR output X of each pair follows its word lines through the stacks
g5/g6 and g7/g8 and the pull-up g1/g2 in series with g3/g4. RBL and the
first inverter's output are integrated together, with p1 and the n1/n2 and
n3/n4 stacks of every switching pair and the keeper. Q follows the second
inverter.

Six read cases are computed and the access is the slowest of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - start and edge
   * - read of 1 or 0 from idle
     - no word selected, RBL and the keeper holding the opposite value, one
       RWL rises
   * - read after a read, same pair
     - one word of the pair selected and settled, its RWL falls while the
       other word's RWL rises on the same RSEL edge
   * - read after a read, other pair
     - as above with the new word in another pair of the column

Every case counts RBL's coupling to the next column's WBL as a capacitance to
ground, as if that WBL were still. The falling word line is placed by the
difference of the driver's fall and rise delays and of the bench buf_1 that
drives RSEL. A case in which Q never crosses gives the window of 4 ns, a
failing figure.

2.3 RBL dip
-----------

A read of 1 right after a read of 1 from another pair dips RBL while the new
pair's X is still high and its n1/n2 stack conducts. The dip is the least RBL
voltage of that case. It must stay above the first data-out inverter's trip
point, so that Q never glitches.

2.4 Keeper
----------

The keeper's DC level is solved with the selected pair's p1 (a read of 1) or
its n1/n2 stack (a read of 0) against the enabled keeper. With a 3 sigma
mismatch allowance the keeper is made stronger and the driving device weaker
by three times the characterised sigma of their saturation currents, scaled
by 1/sqrt(WL). The level must pass the data-out trip point by at least 20 %
of VDD. A gated keeper is off during every read, so its check takes the
driving device against the leakage of the keeper's disabled enables, with no
mismatch allowance. That level sits at a rail whatever p1, n1 to n4 or the
keeper are, so the check cannot limit a gated design, and the sizer names no
limiting device for it. Its enable runs
from RSEL through a first-level or4_1 to the keeper's or4 (pfet enable) and
nor4 (nfet enable) across 16 columns, and enters the read cases as timed
edges.

2.5 Write
---------

The write trip is found from the butterfly of the storage cell with WWL at
VDD, WBLB at VDD and WBL swept. The trip is the bit-line voltage at which the
lobe holding q = 1 closes. The qb curve does not depend on WBL, so it is built
once, and the q curve is solved for 65 bit-line levels at a time. A second row
of 65 levels spans the step in which the lobe closed, which puts the trip
within 0.25 mV.

In the column end WBL is driven by the write driver of the design file
(buf_N) and WBLB by the kit's inverter of the same drive (inv_N), both from
D. D settles before WWL rises, so each bit line enters the write as the
characterised output resistance of its own cell in the state that it holds.
The cell's current lifts the low line and pulls down the high line through
those resistances. The write time runs from WWL at 50 % at its driver's
output to the crossing of q and qb, and each word's WWL carries the gates of
its own access devices. The cell that drives each line in the two directions
of a write is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - write
     - low bit line
     - high bit line
   * - 0 over a 1 on q (D low)
     - WBL, pull-down of buf_N
     - WBLB, pull-up of inv_N
   * - 1 over a 0 on q (D high)
     - WBLB, pull-down of inv_N
     - WBL, pull-up of buf_N

Word 1 is drawn mirrored with its own wiring and devices, and a cell can be
unbalanced by its sizes. Both figures are therefore taken for both words and
for both sides (a 1 on q pulled down through WBL, and a 1 on qb through WBLB),
and the write rows take the least trip and the longest time of the four.

From buf_2 upward the last stage of the buffer and the inverter of the same
drive have equal output resistances to the five characterised digits, so the
inverse changes the write of buf_1 alone. At ss, -40 C, 1.62 V inv_1 holds
its output low through 1738 ohm and high through 6633 ohm, where buf_1 takes
2312 ohm and 8742 ohm. For designs/rf16x16.json (buf_1) at that point the
write of a 1 over a 0 moved from 0.6150 ns to 0.5960 ns, and the longest
write, a 0 over a 1 in word 1, from 0.6608 ns to 0.6604 ns. ``gosport size``
with the options of ``make size`` on 2026-12-24 chose the same devices and
periphery with the inverse in the equations, and gave a worst write time of
0.6604 ns at ss, -40 C, 1.62 V, limited by the write word-line driver.

The write-time benches of section 3 drive their far column in the same way,
from one DC source on D. There is one bench for each direction of a write in
word 0, a 0 over a 1 (D low, q falls through qb) and a 1 over a 0 (D high, q
rises through qb). Each is compared with the write time of its own word and
side in the equations, not with the longest of the four that the write row
takes. Rendered for designs/rf16x16.json at sf, -40 C, 1.62 V the first writes
in 0.3992 ns against 0.3809 ns predicted (-4.6 %), where the deck with two
buf_1 gave 0.3998 ns against 0.3813 ns. The second writes in 0.3231 ns against
0.3164 ns predicted (-2.1 %). The decks were run with ngspice 45 on
2026-12-24. The validation designs of section 3 use buf_2, whose rows are
unchanged.

2.6 Hold SNM
------------

The transfer curves of both inverters of each storage cell are built from the
current tables on a 145-point grid, with the access devices off. The side of
the largest square in each lobe is the difference in q between the two curves
along a line of slope one, and the smaller lobe of both cells is reported.

3. Validation
=============

Each kind of predicted figure is compared with a schematic-level ngspice deck
at one point, for two designs: every pair device at the minimum
(tests/cases/design_min.json) and p1, n1 to n4 and g1 to g8 at twice the
minimum width (tests/cases/design_x2.json). The decks are rendered by
``gosport validate`` into benches/validation/ from the design file and
designs/cellcap.json. Each instantiates the pair with the extracted drain
geometry and wiring capacitors, the 16 columns of the switched word lines with
their metal-3 resistance, the 8 pairs of the column, the kit's word-line,
write and enable cells and the data-out stage with its keeper. The tolerance is
20 % on times and capacitance and 60 mV on voltages. The hold SNM of the bench
is taken from its four transfer curves by the same largest-square routine as
the equations, whose own tests fix the side of the square against known
curves.

A third design, the DR16 probe (tests/cases/design_dip3.json, n1 to n4 at
1.26 um against p1 at 0.42 um with buf_1 word-line drivers), is compared for
the RBL dip alone. It is the case in which the dip crosses the data-out trip
point. The sized design of section 4 (designs/rf16x16.json) is compared for
its limiting read, the read of 1 after a read of 0 from another pair at ss,
-40 C, 1.62 V.

Both designs share designs/cellcap.json, so the benches alone would test the
scaling of the extracted junctions against itself. The scaled parasitics of
the reference-point tile are therefore compared net by net with its own
extraction (rf_pair_wide), in section 3.1 of the included table. The
junctions agree exactly, and the wiring of x, RWL0 and RWL1, which is not
scaled for a folded tile, is listed there as a miss.

The comparisons below were made by ``gosport validate -j 2`` on 2026-12-24,
with the characterisation of that day, which holds the inverses of the write
drivers, and designs/cellcap.json of the tile in
"Pair tile plan" (the middle tile of a three by three block). Every bench comparison lies within its tolerance. The reads are
predicted 0.9 to 8.5 % fast, which the sizer's 10 % guard band on times
covers.

.. include:: sizing_validation.rst


4. Sizer
========

``gosport size`` keeps the design of least array area per bit, and among
those the design of least block area, whose predicted figures meet every
binding row at each of the 20 PVT points of the limits copy, and at any point
added with ``--corner``. The limits are read from the limits copy, and each is
narrowed by a guard band of 10 % of the limit on times and 50 mV on margins.
The bounds are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 34

   * - row
     - figure
     - limit
     - bound applied
   * - read access (row 2)
     - slowest of the six reads
     - at most 1.5 ns
     - 1.35 ns
   * - write time (row 3)
     - longest write of both words in both directions
     - at most 1.0 ns
     - 0.9 ns
   * - hold SNM (row 4)
     - smaller lobe of both cells
     - at least 250 mV
     - 300 mV
   * - write margin (row 5)
     - write trip
     - at least 300 mV
     - 350 mV
   * - keeper level
     - section 2.4
     - 20 % of VDD past the trip point
     - 0 mV past the rule
   * - RBL dip
     - section 2.3
     - above the trip point
     - 50 mV above it

The sizer composes the gated keeper only, so the keeper level is the driving
device against the disabled keeper's leakage (section 2.4). The mismatch rows
of hold SNM and write margin are not predicted. The margins bench of section 5
measures them, and the 50 mV guard band stands for them in the search.

4.1 Grid
--------

Pair devices are searched as finger plans, and devices that must match move
as one: the four pull-ups, the four pull-downs, the four write access devices,
g1 to g4, g5 to g8 and n1 to n4. Every finger is either 0.42 um wide or as
wide as its row. The grid is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - knob
     - values
   * - row heights (nfet, pfet)
     - 0.42 and 0.42, 0.455 and 0.42, 0.42 and 0.455 um
   * - pu0 to pu3
     - one finger, 0.15 or 0.25 um long
   * - pd0 to pd3
     - one finger, 0.15 um long
   * - wa0, wa0b, wa1, wa1b
     - one finger, 0.15 or 0.25 um long
   * - g5 to g8, n1 to n4, p1
     - 1 to 4 fingers, 0.15 um long
   * - g1 to g4
     - 1 finger up to the count of g5 to g8
   * - read and write word-line drivers, write drivers
     - sky130_fd_sc_hd buf_1, buf_2, buf_4, buf_8 and buf_16
   * - keeper enables
     - or4 and nor4 of drive 1, 2 or 4, alike
   * - gated keeper
     - 0.42 um wide, 0.15, 0.25, 0.5 or 1.0 um long
   * - first data-out inverter
     - nfet 0.42, 0.64 or 0.84 um, pfet 0.42, 0.84 or 1.26 um
   * - second data-out inverter (nfet, pfet)
     - 0.42 and 0.84, 0.84 and 1.68, 1.26 and 2.52 um

The grid holds 16,000 pairs. Of these, 1,100 can be drawn by the tile within
the limit of 20 um² per bit, and they are judged with 1,620 read and 25 write
peripheries. The array area comes from the area model of "Pair tile plan".
The block area is the extent of the drawn block as "Periphery leaves"
places it: the array, the word-line driver column at its left edge, one
column end under each column and the enable corner under the driver column,
each with what its cells draw past their abutment boxes. The widths of the
kit cells come from the kit's LEF. A periphery that the column end can't
draw is not taken, which leaves out buf_4 and stronger write drivers, whose
pair with the inverse and a tap is wider than the 5.26 um tile. The corner
is wider than the driver column, so read drivers up to buf_8 leave the block
area as it is. Among peripheries of equal block area the one with less kit
cell area and own gate area is kept.

4.2 Search
----------

The figures fall into three parts, each of which depends on its own devices
only. The storage part (hold SNM, write trip) depends on the three storage
sizes. The write part (write time) depends on those, on g1 and g5, whose
gates load q, and on the write drivers. The read part (keeper level, the six
reads and the dip) depends on the read devices and the read periphery.
Results are kept by the devices that each part depends on, so a part is
judged once for every candidate that shares them.

Pairs are taken in order of array area and peripheries in order of their own
area. The first pair that passes with some periphery has therefore the least
array area, and it keeps the least periphery that passes with it. The other
pairs of the same array area are judged only against peripheries that would
give a smaller block. Every candidate that would have a smaller array area,
or the same array area and a smaller block, is judged and refused, so the
search is exhaustive over its grid. tests/test_sizer.py checks it against a
brute-force search on 40 made-up grids.

A candidate is judged at the points in an order that puts the last failing
point first, and the reads in an order that puts the last failing read first.
The order changes the time of a check and never its result. Until a design
has passed, the storage part is judged first, so that a pair whose storage
fails is dropped with every pair that shares its storage sizes.

A grid on which one row can't be met would be searched to its end. After
200 refused checks with no design passed, the rows are therefore screened.
Hold SNM and write margin are tried together at every storage sizing, the
write time at every combination of storage sizes, g1, g5 and write drivers,
and the keeper level at every combination of n1 to n4, p1, the first
data-out inverter and the keeper's length, so every refusal of the screen is
exact. Read access and the dip depend on every read device and the whole
read periphery, and read access is not monotone in the pair devices (a third
p1 finger over two read stacks slows the read of 0 after a read of 1 in the
same pair, tests/test_sizer.py). These rows are therefore left to the
search. When read access is out of reach on the whole grid, the search judges
about 260,000 read checks (161 read plans within the area goal times 1,620
read peripheries, counted from the grid of ``gosport.sizer`` on 2026-12-24). A
refused check took 0.07 s of processor time on average over five refused
peripheries of one pair in a timing run of the same day, so such a search
takes about five hours.

A part that fails the screen ends the run with exit status 1, and no design
file is written. When the whole grid is searched without a design passing,
the run ends the same way. The message names the rows that refused
candidates. For each, the report gives the worst figure and point, over every
point of the run, of the candidate whose first failing figure came nearest to
the row's bound. A row named there refused some candidates and may have
passed others.

For each row the report names the limiting device, which is the knob whose
next step most improves the row's figure at its worst point. A step is one
more finger of a fold group or of a storage device, the next drive of a kit
cell, or a data-out inverter at twice its width. Only a step that the tile can
draw is tried, so p1 in two fingers over one read stack a word is never named.
No device is named when no step gains more than half the printed step of the
figure (0.05 mV or 0.05 ps), or when two knobs tie at the best gain, since a
tie broken by name would point at the wrong device.

The sizer takes at most 64 bits, the widest word it is meant for, and at
most 16 words a read bit line, because the gated keeper's enable tree has two
levels of 4-input gates.

4.3 Sized design
----------------

designs/rf16x16.json is written by ``make size``, which runs ``gosport size
--cell andnor-pair --words 16 --bits 16 --rbl-split 1 --corner ss:1.62:125``.
It holds the characterisation digests and the designs/cellcap.json that were
used, and a test fails when a fresh run differs from it. designs/cellcap.json
is the middle-tile extraction of this design (``gosport cellcap`` of
2026-12-24), and ``gosport size`` on it (``make size``, 2026-12-24) chose the
same devices and periphery, so size, layout and extraction settle at the first
pass. On the middle tile the predicted worst read access moved from 1.221 ns
to 1.2865 ns (ss:1.62:-40) and the worst write time from 0.6395 ns to
0.6608 ns against the tile extracted alone, with the sizing equations of the
earlier release at the 20 points. With WBLB driven by the inverse (section
2.5) the worst write time is 0.6604 ns.

Every row is met with every pair device at the logic minimum, in rows of
0.42 um. Speed is bought in the periphery alone. The sized devices are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - devices
     - size
   * - pu0 to pu3, pd0 to pd3, wa0, wa0b, wa1, wa1b
     - 0.42/0.15 um, one finger
   * - g1 to g8, p1, n1 to n4
     - 0.42/0.15 um, one finger
   * - row heights
     - 0.42 um (nfet), 0.42 um (pfet)
   * - read word-line driver
     - sky130_fd_sc_hd__buf_2
   * - write word-line driver, write driver
     - sky130_fd_sc_hd__buf_1
   * - gated keeper
     - 0.42/0.15 um, enables or4_1 and nor4_1
   * - first data-out inverter
     - nfet 0.42/0.15 um, pfet 0.42/0.15 um
   * - second data-out inverter
     - nfet 0.42/0.15 um, pfet 0.84/0.15 um

The predicted worst figure of each row over the 20 points, from the run of
2026-12-24 that wrote the committed file, follows. The margin
is measured to the limit, not to the bound.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - row
     - worst
     - margin
     - point
     - limiting device
     - bound met
   * - read access
     - 1.2865 ns
     - 0.2135 ns
     - ss:1.62:-40
     - g5 to g8
     - yes
   * - write time
     - 0.6604 ns
     - 0.3396 ns
     - ss:1.62:-40
     - write word-line driver
     - yes
   * - hold SNM
     - 580.7 mV
     - 330.7 mV
     - sf:1.62:-40
     - pu
     - yes
   * - write margin
     - 435.7 mV
     - 135.7 mV
     - fs:1.62:125
     - wa
     - yes
   * - keeper level
     - 290.3 mV
     - 290.3 mV
     - sf:1.62:-40
     - none (no step gains)
     - yes
   * - RBL dip
     - 542.7 mV
     - 542.7 mV
     - fs:1.62:125
     - none (no drawable step gains)
     - yes

The array takes 14.483 um² per bit by the area model, and the block 18.109
um² per bit by the area model of the drawn leaves ("Periphery leaves",
section 5). The estimate of the earlier release, which added the kit cells'
areas to a one-row data-out leaf, gave 16.06 um² per bit. One run of
``gosport size`` with the options of ``make size`` took 84 s (84.2 s of
processor time on one core, with other runs on the machine) on 2026-12-24 and
wrote the committed file. The search judged 25 pairs of the least array area,
with one storage, one write and 73 read checks, and the screen did not run.

The limiting read was compared with its schematic-level deck by ``gosport
validate`` on 2026-12-24. The equations predict 1.2865 ns and the deck gives
1.3194 ns, 2.5 % slower, so the read also meets the bound of 1.35 ns in that
deck, which stands in loads for the periphery leaves and keeps the next
column's WBL still. The drawn array with its leaves is slower, and misses row
2 when that WBL moves during a read.


5. Margins bench
================

Rows 4 and 5 are judged by signoff on the extracted pair tile with the
margins bench, benches/margins.sp, which ``gosport netlist`` renders from
gosport/templates/bench/margins.sp.j2. signoff runs it at the 20 PVT points
and for 40 fixed-seed mismatch samples at each of the 20 points, and after
each run ``gosport margins`` reads the bench's three tables and prints the
figures. Both cells of the pair are measured in one run, so a mismatch sample
is one tile.

5.1 Measurement
---------------

The hold butterfly is taken with both write word lines low and both write
bit lines at VDD. A source forces the two q nodes through 1 mOhm while the
qb nodes are read, and then the two qb nodes while the q nodes are read. The
other resistors stand at 1 POhm, so each sweep gives the transfer curve of one
inverter of each cell with the loop broken, on a 401-point grid from 0 to
VDD. The side of the largest square in each lobe is found by the routine of
section 2.6, and ``hold_snm_mv`` is the least of the four lobes.

The write trip is found in one transient of four slots of 1010 ns. In each
slot the word line of one cell is raised, the cell is written at full rail to
the state being tested, both bit lines are returned to VDD, and the bit line
of the side holding 1 is ramped down to 0 over 1000 ns. The trip is the
level of that bit line where the two storage nodes cross, interpolated
between time steps. The slots write 0 and then 1 into word 0, and then the same
into word 1, and ``write_margin_mv`` is the least of the four trips. The ramp
lags a DC sweep because the cell slows down near the flip, so the reported
trip is slightly low. At the write margin's worst point the four trips lie
1.7 to 3.4 mV below the DC sweep, whose step is 2 mV (section 5.2).

The first operating point has the storage nodes set to q = 0 by a nodeset,
because from a symmetric start ngspice finds the metastable point. The first
slot of each word writes q = 1, so it is a real write. A DC sweep
of the whole sequence was tried on 2026-12-24 and refused: it converged to the
metastable point while a written cell's bit line returned to VDD, and a second
DC sweep in the same run flipped the cell early.

A figure that cannot be measured prints as a failure, never as a pass:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - case
     - printed
   * - the butterfly has one crossing (a lobe does not close)
     - 0 mV for both lobes of that cell
   * - a transfer curve rises
     - 0 mV for both lobes of that cell
   * - the cell does not hold the written state when both bit lines are back
       at VDD, at the start of the ramp
     - 0 mV for that trip
   * - the cell does not flip on the ramp before its word line falls
     - 0 mV for that trip
   * - a table is missing, garbled, short, on another grid or at another
       supply
     - no figure, and ``gosport margins`` exits with status 2

5.2 Checks of the measurement
-----------------------------

tests/test_margins.py runs the deck outside signoff on schematic pairs with
``margins.run_bench``, which adds the model library, the cell, the supply and
the temperature as signoff does, and compares it with two methods of its own:

- Series noise sources (``margins.noise_lobes``). Each storage inverter's
  input is moved onto a port of its own, and two DC sources in series push a
  cell toward the other state. The largest noise at which the cell still holds,
  found by 24 bisection steps of the operating point, is the lobe's side.
- A DC sweep of the bit line (``margins.dc_trips``) from each held state,
  which is set by nodesets, in 2 mV steps.

The tests use cells with pd0, pd1 or pd3 at 1.26 um at tt, 1.8 V, 27 C, so
that the lobes differ by more than 50 mV and the smaller one moves between
the q = 1 and q = 0 lobes and between the words. The smaller lobe is reported
in each orientation, and the two orientations give mirrored lobes within
3 mV. A cell with wa0 at L 0.6 um and wa1b at L 0.4 um gives four different
trips at fs, 1.62 V, 125 C, and a cell whose four access devices are 1.5 um
long is never written there and prints 0 mV. Each lobe of the three
unbalanced cells lies within 20 mV of the noise-source figure, and each trip
of the cell with unequal access devices within 20 mV of the DC sweep. The DC
sweep checks that the cell held its state at the start of each sweep.

The same comparisons were made on the extracted tile at the bench's worst
points of the whole ``signoff run signoff/rf16x16.toml -j 6`` of 2026-12-24,
by ``python3 doc/studies/margins_check.py`` on the same day. The standalone
run of the deck gave the figures that signoff printed. The sizer's
predictions are those of designs/rf16x16.json. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - figure
     - point
     - bench
     - second method
     - sizer
     - sizer - bench
   * - hold SNM, each of four lobes
     - sf:1.62:-40
     - 581.7 mV
     - 581.7 mV
     - 580.7 mV
     - -1.0 mV
   * - write trip, least of four writes
     - fs:1.62:125
     - 436.0 mV
     - 439.4 mV
     - 435.7 mV
     - -0.3 mV

Without mismatch the extracted tile is symmetric enough that the four lobes
agree to 0.1 mV and the four DC trips to 0.1 mV. The ramp gives 436.0 mV for
the write of 0 into word 0 and 437.7 mV for the other three writes, because
the time steps fall differently in each slot. The second method for the hold
SNM is the series noise sources, and for the write trip the DC sweep. The sizer
lies within the 60 mV that "gosport-sizer architecture", section 3.7, allows
on margins.

5.3 Signed-off figures
----------------------

The figures of the whole ``signoff run signoff/rf16x16.toml -j 7`` that
.ci/run made on a clean clone on 2026-12-25 are listed below. Each mismatch
row is the least of 40 fixed-seed samples at each of the 20 points, 800
samples in all.

.. list-table::
   :header-rows: 1
   :widths: 22 14 26 14 24

   * - row
     - worst
     - where
     - margin
     - least figure of the sample
   * - hold SNM
     - 581.7 mV
     - sf, -40 C, 1.62 V
     - 331.7 mV
     - every lobe alike
   * - hold SNM, mismatch
     - 493.2 mV
     - sf, -40 C, 1.62 V, sample 37
     - 243.2 mV
     - word 0, lobe at q = 0
   * - write margin
     - 436.0 mV
     - fs, 125 C, 1.62 V
     - 136.0 mV
     - word 0, 0 written over 1 (WBL swept)
   * - write margin, mismatch
     - 303.2 mV
     - fs, 125 C, 1.62 V, sample 18
     - 3.2 mV
     - word 0, 1 written over 0 (WBLB swept)

Row 5 holds under mismatch by 3.2 mV only. Another draw of 40 samples at each
point (``signoff run signoff/rf16x16.toml --only spec --seed 7311`` of
2026-12-25) gives 298.6 mV at fs, 125 C, 1.62 V, under the limit, and is
listed in signoff/pending.

The write_access fault (tests/faults/write_access.patch, the four access
devices at L 0.6 um) is caught by the write margin row in the same run, with
136.2 mV at fs, 125 C, 1.62 V and 8 of the 20 points under 300 mV.
