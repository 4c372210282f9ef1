# ============================================================================
# Makefile -- build the reference design's views and run the tests
# ============================================================================

CARGO   ?= cargo
BUILD   ?= build
VENV    := $(BUILD)/venv
PYTHON  ?= $(VENV)/bin/python
CIRQUIL := target/release/cirquil
CELLS   := int1_gm dac1
SPEC    := specs/reference.toml

.PHONY: all tool python views coefficients coefficient-check loop size gmid gmid-check test signoff clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: size
	$(CIRQUIL) build --out $(BUILD)

tool:
	$(CARGO) build --release --locked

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
	$(PYTHON) -c 'import numpy, scipy, sympy'

# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

coefficients: tool
	$(CIRQUIL) coefficients $(SPEC)

coefficient-check: coefficients python
	$(PYTHON) tests/coefficients_check.py $(SPEC) $(BUILD)/reference/coefficients.toml

loop: tool
	$(CIRQUIL) loop $(SPEC)

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

size: coefficients
	$(CIRQUIL) size $(SPEC)

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

# Rewrites the committed tables.
gmid: tool
	$(CIRQUIL) gmid

# Regenerates every batch into build/gmid and compares it with the committed
# tables, then recomputes table values a second way.
gmid-check: tool python
	$(CIRQUIL) gmid --check
	$(PYTHON) tests/gmid_check.py tables/sky130A

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all python coefficient-check loop gmid-check
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest -v tests/test_coefficients_check.py tests/test_gmid_check.py \
	  tests/test_noise_check.py tests/test_hd3_check.py

signoff: all
	signoff run signoff/int1.toml

clean:
	rm -rf $(BUILD) target
