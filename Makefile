# =============================================================================
# Makefile  build, test and sign off rf16x16
# =============================================================================

PYTHON  ?= python3
DESIGN  ?= designs/rf16x16.json
WIDE    ?= designs/rf_pair_wide.json
SIGNOFF ?= signoff/rf16x16.toml
STAMP   := build/.installed

# Each whole-array ngspice run holds about 2.6 GB, so jobs are limited by
# free memory and capped at 7 to keep the total below 20 GB.
JOBS ?= $(shell awk -v cpus="$$(nproc)" \
	'/^MemAvailable:/ { memory = $$2 } \
	 END { jobs = int(memory / 2600000); \
	       if (jobs > cpus) jobs = cpus; \
	       if (jobs > 7) jobs = 7; \
	       if (jobs < 1) jobs = 1; \
	       print jobs }' /proc/meminfo)

.PHONY: all install size netlist layout char cellcap signoff test clean
.NOTPARALLEL:

all: install size netlist layout signoff

# =============================================================================
# Install
# =============================================================================

install: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install -e '.[test]'
	mkdir -p $(@D)
	touch $@

# =============================================================================
# Build
# =============================================================================

# The block's design file is the sizer's output, from the limits copy, the
# characterisation and the committed pair tile extraction
size: install char
	$(PYTHON) -m gosport size --cell andnor-pair --words 16 --bits 16 --rbl-split 1 \
		--corner ss:1.62:125 -o $(DESIGN)

# The reference-point tile is signed off beside the block's own
netlist: install
	$(PYTHON) -m gosport netlist $(DESIGN)
	$(PYTHON) -m gosport netlist $(WIDE) --pair rf_pair_wide

layout: install
	$(PYTHON) -m gosport layout $(DESIGN)
	$(PYTHON) -m gosport layout $(WIDE) --pair rf_pair_wide

# Device and cell data of every corner, for the sizing equations
char: install
	$(PYTHON) -m gosport characterise

# The pair tile's wiring and diffusion, committed in designs/cellcap.json
cellcap: install
	$(PYTHON) -m gosport cellcap $(DESIGN)

# =============================================================================
# Signoff and tests
# =============================================================================

signoff:
	signoff run $(SIGNOFF) -j $(JOBS)

test: install netlist layout char
	$(PYTHON) -m pytest -q tests
	signoff run $(SIGNOFF) -j $(JOBS)

clean:
	rm -rf build
