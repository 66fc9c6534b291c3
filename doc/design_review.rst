===================
Design review table
===================

rf16x16 is a 16-word by 16-bit register file with one write port and one read
port on SKY130 1.8 V devices, built from the paired-cell AND-NOR read buffer.
This table carries each finding of the design review of the architecture and
each case of a second review of the plan, with the change in the design and the
test or run that covers it.

1. Design review findings
=========================

The findings of "Design review of the architecture" are listed below. Section
numbers refer to "gosport-sizer architecture". A test that belongs to a part not
built yet is listed under that part. The parts built so far are the pair tile
schematic and layout with its finger plans and area model, the 16x16 bit
array, gosport size, layout and netlist with their input validation tests, DRC, LVS and extraction of the pair tile and the array
in CI, the characterisation, the per-cell capacitance and the sizing equations
with their comparison against schematic-level benches ("Sizing equations"),
and the margins bench of rows 4 and 5 on the extracted pair tile.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 30 28

   * - id
     - severity
     - failing case
     - fix in the design
     - test or run that covers it
   * - DR1
     - high
     - A keeper made of sc_hd cells (inv_1 or einvn_0) out-drives p1 and the
       n1/n2 stack. RBL stalls part way and Q never switches.
     - The data-out leaf is the project's own, with a long-channel keeper sized
       by length together with p1 and n1/n2. The fight is judged as a DC level
       against the data-out trip point with a 3-sigma mismatch allowance
       (sections 1.3, 3.3).
     - The keeper-level check of the equations (model.Circuit.keeper_margin),
       with unit cases whose keeper out-drives p1 and levels just past and just
       inside the 20 % rule (tests/test_model.py). Its DC level agrees with a
       bench within 3 mV at two designs ("Sizing equations", section 3). The
       access bench of sign-off starts every RBL and keeper opposite to the
       data read (the access bench, not built yet).
   * - DR2
     - high
     - Sizing at one corner misses the skewed points. A p1 that reads a 1 at
       ss, 125 C fails at sf, -40 C, and the write trip is lowest at fs, 125 C.
     - The sizer reads corners and ranges from the limits copy and checks all
       20 PVT points. --corner only adds a point. Each row's limiting device
       and point are printed (section 3).
     - Unit tests with two points that swap severity, in both orders
       (tests/test_model.py), and a candidate that misses one of two points
       just past the guard band, in both orders (tests/test_sizer.py).
       ``gosport size`` judges all 20 points and prints each row's limiting
       device and point ("Sizing equations", section 4). The read at its
       limiting point agrees with its deck within 2.7 % (gosport validate of
       2026-12-24). The sign-off benches of the other rows are not built yet.
   * - DR3
     - high
     - The read-access estimate assumed an ideal word line and no keeper. With
       a buf_1 word-line driver and a long-channel keeper the access at ss,
       -40 C, 1.62 V is 1.26 to 1.49 ns against the 1.5 ns limit.
     - The access model includes word-line slew, the keeper fight and the gate
       load. The design file records driver strength and keeper size, and row 2
       is treated as tight (sections 1.3, 3.2).
     - The equations against a schematic-level read bench at ss, -40 C,
       1.62 V reading a 1 (3.2 % and 3.9 % fast at two designs, gosport
       validate of 2026-12-24), and unit cases with the worst point at -40 C
       and at 125 C (tests/test_model.py). The sign-off access bench is not
       built yet.
   * - DR4
     - high
     - Faults that repeat whole rows put the CI estimate at 82 to 93 minutes on
       two cores, over the 60 minute limit. A 64-word split bank needs about
       9.7 GB a run.
     - One-cycle access bench from .ic states, one margins bench for rows 4 and
       5, the 16x2 cut listed as a cell, release = true on the second
       rbl_contact entry, access64 at the five corners only, and -j capped by
       measured peak memory (sections 6, 9).
     - CI runs signoff on the pair tile and the array, and the margins bench
       on the tile. Its 820 runs (20 points and 40 mismatch samples at each)
       took 251 s of the whole ``signoff run -j 7`` that .ci/run made on a
       clean clone on 2026-12-25 on eight cores, and the faults check, which
       re-runs the 20 points under write_access beside the LVS of
       rbl_contact, took 34 s. The issue that lands the access bench
       runs ``signoff run -j 2`` and replaces the budget table with measured
       times (the access bench, not built yet).
   * - DR5
     - high
     - A planted fault can be void. At minimum width the patch changes nothing,
       and a fault that stops the timed event leaves a void run, which counts
       as no catch.
     - write_access is a quarter of the sized W/L. Every bench prints its window
       length when the event never happens. Faults are added as soon as the
       files they patch exist, and an n2 already at minimum stays on the pending
       list with its reason (sections 4, 6.4).
     - signoff's faults check. rbl_contact is planted in the bit array and
       caught by lvs. write_access is caught by the write margin row of the
       margins bench (136.2 mV at fs, 125 C, 1.62 V, whole signoff run of
       2026-12-24). A cell that the margins bench cannot write prints 0 mV, and
       a butterfly with one crossing prints 0 mV (tests/test_margins.py).
       n2_min stays pending because n2 and n4 are at the minimum width, and
       storage_short waits for the pattern bench.
   * - DR6
     - high
     - Rebuilding Liberty in CI costs 50 to 100 core-minutes across five
       corners.
     - Liberty is characterised at release outside CI and is not in
       [[rebuilt]]. CI checks one arc per file against a fresh ngspice run
       (section 8).
     - The project's arc test, with a patch that doubles one delay, which must
       fail (views, not built yet).
   * - DR7
     - medium
     - The views read report.json before signoff wrote it, and the writers
       overwrote the committed views, so [[rebuilt]] compared each file with
       itself.
     - LEF and Verilog are written to build/views before the run and compared
       with the committed copies. The datasheet is written after the run,
       outside [[rebuilt]] (sections 2, 8).
     - CI from a clean clone, and a fault that edits one committed view value,
       which must fail rebuilt (views, not built yet).
   * - DR8
     - medium
     - The capacitance study compared supply power with wiring alone, because
       Magic's sky130 extraction leaves diffusion capacitance to the device
       models. The supply also counted X and the data-out stage.
     - The cbl bench runs on the bit array with bench-side drivers and reads
       1,0,1,0 against 1,1,0,0, so X activity cancels. The result is compared
       with wiring plus junctions from AD, AS, PD and PS (sections 3.1, 7.1).
     - Test on a known capacitor and on an off nfet of known geometry (the cbl
       bench, not built yet). The extracted array from CI gives the wiring
       part.
   * - DR9
     - medium
     - A static gate cannot combine split read lines held by keepers. Two read
       histories give the same sub-line values and need opposite outputs.
     - The combine is steered by the group select, idle sub-lines are parked at
       the gate's non-controlling level, and data is held after the gate
       (section 1.4). Case 3 of section 2 adds the latch timing.
     - Schematic pattern bench at rbl-split 2 and 4 with both histories, used
       as the sweep's confirmation point (the sweep, not built yet).
   * - DR10
     - medium
     - The steps of the plan were days of work, and one signoff run with the n2
       fault takes about 50 minutes on one core.
     - Steps are split into issues of about three hours, each ending with a
       whole signoff run that reports OPEN or PASS. Single points are iterated
       with ``signoff sim`` (section 11).
     - The closing signoff run of every issue, today DRC, LVS and extraction of
       the pair tile and the array, and the flow minutes recorded with each
       issue.
   * - DR11
     - high
     - On the extracted array with every pair device at the minimum, a static
       keeper of 0.42/1.0 um devices holds RBL at 0.40 to 0.44 V on a read of
       1 at ss, -40 C, 1.62 V, and a 0.42/8 um keeper lets RBL rise but delays
       Q past 3 ns through its gate load.
     - p1, the AND-NOR devices and the keeper are sized together, with the
       keeper's gate load in the data-out delay. The gated keeper, off while
       any RSEL is high, is chosen by the numbers of "Keeper choice from the
       sizing": no static keeper from 0.15 to 8 um meets both the keeper rule
       and 1.5 ns, while the gated minimum keeper reads in 1.224 ns at its
       worst point (sections 1.3, 3.3).
     - tests/test_model_data.py repeats the stall of the 0.42/1.0 um keeper
       and the read of the gated one. The read of a 1 and the keeper level are
       compared with benches at the all-minimum design and at doubled read
       devices ("Sizing equations", section 3).
   * - DR12
     - high
     - Width added to a read device added to the tile's height in both rows.
       With p1 at 1.26 um and g5 to g8 and n1 to n4 at 0.84 um the first
       tile was 24.8 um² per bit against 20.
     - Devices are drawn as fingers in rows of fixed height, the ground rails
       and taps are centred on the tile edges and shared, and gosport/tile.py
       is the area model that the generator's placement comes from ("Pair tile
       plan").
     - tests/test_layout_geometry.py holds the area model to the drawn tile
       and array within 0.5 % at the logic minimum, the reference point, a
       wide-device and a long-access design, and with p1 and n1 to n4 moved
       each way. Signoff checks DRC, LVS and extraction of rf_pair_wide, the
       tile at the reference point, in every CI run.
   * - DR13
     - high
     - A folded series stack fails LVS against a single wide stack, because
       Netgen merges parallel devices and never series ones.
     - The schematic template renders k separate stacks with their own inner
       nodes from the finger plan that the layout draws.
     - tests/test_netlist.py checks the k stacks and k inner nodes. Signoff's
       LVS of rf_pair_wide, and LVS runs of 2026-12-24 outside CI on a tile
       with three fingers in g5 to g8 and n1 to n4 and on one with four
       fingers in every fold group.
   * - DR14
     - high
     - A width between the row height and 0.84 um in a 0.42 um row can be
       drawn neither as one finger nor as two.
     - The design file carries the finger count and the row heights, and the
       design check refuses a width that no finger plan can draw
       ("Pair tile plan", section 2).
     - tests/test_design.py refuses 0.6 um in a 0.42 um row at one and two
       fingers and 0.425 um at one, and accepts 0.42 and 0.84 um.
       tests/test_tile.py refuses p1 one finger past the largest that the
       read stacks hold.
   * - DR15
     - medium
     - Folding and shared rails alone put the reference point at 20.3 to 21.7
       um² per bit.
     - The storage gaps next to the bit-line and ground contacts shrink to the
       contact rule, the write word-line via stacks move into the gate pad
       band, the logic gates are placed at the 0.48 um pad pitch, and p1's
       fingers sit over the read stacks' x gates and cost no width.
     - The area model gives 19.77 um² per bit at the reference point and
       14.48 at the logic minimum; signoff measured 14.48 on the drawn
       minimum array (run of 2026-12-24). ``gosport size`` meets every row
       with every pair device at the minimum and buys the speed it needs in
       the read word-line driver (buf_2), with the write drivers and the
       data-out stage at the grid's least ("Sizing equations", section 4).
   * - DR16
     - medium
     - A read of 1 after a read of 1 from another pair dips RBL through the new
       pair's n1/n2 stack while its X is still high. With n1 to n4 at three
       times p1 the dip crosses the data-out trip point.
     - The equations compute the dip and require it to stay above the first
       data-out inverter's trip point (section 3.2).
     - tests/test_model_data.py: n1 to n4 at 1.26 um against p1 at 0.42 um
       with buf_1 word lines fails the check at ss, 1.62 V, 125 C, and the
       minimum stack passes. At that design the equations give 0.778 V and the
       bench 0.777 V ("Sizing equations", section 3). The pattern bench's
       reads of 1 after 1 wait for the pattern bench.
   * - DR17
     - low
     - Shared rails made the tile 5.47 um tall against two sc_hd rows of
       5.44 um, so the driver column would drift off the array's rails.
     - The tile is exactly 5.44 um tall, and the nfet and pfet rows may add
       up to 0.875 um at most ("Pair tile plan", section 1).
     - tests/test_tile.py refuses rows that would need a taller tile.
       rf_wldrv is two sc_hd rows a pair row and is clean in DRC placed
       against the array ("Periphery leaves", section 2), and
       tests/test_layout_geometry.py holds its word-line heights to the
       array's. The top block's DRC and LVS wait for the top block.
   * - gated keeper
     - medium
     - The gated keeper's enables come from the OR of the RSEL bits through two
       gate levels, so they switch near the rising RWL. With buf_2 word-line
       drivers and the minimum pair the nfet enable (nor4
       output) crosses between 189 ps before and 69 ps after RWL, the pfet
       enable (or4 output) 121 to 251 ps after it, so a read of 0 from idle
       meets the keeper for part of its swing.
     - The enable edges enter the read cases of the equations as timed edges,
       and the keeper rule is judged with the keeper disabled during reads.
     - The read benches of "Sizing equations", section 3, carry the or4_1,
       or4 and nor4 enable tree, and the read of 0 from idle agrees within
       7.2 %. rf_colend draws the keeper with its enables on the straps
       ANY and ANYB, clean in DRC and matched in LVS by signoff. The top
       block's DRC and LVS wait for the top block.

