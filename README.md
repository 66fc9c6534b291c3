# gosport-sizer

gosport sizes, draws and signs off two-port register files on the SKY130 PDK at 1.8 V. The first block is rf16x16, a register file of 16 words by 16 bits with one write port and one read port. Each pair cell holds two words of one column and drives the read bit line through one shared AND-NOR read buffer.

## 1. Usage

The commands are run from the repository root.

| Command      | Action                                                                                        |
|--------------|-----------------------------------------------------------------------------------------------|
| `make`       | installs gosport, sizes rf16x16, builds its netlists and layout and signs the block off       |
| `make size`  | characterises the 20 PVT points and writes `designs/rf16x16.json` by `gosport size` |
| `make test`  | runs the same build and the characterisation, then `python3 -m pytest -q tests` and `signoff run signoff/rf16x16.toml` |
| `make char`  | characterises the devices and kit cells at the 20 PVT points into `build/char/`               |
| `make cellcap` | extracts the pair tile's wiring and diffusion into `designs/cellcap.json`                   |
| `make clean` | removes `build/`                                                                              |

`python3 -m gosport size --cell andnor-pair --words 16 --bits 16 --rbl-split 1 --corner ss:1.62:125 -o FILE` writes the design of least array area, then least block area, whose predicted figures meet every binding row at each of the 20 PVT points with a guard band of 10 % on times and 50 mV on margins. It prints each row's worst figure, margin, limiting device and point, and exits with status 1 without writing a file when no size of its grid meets every row, naming the rows that refused candidates. From Python, `from gosport import size; data = size(words=16, bits=16, rbl_split=1, corners=["ss:1.62:125"])` returns the same data as the committed file, because `make size` adds that corner. The design file equals the Python result only when the same `corners` are given, since an added point is reported first. Only `--rbl-split 1` is sized: `size`, `netlist` and `layout` refuse 2 and 4 with exit status 2 and write nothing, because the combine gate, the parking of idle sub-lines and the data latch of a split read bit line are not modelled yet. The search is described in `doc/sizing.rst`, section 4.

`python3 -m gosport area DESIGN` prints the pair tile's size, the array's area per bit and the area that one more finger of each folded group adds, from the area model of `doc/tile.rst`, without drawing anything.

The sizing equations are compared with schematic-level benches by `python3 -m gosport validate`, which writes `designs/validation.json` and the table of `doc/sizing.rst`.

`python3 -m gosport netlist DESIGN` also renders the margins bench, `benches/margins.sp`, which signoff runs on the extracted pair tile. After each run signoff calls `python3 -m gosport margins`, which reads the bench's tables in `$SIGNOFF_DIR` (or a folder given as its argument) and prints the hold SNM and write trip. The bench and its checks are described in `doc/sizing.rst`, section 5.

`python3 -m gosport characterise [--corner NAME] [--out DIR] [-j N]` runs ngspice for every corner of the limits copy and writes `DIR/CORNER.json` (default `build/char`). By default the number of ngspice runs at once is the free memory (MemAvailable) over 1.1 GB, the peak of the largest run, limited to the core count; `-j N` sets it. A line is printed on stderr as each corner ends. Each corner is four ngspice runs, the last of which characterises the inverse of every write driver (inv_2 to inv_16) on its own, so that the other cells' data do not move with it. On this machine (8 cores, 23 GB) `-j 2` took 6 min 16 s for the five corners, 11 min 53 s of processor time (run of 2026-12-24). A corner file with a zero or negative capacitance, delay, slew, input capacitance, resistance, mismatch sigma or on current is refused when it is read, and so is one that lacks a cell, the inverse of any write driver included, and a limits copy with an infinite limit or a row given twice.

The number of parallel signoff jobs is set from the free memory, because each whole-array ngspice run holds about 2.6 GB. It can be given as `make JOBS=N`.

## 2. Result

The checks are made by `signoff`, a separate sign-off command installed on the machine. gosport does not contain, wrap or repeat them. A run is signed off only when the last line that `signoff` prints is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that the block is not signed off yet, but every failure is on the pending list in `signoff/pending`.

## 3. Requirements

The following tools must be installed and on `PATH`.

| Tool        | Use                                            |
|-------------|------------------------------------------------|
| Python 3.11 | gosport itself, with Jinja2, NumPy, the klayout module and pytest |
| Magic       | layout of the pair cell, the array and the periphery leaves |
| Netgen      | signoff checks                                 |
| ngspice     | signoff checks                                 |
| KLayout     | signoff checks, and its Python module for the leaf pin check |
| `signoff`   | runs the signoff checks and reports the result; a separate command installed on the machine, not part of gosport |

The SKY130 PDK must be installed under `$PDK_ROOT` (as `$PDK_ROOT/sky130A`).

## 4. Status

The pair tile, the 16x16 bit array and the pair tile at the reference point of the area model (`rf_pair_wide`, from `designs/rf_pair_wide.json`) are drawn, and all three are clean in DRC, matched in LVS and extracted by signoff. The tile is two sc_hd rows tall and draws every device as fingers, as described in `doc/tile.rst`. The figures below are from `signoff run signoff/rf16x16.toml --only drc,lvs,pex -j 4` of 2026-12-24 on this build.

