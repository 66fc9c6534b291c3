# Test case: the limits copy with read access lowered to 0.3 ns, which no read path of the grid
# reaches, and the area per bit lowered to 14.5 um2, which only one-finger tiles meet
# ==========================================================================
# rf16x16.limits.toml
# Specification of the 16x16 two-port register file
# ==========================================================================

kind = "analog"
kit  = "sky130"

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "fs"
process = "fs"
vdd     = 1.98
temp    = 125

# --------------------------------------------------------------------------
# Row 1: area per bit, bit array without drivers
# --------------------------------------------------------------------------

[[goal]]
figure = "area_per_bit_um2"
value  = "$array.area_um2 / 256"
max    = 14.5

[[goal]]
figure = "block_area_per_bit_um2"
value  = "$top.area_um2 / 256"

# --------------------------------------------------------------------------
# Rows 2 and 3: read access and write time
# --------------------------------------------------------------------------

[[spec]]
name   = "read_access"
figure = "access.read_access_ns"
max    = 0.3
unit   = "ns"
about  = "read word line 50% to data out 50%"
at     = {temp = [-40, 125], vdd = [1.62, 1.98]}

[[spec]]
name   = "write_time"
figure = "access.write_time_ns"
max    = 1.0
unit   = "ns"
about  = "write word line 50% to storage node flip"
at     = {temp = [-40, 125], vdd = [1.62, 1.98]}

# --------------------------------------------------------------------------
# Rows 4 and 5: hold SNM and write margin
# --------------------------------------------------------------------------

[[spec]]
name   = "hold_snm"
figure = "margins.hold_snm_mv"
min    = 250
unit   = "mV"
about  = "butterfly hold static noise margin"
at     = {temp = [-40, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "hold_snm_mc"
figure  = "margins.hold_snm_mv"
min     = 250
unit    = "mV"
about   = "least of 40 fixed-seed mismatch samples"
samples = 40
corners = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name   = "write_margin"
figure = "margins.write_margin_mv"
min    = 300
unit   = "mV"
about  = "write trip by bit-line sweep"
at     = {temp = [-40, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "write_margin_mc"
figure  = "margins.write_margin_mv"
min     = 300
unit    = "mV"
about   = "least of 40 fixed-seed mismatch samples"
samples = 40
corners = ["tt", "ss", "ff", "sf", "fs"]

# --------------------------------------------------------------------------
# Row 6: transistor-level pattern test
# --------------------------------------------------------------------------

[[spec]]
name   = "pattern"
figure = "pattern.errors"
max    = 0
about  = "march, checkerboard and simultaneous read and write of different words"

[[spec]]
name   = "pattern_cycles"
figure = "pattern.cycles"
min    = 32
about  = "cycles run by the pattern test"

# --------------------------------------------------------------------------
# Stretch rows
# --------------------------------------------------------------------------

[[spec]]
name    = "leakage"
figure  = "leak.leakage_per_bit_pa"
unit    = "pA"
stretch = true
corners = ["tt"]
reason  = "the specification asks for leakage at the typical corner and 27 C only"

[[spec]]
name    = "read_access_split4_64w"
figure  = "access64.read_access_ns"
max     = 1.5
unit    = "ns"
stretch = true
about   = "read access of a 64-word bank at rbl-split 4"
