LAYOUT_BUILD := build/layout
LAYOUT_CELLS := sh_cds sh_bootswitch
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plots

layout: $(LAYOUT_GDS)

# the scripts write build/layout/CELL.gds from the project root; no GDS fix-up is needed,
# as neither cell has an rppd or rhigh resistor
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/$*.log 2>&1 </dev/null
	@grep -q ': 0 Magic DRC errors' $(LAYOUT_BUILD)/$*.log || { tail -5 $(LAYOUT_BUILD)/$*.log; rm -f $@; exit 1; }
	@test -s $@

layout-plots: layout
	$(PYTHON_EXE) doc/plots/layout.py