2. Second review cases
======================

A second review of the plan raised the three cases below. The runs are
described in "Second review cases at schematic level". A case that is still
open stays in this table until the part that carries its rule is built.

.. list-table::
   :header-rows: 1
   :widths: 22 12 38 28

   * - case
     - status
     - rule the part carries
     - run
   * - 1, a read of 0 right after a read of 1 in the same pair, with RWL0
       falling and RWL1 rising on one edge
     - equations built, access bench not built yet
     - The access bench reads a 0 right after a read of 1 from the other word
       of the same pair. The sizing equations time the rise of X before RBL
       falls, in the same pair and from another pair.
     - review2_read_after_read.sp, ss, 1.62 V, run 2026-12-23. The read
       completes 3 ps later at -40 C and 26 ps later at 125 C than from idle
       (section 3 of the study). The equations against the validation bench
       at ss, 1.62 V, 125 C: 5.1 % and 7.8 % fast at two designs (gosport
       validate, 2026-12-24).
   * - 2, back-to-back writes of opposite data to the two words of one pair,
       D and WSEL launched from one edge
     - still open and listed
     - The deselected write word line falls before new data reach the bit
       lines, with margin at every PVT point, either through a slower write
       data driver or through a hold time of D after WSEL in the datasheet and
       Liberty. The pattern bench writes opposite data to both words of one
       pair on consecutive edges.
     - review2_write_after_write.sp, run 2026-12-23. The same-edge overlap is
       67 ps against 77 ps that corrupts word 0 at ff, 1.98 V, -40 C, and
       159 ps against 225 ps at ss, 1.62 V, 125 C (section 4 of the study).
   * - 3, rbl-split 4, Q loses a held 1 when its group is deselected and the
       sub-line is parked low
     - not built yet
     - The split bank holds Q in a latch that is open only while a group is
       selected and closes before parking pulls the sub-line down. The
       access64 bench adds a deselect after a read of 1.
     - None. The case follows from section 1.4 of "gosport-sizer
       architecture" (section 5 of the study).

