# gosport-sizer

gosport sizes, draws and signs off two-port register files on the SKY130 PDK at 1.8 V. The first block is rf16x16, a register file of 16 words by 16 bits with one write port and one read port. Each pair cell holds two words of one column and drives the read bit line through one shared AND-NOR read buffer.

## 1. Usage

The commands are run from the repository root.

| Command      | Action                                                                                        |
|--------------|-----------------------------------------------------------------------------------------------|
| `make`       | installs gosport, builds the netlists and layout of rf16x16 and signs the block off           |
| `make test`  | runs the same build and the characterisation, then `python3 -m pytest -q tests` and `signoff run signoff/rf16x16.toml` |
| `make char`  | characterises the devices and kit cells at the 20 PVT points into `build/char/`               |
| `make cellcap` | extracts the pair tile's wiring and diffusion into `designs/cellcap.json`                   |
| `make clean` | removes `build/`                                                                              |

`python3 -m gosport area DESIGN` prints the pair tile's size, the array's area per bit and the area that one more finger of each folded group adds, from the area model of `doc/tile.rst`, without drawing anything.

The sizing equations are compared with schematic-level benches by `python3 -m gosport validate`, which writes `designs/validation.json` and the table of `doc/sizing.rst`.

The number of parallel signoff jobs is set from the free memory, because each whole-array ngspice run holds about 2.6 GB. It can be given as `make JOBS=N`.

## 2. Result

A run is signed off only when the last line that `signoff` prints is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that the block is not signed off yet, but every failure is on the pending list in `signoff/pending`.

## 3. Requirements

The following tools must be installed and on `PATH`.

| Tool        | Use                                            |
|-------------|------------------------------------------------|
| Python 3.11 | gosport itself, with Jinja2, NumPy and pytest  |
| Magic       | layout of the pair cell and array              |
| Netgen      | signoff checks                                 |
| ngspice     | signoff checks                                 |
| KLayout     | signoff checks                                 |
| `signoff`   | runs the signoff checks and reports the result |

The SKY130 PDK must be installed under `$PDK_ROOT` (as `$PDK_ROOT/sky130A`).

## 4. Status

The pair tile, the 16x16 bit array and the pair tile at the reference point of the area model (`rf_pair_wide`, from `designs/rf_pair_wide.json`) are drawn, and all three are clean in DRC, matched in LVS and extracted by signoff. The tile is two sc_hd rows tall and draws every device as fingers, as described in `doc/tile.rst`. The figures below are from `signoff run signoff/rf16x16.toml --only drc,lvs,pex -j 4` of 2026-12-24 on this build.

| Figure                        | Value                                        |
|-------------------------------|----------------------------------------------|
| pair tile abutment box        | 5.26 um by 5.44 um (28.6 um²)                |
| bit array, as drawn           | 84.205 um by 44.03 um (3707.5 um²)           |
| area per bit (row 1)          | 14.48 um², against a limit of 20 um²         |
| reference-point tile          | 7.18 um by 5.44 um, 19.77 um² per bit in a 16x16 array (area model) |

The drawn array is larger than the abutted tiles by 0.255 um above and below, where the substrate taps centred on the outer edges and their implant stick out, and by 0.045 um at the right, where the n-well encloses the last p diffusion.

The characterisation of all 20 PVT points, the pair tile's extracted capacitances and the sizing equations are built. Every kind of predicted figure agrees with a schematic-level bench within 20 % on times and capacitance and 60 mV on voltages, at the all-minimum design and at doubled read devices (`gosport validate` of 2026-12-24, tabled in `doc/sizing.rst`). The equations chose the gated keeper, which reads the all-minimum pair in at most 1.224 ns over the 20 points (`doc/studies/keeper_choice.rst`, run of 2026-12-24). Every row, cell and fault not yet met or built is listed in `signoff/pending`.
