# ============================================================================
# Makefile -- build the reference design's views and run the tests
# ============================================================================

CARGO   ?= cargo
BUILD   ?= build
VENV    := $(BUILD)/venv
PYTHON  ?= $(VENV)/bin/python
CIRQUIL := target/release/cirquil
CELLS   := int1 int1_gm dac1 bank1 bias1
SPEC    := specs/reference.toml
COEFFS  := $(BUILD)/reference/coefficients.toml
SIZING  := $(BUILD)/reference/sizing.toml
SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock

.PHONY: all tool python views coefficients coefficient-check loop size gmid gmid-check layout-check test signoff clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: $(SIZING)
	$(CIRQUIL) build --out $(BUILD)

tool: $(CIRQUIL)

$(CIRQUIL): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

# Refreshes the committed small views from a fresh build.
views: all
	for cell in $(CELLS); do \
	  cp $(BUILD)/$$cell/$$cell.spice views/$$cell.spice; \
	  cp $(BUILD)/$$cell/$$cell.lef views/$$cell.lef; \
	done

# ----------------------------------------------------------------------------
# Python of the own checks
# ----------------------------------------------------------------------------

# Debian's own python3 is externally managed and refuses pip, so the packages
# go into a venv. A venv that lost its interpreter or its pip is made again,
# and a PYTHON given on the command line is used as it is.
python:
ifeq ($(PYTHON),$(VENV)/bin/python)
	$(PYTHON) -m pip --version >/dev/null 2>&1 || { rm -rf $(VENV) && python3 -m venv $(VENV); }
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r tests/requirements.txt
endif
	$(PYTHON) -c 'import numpy, scipy, sympy, klayout.db'

# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

coefficients: $(CIRQUIL)
	$(CIRQUIL) coefficients $(SPEC)

# The tool leaves an output that would not change alone, so the file
# targets are touched to mark them made.
$(COEFFS): $(CIRQUIL) $(SPEC)
	$(CIRQUIL) coefficients $(SPEC)
	touch $@

coefficient-check: coefficients python
	$(PYTHON) tests/coefficients_check.py $(SPEC) $(BUILD)/reference/coefficients.toml

loop: $(CIRQUIL)
	$(CIRQUIL) loop $(SPEC)

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# DAC1's Monte Carlo takes minutes on two cores, so the sizes are made again
# only when an input is newer than sizing.toml.
size: $(SIZING)

$(SIZING): $(COEFFS) $(CIRQUIL) benches/gm.sp signoff/int1.limits.toml $(wildcard tables/sky130A/*.txt) $(wildcard specs/*.centring.toml)
	$(CIRQUIL) size $(SPEC)
	touch $@

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

# Rewrites the committed tables.
gmid: $(CIRQUIL)
	$(CIRQUIL) gmid

# Regenerates every batch into build/gmid and compares it with the committed
# tables, then recomputes table values a second way.
gmid-check: $(CIRQUIL) python
	$(CIRQUIL) gmid --check
	$(PYTHON) tests/gmid_check.py tables/sky130A

# ----------------------------------------------------------------------------
# Layout check
# ----------------------------------------------------------------------------

# Rings, centroids and the summing node's shield of the drawn int1. The
# build is not a prerequisite, so a fault's copy is judged as it was built.
layout-check:
	$(PYTHON) tests/layout_check.py $(BUILD)/int1/int1.gds

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all python coefficient-check loop gmid-check
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest -v tests/test_coefficients_check.py tests/test_gmid_check.py \
	  tests/test_noise_check.py tests/test_hd3_check.py tests/test_coupling.py tests/test_layout_check.py
	$(MAKE) --no-print-directory layout-check

signoff: all
	signoff run signoff/int1.toml

clean:
	rm -rf $(BUILD) target
