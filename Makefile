# ============================================================================
# Makefile -- build the reference design's views and run the tests
# ============================================================================

CARGO   ?= cargo
BUILD   ?= build
CIRQUIL := target/release/cirquil
CELLS   := int1_gm

.PHONY: all tool views test signoff clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: tool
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
# Tests
# ----------------------------------------------------------------------------

test: all
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/int1.toml

clean:
	rm -rf $(BUILD) target
