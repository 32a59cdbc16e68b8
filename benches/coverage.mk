# ------------------------------------------------------------------------------
# coverage.mk: test-mode coverage of switch opens and shorts
# ------------------------------------------------------------------------------

PYTHON         ?= python3
COVERAGE_CORES ?= 3

.PHONY: coverage

# ---- Single faults of XBSP ------------------------------------------------------
# Each copy builds its own layout and sequencer image, so the target needs
# neither here. A missed or stopped fault is a finding for doc/coverage.md, which
# is written in every case. The script exits non-zero when a copy fails or the
# healthy reference does not pass.
coverage:
	$(PYTHON) benches/coverage.py --cores $(COVERAGE_CORES)
