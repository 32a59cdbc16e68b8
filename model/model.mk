# ------------------------------------------------------------------------------
# model.mk: fitted parameter files of the real-number model
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
MODEL_CORNERS := typ_1p20V_25C slow_1p08V_m40C slow_1p08V_85C fast_1p32V_85C
MODEL_PARAMS  := $(MODEL_CORNERS:%=model/params/%.txt)
MODEL_LAYOUT  := build/gds/bootswitch.gds build/gds/holdcap.gds
WEAK_BOOST    := build/model/weak_boost

.PHONY: params weak_boost

params: $(MODEL_PARAMS)

# ---- One corner ---------------------------------------------------------------
# The bench writes the fitted file into its run folder and exits non-zero on a
# failed simulation, which stops make before the copy.
model/params/%.txt: benches/model.py model/fit.py model/agahold_model.sv $(MODEL_LAYOUT)
	$(SIGNOFF) sim signoff/agahold.toml model --corner $* --samples 0 --out build/model/$* -j 1
	cp build/model/$*/spec/model/$*/$*.txt $@

# ---- Weak boost capacitor -----------------------------------------------------
# The fault is patched into a copy under build, never into the project. Only the
# on-resistance of the copy's run is kept; the other parameters are typical.
weak_boost: model/params/typ_1p20V_25C.weak_boost.txt

model/params/typ_1p20V_25C.weak_boost.txt: model/params/typ_1p20V_25C.txt tests/faults/weak_boost.patch model/weak_boost.py
	rm -rf $(WEAK_BOOST)
	mkdir -p $(WEAK_BOOST)
	rsync -a --exclude build --exclude .git ./ $(WEAK_BOOST)/
	cd $(WEAK_BOOST) && patch -p1 < tests/faults/weak_boost.patch
	$(MAKE) -C $(WEAK_BOOST) layout
	cd $(WEAK_BOOST) && $(SIGNOFF) sim signoff/agahold.toml model --corner typ_1p20V_25C --samples 0 \
		--out build/model/typ_1p20V_25C -j 1
	$(PYTHON) model/weak_boost.py model/params/typ_1p20V_25C.txt \
		$(WEAK_BOOST)/build/model/typ_1p20V_25C/spec/model/typ_1p20V_25C/typ_1p20V_25C.txt > $@
