=============================
Keeper choice from the sizing
=============================

The read bit line of rf16x16 is held between reads by a keeper in the data-out
stage. A static keeper fights every read, so it must be weak, while its gate
loads the first data-out inverter. A gated keeper is switched off while any
RSEL is high, so it never fights a read. This study compares the two on the
all-minimum pair (tests/cases/design_min.json, rwl_driver buf_2) with the
sizing equations of "Sizing equations", at all 20 PVT points of the
specification.

1. Run
======

``python3 doc/studies/keeper_choice.py`` was run on 2026-12-24 with the
characterisation of that day (build/char, all five corners) and
designs/cellcap.json of the tile in "Pair tile plan". It evaluates
read access, the keeper margin (distance past the 20 % rule) and the RBL dip
margin at every point and prints the worst of each with its point. A static
keeper's margin is taken with the 3 sigma mismatch allowance on the keeper and
the driving device. A gated keeper is off during a read, so its margin is the
level of the driving device against the leakage of the disabled enables, with
no mismatch allowance.

2. Results
==========

The worst figure of each keeper over the 20 points is listed below. A read
access of 4.000 ns is the window of the equations, given when Q never
switches.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - keeper
     - read access
     - keeper margin
     - dip margin
   * - static, 0.42/0.15 um
     - 4.000 ns, tt 1.62 V -40 C
     - -1240 mV, fs 1.98 V -40 C
     - 548 mV
   * - static, 0.42/0.5 um
     - 4.000 ns, tt 1.62 V -40 C
     - -1054 mV, ss 1.98 V -40 C
     - 517 mV
   * - static, 0.42/1 um
     - 4.000 ns, tt 1.62 V -40 C
     - -800 mV, sf 1.98 V -40 C
     - 505 mV
   * - static, 0.42/2 um
     - 2.309 ns, sf 1.62 V -40 C
     - -446 mV, sf 1.62 V -40 C
     - 497 mV
   * - static, 0.42/4 um
     - 1.761 ns, ss 1.62 V -40 C
     - 268 mV, fs 1.62 V 125 C
     - 494 mV
   * - static, 0.42/8 um
     - 1.856 ns, ss 1.62 V -40 C
     - 307 mV, fs 1.62 V 125 C
     - 492 mV
   * - gated, 0.42/0.15 um, or4_1 and nor4_1 enables
     - 1.224 ns, ss 1.62 V -40 C
     - 344 mV, fs 1.62 V 125 C
     - 489 mV
   * - gated, with or4_2 and nor4_2
     - 1.224 ns, ss 1.62 V -40 C
     - 344 mV
     - 489 mV
   * - gated, with or4_4 and nor4_4
     - 1.224 ns, ss 1.62 V -40 C
     - 344 mV
     - 489 mV

3. Choice
=========

No static keeper meets both rules with the minimum pair. Up to 2 um of length
it holds RBL on the wrong side of the trip point, and from 4 um it passes the
keeper rule but its gate load puts the access at 1.76 to 1.86 ns, against the
1.5 ns limit. This repeats finding DR11 of "Design review of the
architecture" in the equations. The gated keeper of minimum devices reads in
1.224 ns at its worst point and passes the keeper rule with 344 mV. That
figure is the level of p1 or the n1/n2 stack against the leakage of the
disabled keeper, which sits at a rail whatever the pair devices or the keeper
are, so it carries no mismatch allowance and cannot limit the design. The
gated keeper's hazards are its enable timing and its return after the read.

rf16x16 therefore uses the gated keeper. The enable edges are placed against
the rising RWL at its driver's output by the equations' timing. With nor4_1
and or4_1 the nfet enable (nor4 output) crosses 50 % between 189 ps before
RWL (sf, 1.62 V, -40 C) and 69 ps after it (fs, 1.62 V, 125 C), so a read of 1
meets the keeper at most briefly, before X has fallen. The pfet enable (or4
output) crosses 121 to 251 ps after RWL, so a read of 0 from idle meets the
keeper for part of the swing. The equations carry both edges into the read
cases. The read of 0 is not the limiting case, which is why the enable cell's
strength leaves the access unchanged.

4. What was not run
===================

No transistor-level run of the array was made for this study. The equations
were compared with schematic-level benches at two designs in "Sizing
equations", section 3, and every keeper in the table was evaluated with the
same equations only.
