CROSSED_DIR := $(if $(BUILD),$(BUILD),build)/crossed
CROSSED_CONFIG := corners/crossed.toml
CROSSED_TABLE := doc/crossed_corners.rst

# crossing: corner, temperature, supply
# Every run sets temp and vdd with --at, so the rows that sweep temp run once, at the crossing's own.
crossing_ss_hot := ss_cold 105 1.08
crossing_ff_cold := ff_hot -40 1.32
crossing_ff_hot_low := ff_hot 105 1.08
crossing_sf_cold := sf_cold -40 1.08
crossing_sf_hot := sf_hot 105 1.08
crossing_fs_cold := fs_cold -40 1.08
crossing_fs_hot := fs_hot 105 1.08
crossing_ss_rc_bcs := ss_rc_bcs -40 1.08
crossing_ff_rc_wcs := ff_rc_wcs 105 1.32
crossing_ff_rc_wcs_low := ff_rc_wcs 105 1.08
crossing_ss_rc_bcs_hot := ss_rc_bcs 105 1.08

CROSSINGS ?= ss_hot ff_cold ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_rc_bcs ff_rc_wcs ff_rc_wcs_low \
  ss_rc_bcs_hot
BENCHES ?= decay linearity noise settle blk_cds stability blk_bootswitch stress follower

# simulations at once: JOBS=N, or make's own -jN, else 6
JOBS ?= $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),6)

crossed_comma := ,
crossed_space := $(subst ,, )

# longest benches first, so that the last jobs end together
crossed_runs = $(foreach bench,$(BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSED_DIR)/$(crossing)/$(bench).status))
crossed_unknown = $(foreach crossing,$(CROSSINGS),$(if $(crossing_$(crossing)),,$(crossing)))

.PHONY: crossed crossed-runs crossed-force

# the whole list takes hours: it is not part of `make test` or CI
crossed: all
	$(if $(strip $(crossed_unknown)),$(error unknown crossing: $(crossed_unknown)))
	@mkdir -p $(CROSSED_DIR)
	@echo crossing,bench,corner,temp,vdd > $(CROSSED_DIR)/plan.csv
	@$(foreach crossing,$(CROSSINGS),$(foreach bench,$(BENCHES),\
	  echo $(crossing),$(bench),$(subst $(crossed_space),$(crossed_comma),$(crossing_$(crossing))) >> $(CROSSED_DIR)/plan.csv;))
	@$(MAKE) --no-print-directory -j $(JOBS) crossed-runs
	python3 doc/plots/crossed_table.py $(CROSSED_DIR) --config $(CROSSED_CONFIG) --output $(CROSSED_TABLE)

crossed-runs: $(crossed_runs)

# Each run gets its own folder, log and exit status. A failed run never stops the others, and the table
# shows it.
$(CROSSED_DIR)/%.status: crossed-force
	@rm -f $@ $(CROSSED_DIR)/$*.log
	@mkdir -p $(@D)
	@echo "crossed: $(*F) at $(*D)"
	@echo signoff sim $(CROSSED_CONFIG) $(*F) --corner $(word 1,$(crossing_$(*D))) \
	  --at temp=$(word 2,$(crossing_$(*D))) --at vdd=$(word 3,$(crossing_$(*D))) -j 1 --out $(CROSSED_DIR)/$* \
	  > $(CROSSED_DIR)/$*.cmd
	@sh $(CROSSED_DIR)/$*.cmd > $(CROSSED_DIR)/$*.log 2>&1; echo $$? > $@

crossed-force:
