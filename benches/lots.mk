# ------------------------------------------------------------------------------
# lots.mk: bootstrap check on every lot at 1.08 V
# ------------------------------------------------------------------------------
# The healthy part, a copy with tests/faults/weak_boost.patch applied, a copy
# whose boost capacitors are at the fraction found by `make boostsweep`, a copy
# for each switch with its cell from the schematic at full and at half
# capacitor, and a copy with 2 nH of package inductance at each input pin. Each
# verdict is a record for the design review, so a row that fails does not stop
# make.

LOTS          := signoff/records/bootcheck_lots.toml
LOTS_CORES    ?= 2
LOTS_SWEPT    ?= 0.15
LOTS_SWEPT_ON ?= XBSP
LOTS_SINGLE   := XBSP XBSN XBSR
LOTS_START    := slow_1p08V_85C --at vdd=1.08 --at temp=85
LOTS_LEAST    := fast_1p32V_85C --at vdd=1.08 --at temp=-40

.PHONY: lots
lots: $(LAYOUT) build/sequencer.vvp
	-$(SIGNOFF) run -j $(LOTS_CORES) $(LOTS) --out build/signoff/lots_healthy
	$(PYTHON) benches/variant.py --out build/lots/weak --patch tests/faults/weak_boost.patch
	-cd build/lots/weak && $(SIGNOFF) run -j $(LOTS_CORES) $(LOTS)
	$(PYTHON) benches/variant.py --out build/lots/swept --boost $(LOTS_SWEPT) --name bootswitch_swept \
		--instances $(LOTS_SWEPT_ON)
	-cd build/lots/swept && $(SIGNOFF) run -j $(LOTS_CORES) $(LOTS)
	@for instance in $(LOTS_SINGLE); do \
		for part in full:1.0 half:0.5; do \
			copy=build/lots/$${part%:*}_$$instance; \
			$(PYTHON) benches/variant.py --out $$copy --boost $${part#*:} \
				--instances $$instance --name bootswitch_$${part%:*} || exit 1; \
			(cd $$copy && $(SIGNOFF) sim signoff/agahold.toml bootcheck --corner $(LOTS_START) --samples 0); \
		done; \
	done
	$(PYTHON) benches/variant.py --out build/lots/package --patch signoff/records/package.patch
	-cd build/lots/package && $(SIGNOFF) sim signoff/agahold.toml bootcheck --corner $(LOTS_LEAST) --samples 0
