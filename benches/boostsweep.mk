# ------------------------------------------------------------------------------
# boostsweep.mk: boost capacitor sweep against the converter rows
# ------------------------------------------------------------------------------

PYTHON           ?= python3
BOOSTSWEEP_CORES := 3
BOOSTSWEEP_DIR   := build/boostsweep

.PHONY: boostsweep

# ---- Sweep and record, outside CI ----------------------------------------------
# Every copy builds its own layout and sequencer image, so the target needs
# nothing built here. A point that gives no verdict is written to the record
# first, and then stops make.
boostsweep: benches/boostsweep.py benches/variant.py signoff/agahold.limits.toml
	$(PYTHON) benches/boostsweep.py --cores $(BOOSTSWEEP_CORES) --out $(BOOSTSWEEP_DIR) \
		--doc doc/boostsweep.md --command "make boostsweep"
