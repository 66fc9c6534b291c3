======================================
Second review cases at schematic level
======================================

In the rf16x16 pair cell the AND-NOR output X drives p1, n2 and n4, so RBL
follows the word whose read word line is high. Both words of a pair are written
through their access devices on the shared WBL and WBLB. A second review of the
plan raised three cases about these shared nodes. Cases 1 and 2 were run on the
pair schematic (rf_pair, every device 0.42/0.15 um) at one corner each. Case 3
is argued from the architecture.

1. Runs
=======

Each run used ngspice-45 in batch mode on 2026-12-23, with one thread, rndseed
set to 1 and sweeps bounded by count. Each ran in a folder of its own outside
the repository, holding a .spiceinit with ``set ngbehavior=hsa`` and a copy of
the deck in which $PDK_ROOT and the path of the pair schematic are filled in.
The models are the sections of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
named in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - deck
     - corner, supply, temperature
     - used for
   * - review2_loads.sp
     - ss, 1.62 V, 27 C
     - line loads of one pair (section 2)
   * - review2_read_after_read.sp
     - ss, 1.62 V, -40 C and 125 C
     - case 1 (section 3)
   * - review2_write_after_write.sp
     - ff, 1.98 V, -40 C
     - case 2 (section 4)
   * - review2_write_after_write.sp
     - ss, 1.62 V, 125 C
     - case 2 (section 4)

2. Line loads
=============

The rest of the array is stood for by one lumped capacitor on each line, with
no wire resistance. The charge that one pair draws on a 0 to VDD ramp gives its
own share (review2_loads.sp). Each column puts three gates on each read word
line (g2, g6 and n1 for RWL0) and two on each write word line (wa0 and wa0b).
The schematic devices carry no AD or AS, so their drains hold almost no junction
capacitance. The RBL share per pair is therefore taken from "Design review of
the architecture", finding DR8 (7.1 fF of drains over 8 pairs), which is about
twice the schematic figure, and the same factor is applied to the write bit
lines. Wire is taken at 0.15 fF/um over a column pitch of 10 um and a pair
pitch of 2.72 um. These are the larger tile estimate of "gosport-sizer
architecture", section 5, with its long edge along the word lines.

The loads taken are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 46

   * - line
     - one pair, schematic
     - lumped load
     - made up of
   * - RWL0, RWL1
     - 1.26 to 1.31 fF
     - 44 fF
     - 15 columns at 1.3 fF, 160 um of wire (24 fF)
   * - WWL0, WWL1
     - 0.83 fF
     - 36 fF
     - 15 columns at 0.83 fF, 160 um of wire (24 fF)
   * - WBL, WBLB
     - 0.35 fF
     - 8 fF
     - 7 pairs at 0.7 fF, 22 um of wire (3 fF)
   * - RBL
     - 0.45 fF
     - 13 fF
     - 7 pairs at 0.9 fF, keeper and data-out input (3.5 fF), 22 um of wire
       (3 fF)

The simulated pair adds its own share to each line, as the far column or the
far pair would.

3. Case 1, read of 0 right after a read of 1
============================================

Word 0 of the pair holds 1 and word 1 holds 0. In the idle start (a) both read
word lines are low, X is high and RBL starts at VDD. In the start after a read
of 1 (b) word 0 is being read, so X is low, p1 holds RBL high and n4 is off. RWL0
then falls and RWL1 rises on the same edge, and RBL can fall only once X has
risen through g2 and g3. Both word lines are driven by sky130_fd_sc_hd__buf_1
cells from 100 ps input ramps that switch together. The delay runs from RWL1 at
50% to RBL falling through VDD/2. There is no keeper and no data-out stage in
this cut. Half and twice the word-line load were run as well.

The delays from review2_read_after_read.sp at ss, 1.62 V (run 2026-12-23) are
listed below. Word-line edges are 10% to 90%.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 16 18 16

   * - RWL load
     - temp
     - RWL1 rise
     - RWL0 fall
     - idle start (a)
     - after a read of 1 (b)
     - extra delay
   * - 44 fF
     - -40 C
     - 1556 ps
     - 441 ps
     - 623.7 ps
     - 626.8 ps
     - 3.1 ps
   * - 44 fF
     - 125 C
     - 1173 ps
     - 579 ps
     - 538.6 ps
     - 565.0 ps
     - 26.4 ps
   * - 22 fF
     - -40 C
     - 808 ps
     - 231 ps
     - 443.0 ps
     - 455.3 ps
     - 12.3 ps
   * - 22 fF
     - 125 C
     - 612 ps
     - 304 ps
     - 414.7 ps
     - 470.5 ps
     - 55.8 ps
   * - 88 fF
     - -40 C
     - 3040 ps
     - 862 ps
     - 903.6 ps
     - 907.6 ps
     - 4.1 ps
   * - 88 fF
     - 125 C
     - 2292 ps
     - 1135 ps
     - 713.2 ps
     - 725.6 ps
     - 12.4 ps

