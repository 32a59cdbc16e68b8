# ------------------------------------------------------------------------------
# records.mk: long spectrum and ramp records of the model
# ------------------------------------------------------------------------------

PYTHON          ?= python3
RECORDS_CORNERS := typ_1p20V_25C slow_1p08V_m40C slow_1p08V_85C fast_1p32V_85C
RECORDS_DIR     := build/records
RECORDS_COMMAND ?= make -j 2 records
RECORDS_TARGETS := $(RECORDS_CORNERS:%=records-%)

.PHONY: records records-start $(RECORDS_TARGETS)

# ---- Document -----------------------------------------------------------------
records: $(RECORDS_TARGETS)
	$(PYTHON) model/records.py report --records $(RECORDS_DIR) --doc doc/model_records.md \
		--plot doc/model_ramp.png --command "$(RECORDS_COMMAND)"

# ---- One corner ---------------------------------------------------------------
# A failed corner leaves its reason in its folder and make goes on, so the
# report records the failure and then stops make.
$(RECORDS_TARGETS): records-%: records-start
	-$(PYTHON) model/records.py run $* --out $(RECORDS_DIR)/$*

records-start:
	rm -rf $(RECORDS_DIR)
	mkdir -p $(RECORDS_DIR)
	git rev-parse --short HEAD > $(RECORDS_DIR)/commit
	date > $(RECORDS_DIR)/date
