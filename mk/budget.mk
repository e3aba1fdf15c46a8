BUDGET_BUILD := $(if $(BUILD),$(BUILD),build)
BUDGET_DIR := $(BUDGET_BUILD)/budget
NOISE_RUNS := $(BUDGET_BUILD)/signoff/shutterhold.sim.noise/spec/noise
BUDGET_NETLISTS := $(addprefix $(BUDGET_BUILD)/xschem/,sh_pixel_gm.spice sh_tia.spice sh_cds.spice)

# each corner with its cap and res corner, as in signoff/shutterhold.limits.toml
BUDGET_CORNERS := tt:typ ss_cold:wcs ff_hot:bcs
BUDGET_CORNER_NAMES := $(foreach pair,$(BUDGET_CORNERS),$(firstword $(subst :, ,$(pair))))

BUDGET_OP_NAMES := temp c_pd c_load gm_pix gm_tail gm_ota gm_fold_n gm_fold_p gm_src gm_cmfb gm_sf \
  a_col k_sh a_sf
BUDGET_NOISE_NAMES := noise_pixel_e noise_ota_e noise_hold_e noise_share_e noise_follower_e readout_e

budget_comma := ,
budget_empty :=
budget_space := $(budget_empty) $(budget_empty)

.PHONY: budget

# signoff sim exits 1 when a row is missed. The budget is written then too, and the target still fails
# with signoff's status. The deck prints the operating point into run.log and measure/noise.py the
# terms into post.log, each name exactly once, and a name that is missing fails the collection.
budget: netlists
	@rm -rf $(BUDGET_DIR)
	@mkdir -p $(BUDGET_DIR)
	@status=0; \
	signoff sim signoff/shutterhold.toml noise --corner $(subst $(budget_space),$(budget_comma),$(BUDGET_CORNER_NAMES)) -j 2 \
	  || status=$$?; \
	set -e; \
	pick() { \
	  found=$$(grep -E "^$$1 = [-+0-9.eE]+$$" "$$2" 2>/dev/null || true); \
	  if [ "$$(printf '%s\n' "$$found" | grep -c .)" != 1 ]; then \
	    echo "budget: $$1 is missing from $$2 or given more than once" >&2; exit 1; \
	  fi; \
	  printf '%s\n' "$$found"; \
	}; \
	for pair in $(BUDGET_CORNERS); do \
	  corner=$${pair%%:*}; process=$${pair#*:}; run=$(NOISE_RUNS)/$$corner; \
	  op=$(BUDGET_DIR)/op_$$corner.txt; noise=$(BUDGET_DIR)/noise_$$corner.txt; \
	  printf 'cap = %s\nres = %s\n' $$process $$process > $$op; \
	  for name in $(BUDGET_OP_NAMES); do pick $$name $$run/run.log >> $$op; done; \
	  : > $$noise; \
	  for name in $(BUDGET_NOISE_NAMES); do pick $$name $$run/post.log >> $$noise; done; \
	done; \
	python3 budget/budget.py $(addprefix --netlist ,$(BUDGET_NETLISTS)) \
	  --op $(foreach corner,$(BUDGET_CORNER_NAMES),$(corner)=$(BUDGET_DIR)/op_$(corner).txt) \
	  --noise $(foreach corner,$(BUDGET_CORNER_NAMES),$(corner)=$(BUDGET_DIR)/noise_$(corner).txt) \
	  --markdown $(BUDGET_DIR)/budget.md; \
	if [ $$status != 0 ]; then echo "budget: signoff sim exited with $$status" >&2; fi; \
	exit $$status