The buf_1 output falls two to three and a half times faster than it rises,
so RWL0 releases X early. With the 44 fF load X crosses 50% 176 ps ahead of RWL1 at
-40 C, and 13 ps after it at 125 C, where the read waits for X.

The case holds, and its cost is small. The read completes in every run, at most 5%
later with the taken load and at most 13% later with half of it. Because row 2 is
tight, the access bench must read a 0 right after a read of 1 from the other
word of the same pair, and the sizer's falling RBL term must include the rise
of X.

4. Case 2, back-to-back writes to one pair
==========================================

Word 0 of the pair has just been written with 0, and word 1 holds 0. At the
next edge D turns to 1 for word 1, WWL1 rises and WWL0 falls. WBL and WBLB are
driven by sky130_fd_sc_hd__buf_2 cells from complementary 100 ps input ramps,
and the write word lines by buf_1 cells, all with the loads of section 2. The
overlap runs from WBLB falling through VDD/2 to WWL0 falling through VDD/2,
because WBLB pulling qb0 down through wa0b is what flips word 0. WBL crosses
within 12 ps of WBLB at both points. The WWL0 driver input was shifted so that
the overlap stepped from 0 to 500 ps in 51 steps of 10 ps, and 6 bisection
steps then narrowed the boundary. q0 is read 2.9 ns after the edge. Word 0 held
at every overlap below the boundary and flipped at every overlap above it.

The figures from review2_write_after_write.sp (run 2026-12-23) are listed
below. The same-edge overlap is the difference of the two buffer paths when
every driver input switches at once.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner, supply, temperature
     - same-edge overlap
     - largest overlap held
     - least overlap that flips q0
     - margin
   * - ff, 1.98 V, -40 C
     - 66.9 ps
     - 76.7 ps
     - 76.9 ps
     - 10 ps
   * - ss, 1.62 V, 125 C
     - 159.1 ps
     - 224.5 ps
     - 224.7 ps
     - 65 ps

The same-edge overlap grows with the write word-line load, as the next table
shows for half and twice the taken load.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - WWL load
     - ff, 1.98 V, -40 C
     - ss, 1.62 V, 125 C
   * - 18 fF
     - 15.9 ps, word 0 holds
     - 41.8 ps, word 0 holds
   * - 36 fF
     - 66.9 ps, word 0 holds
     - 159.1 ps, word 0 holds
   * - 72 fF
     - 169.5 ps, word 0 takes the new data
     - 393.9 ps, word 0 takes the new data

In the same-edge runs at 36 fF word 1 took its 1 at both points.

The case holds. With the taken loads a same-edge launch leaves word 0 intact,
but with only 10 ps to spare at ff, 1.98 V, -40 C, and a write word line twice
as heavy corrupts word 0 at both points. The block must not rely on the two
buffer paths. The deselected write word line has to fall before new data reach
the bit lines, with margin at every PVT point. It can be met either by a write
data driver slower than the word-line fall or by a hold time of D after WSEL
stated in the datasheet and Liberty. The pattern bench must write opposite data
to both words of one pair on consecutive edges.

5. Case 3, rbl-split 4 losing a held 1
======================================

With rbl-split 4 each sub-line serves one group of words, and the sub-lines
meet in an OR gate. An unselected sub-line is parked low by a pull-down driven
by the NOR of its group's selects, and the data is held after the gate
("gosport-sizer architecture", section 1.4). After a read of 1, RSEL falls and
no group is selected. The parking pull-down then takes the sub-line that was
just read to 0, the OR output falls, and a holder that follows the gate output
loses the 1. Q would then show 0 between reads whatever was last read.
rbl-split 1 is not affected, because its keeper holds RBL itself and nothing
pulls it down.

The case holds by this reasoning. The split bank must hold Q in a latch that is
open only while a group is selected and closes before parking pulls the
sub-line down. The latch must close ahead of the pull-down at every PVT point,
although both follow the same falling select. The access64 bench adds a
deselect after a read of 1 and requires Q to stay at 1.

6. What was not run
===================

The following was not run:

* Case 1 at any corner other than ss, 1.62 V, in particular sf and fs, where the
  pfets that raise X and drive RWL1 are skewed against the nfets.
* A keeper or a data-out stage in case 1, so Q was not timed and RBL carried no
  fight.
* Distributed word-line and bit-line wiring, junction geometry on the schematic
  devices, and mismatch. All loads are lumped estimates.
* The project's write data driver, which is not built. Case 2 used two buf_2
  cells from ideal complementary inputs, and a WBLB driven through an extra
  inverter would shift the overlap.
* Any simulation of case 3, because the split bank is not built.
* Extracted netlists of the pair tile or the array.
* The loads of the drawn tile. The pair tile drawn since is 5.94 um wide and
  5.78 um tall, so its word lines are about 95 um long and its bit lines about
  46 um, against the 160 um and 22 um taken in section 2.