3. Review of the sized design
=============================

A review of the sized design tried the commands as a new user would, read the
sizer and the validation for claims they do not back, and held the figures
against benches of its own on the extracted array. Its findings are listed
below, with the repairs of the tool that followed from them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 30 28

   * - id
     - severity
     - failing case
     - fix in the design
     - test or run that covers it
   * - DR18
     - high
     - ``gosport size --words 64 --rbl-split 4`` wrote a design file claiming
       every row with exactly the 16x16 figures. The split only shortened the
       bit line in the equations, and the array puts every pair on one RBL.
     - The design-file check and the sizer refuse rbl-split 2 and 4 until the
       combine gate, the parking of idle sub-lines and the data latch are
       modelled (section 1.4), so ``size``, ``netlist`` and ``layout`` end
       with exit status 2 and write nothing.
     - tests/test_cli.py (split 2 and 4 for size at 16, 32 and 64 words, for
       netlist and for layout), tests/test_sizer.py and tests/test_design.py.
       Pending row gosport:tool:size_split until the sweep models the split.
   * - DR19
     - high
     - Validation agreed whenever bench and model both printed their no-event
       value (4.0 against 4.0 ns), ``gosport validate`` exited 0 with a row
       out of tolerance, and the folded design's parasitics were scaled by
       the same code on both sides, counting a shared RBL drain twice.
     - A figure at the no-event value on either side fails its comparison,
       a row out of tolerance ends the command with exit status 1, and the
       scaled parasitics of the reference point are compared net by net with
       the extraction of rf_pair_wide (section 3.1).
     - tests/test_validate.py (no-event cases on either side, exit status 1
       and 0, the wide tile's nets RBL, x, RWL0, RWL1 and WBL within 10 %),
       with the table in "Sizing validation".
   * - DR20
     - medium
     - On the extracted array RBL couples 3.75 fF to the next column's WBL,
       which the tile extracted alone held at zero, so an interior column
       read 4 to 6 % slower than the sizer's model.
     - designs/cellcap.json is the middle tile of a three by three block
       (section 3.1). The sizer was re-run on it and chose the same design,
       so the extraction settled at the first pass. The predicted worst read
       moved from 1.221 ns to 1.2865 ns at ss, 1.62 V, -40 C.
     - tests/test_cellcap.py (RBL to the next column's WBL above zero, the
       middle tile against a fresh extraction, misplaced and split blocks).
       The per-tile RBL to WBL coupling times 8 is 3.7464 fF against
       3.7463 fF on a flat extraction of the drawn array ("Sizing equations",
       section 1.2). The access bench against the prediction at 20 points
       waits for the access bench.
   * - DR21
     - medium
     - The kit's original model set gives delays about 15 % apart from
       signoff's set, more than the guard bands at the limiting points of
       rows 2 and 5.
     - Characterisation and benches stay on libs.tech/combined. Each row's
       bench is run once at its limiting point on the original set outside
       CI, beside the signoff figure (section 4).
     - Pending row gosport:run:model_sets until that run is made.
   * - DR22
     - high
     - The CI budget priced an access run at 0.7 min where a whole-array run
       takes about 2 min, n2_min re-ran an identical netlist, and the set-up
       and hold bisection had no runs.
     - The budget is stated for the 8-core, 23 GB machine with jobs from free
       memory. n2_min is not run while n2 is at the minimum, and the
       bisection and the model-set runs are made outside CI (section 9).
       ``gosport characterise`` takes ``-j`` with a default from the free
       memory at 1.1 GB a run.
     - tests/test_characterise.py (job count from a MemAvailable text, just
       past each step). The access issue records the wall time of each
       check and of the whole run. Pending row gosport:fault:n2_min.
   * - DR23
     - medium
     - D set-up and hold measured on the 16x2 cut understate what the block
       needs, because the cut's word lines fall sooner.
     - Set-up and hold are measured at the far column of the extracted top by
       a single-write bisection at release, and the pattern bench launches D
       with them plus a margin (section 1.3).
     - The release's Liberty run, with pending rows gosport:view:liberty and
       gosport:view:datasheet until then.
   * - DR24
     - low
     - The column end needs more than the tile's width for its data drivers
       and own devices, and the enable corner more row than the space below
       the driver column, so the block takes about 17 um² per bit.
     - rf_colend is two sc_hd rows tall, the corner is placed beyond the
       driver column, and both enter the block's area model (section 1.3).
     - tests/test_layout_geometry.py holds each drawn leaf's extent and
       abutment box to the area model, and tests/test_periphery.py the
       block's extent by hand; the column end and the corner are drawn as
       two-row leaves ("Periphery leaves", sections 1 and 5). The block's
       drawn area against the model waits for the top block (pending rows
       gosport:cell:top and rf16x16:goals:block_area_per_bit_um2).
   * - DR25
     - low
     - The stretch row access64 has no cell to run on, because the split is
       refused and no step drew the split column.
     - Step 7 draws the split-4 64-word column with its combine gate,
       parking and latch, and its access64 bench (sections 5 and 11).
     - Pending row gosport:cell:split4_column.

The same review showed the faults below in the tool, each repaired with a test.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - repair
     - test that covers it
   * - A gated keeper's level check weighs the disabled keeper's leakage
       against the driving device, so it names no limiting device where every
       step ties.
     - tests/test_sizer.py (ties, tie edges, the larger gain in both orders,
       and the committed design's keeper row).
   * - The write rows take both words and both sides, and each word's WWL
       carries its own access devices.
     - tests/test_model.py (a weak word 0 or word 1, a weak side, each in
       both orders).
   * - A pair tile extraction with a missing entry, a negative capacitance or
       geometry, or a tile of no width is refused with one line naming the
       file and the entry.
     - tests/test_cli.py and tests/test_sizer.py.
   * - A characterisation file with a zero or negative capacitance, delay,
       slew, resistance or on current, and a limits copy with an infinite
       limit or a row given twice, are refused.
     - tests/test_characterise.py and tests/test_limits.py.
   * - An output marked read-only is refused, even where the process could
       replace it.
     - tests/test_cli.py.

4. Review of the periphery plan, as drawn
=========================================

The leaves of "Periphery leaves" were drawn against the findings that touch
them. The table below lists what drawing them showed, with the change and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 8 28 30 28

   * - finding
     - severity
     - failing case
     - fix in the design
     - test or run that covers it
   * - DR1, DR11
     - high
     - The keeper must be the project's own, sized with the read devices.
     - rf_colend paints the gated keeper and both data-out inverters from the
       design file's sizes with the tile's primitives; no kit cell serves in
       the read path after RBL.
     - LVS of rf_colend with device sizes by signoff, and
       tests/test_colend.py (devices and sizes of the rendered schematic).
   * - DR24
     - low
     - The column end and the enable corner do not fit one row or the space
       below the driver column.
     - rf_colend is two rows tall and rf_enable stands left of column end 0,
       wider than the driver column; the sizer's block area is the drawn
       leaves' extent, 18.11 um² per bit for designs/rf16x16.json against
       the review's 17.
     - tests/test_layout_geometry.py and tests/test_periphery.py (section 1
       above), tests/test_sizer.py (the search's block area equals the
       model's).
   * - driver edge
     - medium
     - rf_wldrv abutted directly against the array broke nsdm.1, psdm.2 and
       li.3 at every row of the shared edge, because the kit cells' implants
       along their rails are of the other type than the tile's edge taps.
     - One clear site at the array's edge carries only the metal-1 rails and
       the n-well across.
     - A DRC run of rf_wldrv placed against rf16x16_array on the full deck
       (scratch run of 2026-12-24); the top block's DRC waits for the top
       block.
   * - metal-3 tracks
     - low
     - The review held four metal-3 tracks a row in the driver column, but
       with the word lines at the tile's heights only one more 0.30 um track
       fits a row.
     - The RSEL and WSEL inputs run on metal 4 from the outer edge.
     - tests/test_wldrv.py (spacing of every drawn metal in the plan) and DRC
       of rf_wldrv by signoff.
   * - write drivers
     - medium
     - A buf_4 write driver with its inv_4 and a tap needs 5.52 um, more than
       the 5.26 um tile, and a keeper of 1.0 um needs an upper row past the
       tile, yet the sizer searched both.
     - The sizer leaves out every periphery that the column end can't draw,
       through the column end's own width check.
     - tests/test_sizer.py (a buf_16 write driver and a 1.0 um keeper left
       out) and tests/test_colend.py (sizes just inside and just past the
       row).
   * - read coupling
     - high
     - A change of D during a read swings the next column's WBL, which slows
       the read past row 2's limit at ss, -40 C, 1.62 V.
     - None; D must be held during a read.
     - None until the access bench.
