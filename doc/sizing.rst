=================
Sizing equations
=================

The sizer predicts every figure of rf16x16 from device data and the extracted
pair tile, so that a design point can be judged without a transistor-level run
of the array. This document gives the data, the equations and their
comparison with schematic-level benches at two designs. Section numbers refer
to "gosport-sizer architecture".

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

Each corner takes three processes, each with its own run folder and one load
of the models: the DC tables, the transient runs of the kit cells and the
capacitances, and the mismatch samples (which load the corner's ``_mm``
section). One circuit holding all three ran the table sweeps 10 to 40 times
slower, because ngspice solves every device at every sweep point, and a second
circuit loaded into one process took about three times as long as the first.
On the 8-core machine of 2026-12-24 ``make char`` took 75 to 86 s for the five
corners, about 420 s of processor time.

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
       nor4 and inv_1 into seven loads, with the input driven by a buf_1

A device between grid sizes takes the current per width interpolated
linearly in width, and the current of a long device is interpolated in 1/L.
A device that is both wider and longer than the base size takes the product of
the two ratios. Between source levels the tables are read at the same
gate-source and drain-source voltage, so the interpolation carries only the
body effect. Read at node voltages instead, it overestimated a stack's current
by up to 16 %.

The kit's models leave the gate edge out of the junction sidewall (permod 1)
and count it in the drain overlap, so the equations take the gate edge off
the extracted perimeter.

1.2 Per-cell capacitance
------------------------

``gosport cellcap`` draws the pair tile from a design file, extracts it with
Magic and writes designs/cellcap.json. The file holds the wiring capacitance of
every net (every coupling capacitor counted in full on both of its nets) and,
for every net, the drain and source area, perimeter and width of the devices of
each type on it. Magic's sky130 extraction leaves junction capacitance to the
device models, so the equations add it from the characterised coefficients.
For widths other than the extracted ones the area is scaled with the width,
and the perimeter grows by twice the added width. The committed file is
extracted from the design of one finger a device. A folded design can't be
extracted by ``gosport cellcap`` yet, because its parallel fingers map onto
the schematic in more than one way, so its junctions are scaled from the
one-finger tile.

2. Equations
============

All figures are computed by ``gosport.model.figures(design, cellcap,
point)`` at one PVT point. Currents are taken from the tables, capacitances
from the per-cell data, and node voltages follow C dV/dt = I by explicit
integration with a step that moves no node by more than 10 mV. Every loop is
bounded by a count.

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

Before the last of these the AND-NOR output X fell about 50 ps early, and the
RBL dip of the DR16 probe was predicted 122 mV high. All figures of the
all-minimum design took 1.04 to 1.13 s of processor time at each of the four
ss points (one timing run on 2026-12-24).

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

The falling word line is placed by the difference of the driver's fall and rise
delays and of the bench buf_1 that drives RSEL. A case in which Q never
crosses gives the window of 4 ns, a failing figure.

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
driving device against the keeper's disabled enable devices. Its enable runs
from RSEL through a first-level or4_1 to the keeper's or4 (pfet enable) and
nor4 (nfet enable) across 16 columns, and enters the read cases as timed
edges.

2.5 Write
---------

The write trip is found from the butterfly of the storage cell with WWL at
VDD, WBLB at VDD and WBL swept. The trip is the bit-line voltage at which the
lobe holding q = 1 closes, found by bisection. The write time runs from WWL at
50 % at its driver's output to the crossing of q and qb while a 0 is written
over a 1. The write driver's output resistance lifts WBL by the cell's current.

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
point.

Both designs share designs/cellcap.json, so the scaling of the extracted
junctions to other widths is not tested here. The RBL capacitance study
("gosport-sizer architecture", section 7.1) will test it against supply power.

The comparisons below were made by ``gosport validate -j 6`` on 2026-12-24,
with the characterisation of that day and designs/cellcap.json of the tile in
"Pair tile plan". Every comparison lies within its tolerance. The reads are
predicted 0.8 to 8.7 % fast, which the sizer's 10 % guard band on times
covers.

.. include:: sizing_validation.rst
