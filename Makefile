# ------------------------------------------------------------------------------
# Makefile: simulation, tests and sign-off of agahold
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
KLAYOUT  ?= klayout
LAYOUT   := build/gds/bootswitch.gds build/gds/holdcap.gds
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := typ_1p20V_25C
FUNCTION := build/signoff/agahold.sim.function/spec/function/$(TYPICAL)/run.log

.PHONY: sim test pytest signoff pending layout clean

# ---- Whole circuit at typical -------------------------------------------------
sim: build/sequencer.vvp $(LAYOUT)
	$(SIGNOFF) sim signoff/agahold.toml function --corner $(TYPICAL) --samples 0
	@grep -E '^level ' $(FUNCTION)

# ---- Tests and sign-off -------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/sequencer.vvp $(LAYOUT)
	@for config in $(CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---- Drawn blocks --------------------------------------------------------------
layout: $(LAYOUT)

# The kit's PCell library writes each cell module, preprocessed, to a file of a
# fixed name in the temporary folder and removes it once loaded. Two KLayout
# runs at once, as in signoff's fault builds, then remove each other's file, so
# each run gets a temporary folder of its own.
$(LAYOUT) &: layout/draw.py
	@mkdir -p build
	scratch=$$(mktemp -d "$(CURDIR)/build/klayout.XXXXXX") && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(KLAYOUT) -zz -r layout/draw.py -rd out=build/gds; \
	status=$$?; rm -rf "$$scratch"; exit $$status

# ---- Corner crossings, outside CI ----------------------------------------------
# The run's verdict is recorded in doc/crossings.md rather than stopping make,
# because a missed row at a crossing is a finding to record.
CROSSINGS     := signoff/crossings/agahold_crossings.toml
CROSSINGS_RUN := build/signoff/agahold_crossings
CROSSINGS_CPU := 4

.PHONY: crossings
crossings: $(LAYOUT)
	@mkdir -p build
	git rev-parse --short HEAD > build/crossings.commit
	-/usr/bin/time -f '%U %S' -o build/crossings.cpu $(SIGNOFF) run -j $(CROSSINGS_CPU) $(CROSSINGS)
	$(PYTHON) doc/crossings.py --config $(CROSSINGS) --run $(CROSSINGS_RUN) \
		--cpu build/crossings.cpu --commit-file build/crossings.commit --cores $(CROSSINGS_CPU) \
		--out doc/crossings.md

# ---- Sequencer image for the test-mode benches ---------------------------------
include rtl/sequencer.mk

# ---- Fitted parameters of the real-number model, outside CI --------------------
include model/model.mk

# ---- Records too long for CI, through the model --------------------------------
include model/records.mk
include benches/coverage.mk
include benches/lots.mk
include benches/boostsweep.mk

clean:
	rm -rf build
