# ============================================================================
# Makefile -- build the reference design's views and run the tests
# ============================================================================

CARGO   ?= cargo
BUILD   ?= build
PYTHON  ?= python3
CIRQUIL := target/release/cirquil
CELLS   := int1_gm
SPEC    := specs/reference.toml

.PHONY: all tool views coefficients coefficient-check loop size gmid gmid-check test signoff clean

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
# Loop
# ----------------------------------------------------------------------------

coefficients: tool
	$(CIRQUIL) coefficients $(SPEC)

coefficient-check: coefficients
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
gmid-check: tool
	$(CIRQUIL) gmid --check
	$(PYTHON) tests/gmid_check.py tables/sky130A

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all coefficient-check loop gmid-check
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest -v tests/test_coefficients_check.py tests/test_gmid_check.py \
	  tests/test_noise_check.py tests/test_hd3_check.py

signoff: all
	signoff run signoff/int1.toml

clean:
	rm -rf $(BUILD) target