| Figure                        | Value                                        |
|-------------------------------|----------------------------------------------|
| pair tile abutment box        | 5.26 um by 5.44 um (28.6 um²)                |
| bit array, as drawn           | 84.205 um by 44.03 um (3707.5 um²)           |
| area per bit (row 1)          | 14.48 um², against a limit of 20 um²         |
| reference-point tile          | 7.18 um by 5.44 um, 19.77 um² per bit in a 16x16 array (area model) |

The periphery leaves are drawn as cells of their own, each clean in DRC, matched in LVS and extracted by signoff (`doc/periphery.rst`): the word-line driver column `rf_wldrv`, the column end `rf_colend` with the data drivers, the data-out inverters and the gated keeper, and the enable corner `rf_enable`. The kit's sc_hd cells are placed by reference. `gosport netlist` renders their schematics into `cells/`, and `gosport layout` draws them after the array and refuses a column end or driver column whose pins miss the array's. The figures below are from `signoff run signoff/rf16x16.toml --only drc,lvs,pex -j 4` of 2026-12-24.

| Leaf        | Abutment box      | Drawn area  |
|-------------|-------------------|-------------|
| rf_wldrv    | 4.14 um by 43.52 um | 190.52 um² |
| rf_colend   | 5.26 um by 5.44 um  | 33.39 um²  |
| rf_enable   | 9.20 um by 5.44 um  | 56.71 um²  |

With the leaves placed around the array, the block takes 4635.9 um², or 18.11 um² per bit, by the area model of the drawn leaves. The top block itself is not assembled yet.

The drawn array is larger than the abutted tiles by 0.255 um above and below, where the substrate taps centred on the outer edges and their implant stick out, and by 0.045 um at the right, where the n-well encloses the last p diffusion.

`designs/rf16x16.json` is the output of `gosport size` (`make size`, run of 2026-12-24) on the pair tile extracted as the middle tile of a three by three block, so the interior columns' coupling of RBL to the next column's WBL is included. Every row is predicted to be met with every pair device at the logic minimum, so speed is bought in the periphery alone (buf_2 read word-line drivers). The predicted worst figures over the 20 points are listed below, from that run.

| Row                 | Worst predicted | Limit        | Point        |
|---------------------|-----------------|--------------|--------------|
| read access         | 1.287 ns        | 1.5 ns       | ss:1.62:-40  |
| write time          | 0.660 ns        | 1.0 ns       | ss:1.62:-40  |
| hold SNM            | 580.7 mV        | 250 mV       | sf:1.62:-40  |
| write margin        | 435.7 mV        | 300 mV       | fs:1.62:125  |

Row 2 is not met. On the drawn array with its leaves the read at ss, -40 C, 1.62 V is slower than predicted, and misses 1.5 ns when the next column's D changes during the read.

D must be held while a read is in progress. A change of D swings WBL of its column, which couples to RBL of the column to its left and slows that read past row 2's limit at ss, -40 C, 1.62 V.

Rows 4 and 5 are met on the extracted pair tile at each of the 20 points, and in every one of 40 fixed-seed mismatch samples at each point. The figures below are from the whole `signoff run signoff/rf16x16.toml -j 7` that `.ci/run` made on a clean clone on 2026-12-25, which ends in SIGNOFF OPEN with only rows, cells and faults of `signoff/pending` open. The sizer's predictions above lie within 2 mV of the bench at its worst points (`doc/sizing.rst`, section 5.2).

| Row                         | Worst     | Limit    | Where                        |
|-----------------------------|-----------|----------|------------------------------|
| hold SNM                    | 581.7 mV  | 250 mV   | sf, -40 C, 1.62 V            |
| hold SNM, mismatch          | 493.2 mV  | 250 mV   | sf, -40 C, 1.62 V, sample 37 |
| write margin                | 436.0 mV  | 300 mV   | fs, 125 C, 1.62 V            |
| write margin, mismatch      | 303.2 mV  | 300 mV   | fs, 125 C, 1.62 V, sample 18 |

The mismatch write margin holds by 3.2 mV only. Another draw of the samples, `signoff run signoff/rf16x16.toml --only spec --seed 7311` of 2026-12-25, gives 298.6 mV at fs, 125 C, 1.62 V, under the limit, and is listed in `signoff/pending`.

The write_access fault is caught by the write margin row (136.2 mV at fs, 125 C, 1.62 V in the same run).

The characterisation of all 20 PVT points, the pair tile's extracted capacitances and the sizing equations are built. Every kind of predicted figure agrees with a schematic-level bench within 20 % on times and capacitance and 60 mV on voltages, at the all-minimum design and at doubled read devices (`gosport validate` of 2026-12-24, tabled in `doc/sizing.rst`). The equations chose the gated keeper, which reads the all-minimum pair in at most 1.224 ns over the 20 points (`doc/studies/keeper_choice.rst`, run of 2026-12-24). Every row, cell and fault not yet met or built is listed in `signoff/pending`.
