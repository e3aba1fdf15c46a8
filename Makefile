PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test frame setup plots clean

include mk/rtl.mk
include mk/budget.mk
include mk/layout.mk
include mk/crossed.mk
include mk/model.mk
include mk/flow.mk
include mk/stress.mk

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 now and then when several start together and HOME has no .xschem. It also drops, without a
# word, every instance whose symbol it can't find, so the project's MOS symbols are counted in the netlist.
$(BUILD)/xschem/%.spice: cells/%.sch cells/sh_nmos.sym cells/sh_pmos.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(abspath $(dir $@)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)' $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* (see $@.log)"; rm -f $@; exit 1; }
	@test $$(grep -c '^C {cells/sh_[np]mos.sym}' $<) -eq $$(grep -c ' sg13_lv_[np]mos ' $@) \
	  || { echo "xschem left MOS devices out of $@ (see $@.log)"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# pytest for the script tests; a system Python that refuses pip gets it from Debian
setup:
	python3 -m pytest --version > /dev/null 2>&1 || python3 -m pip install --quiet pytest \
	  || { apt-get update && apt-get install -y python3-pytest; }
	python3 -m pytest --version

# unit tests of the scripts, the sequencer's reset test, and its self-checking bench around the model
test: setup rtl
	python3 -m pytest -q tests
	$(MAKE) tb seq-model

# a gated decay at tt through the whole channel
frame: all
	signoff sim signoff/shutterhold.toml decay --corner tt && \
	  cat build/signoff/shutterhold.sim.decay/spec/decay/tt/post.log

# the datasheet's plots: the frame (doc/frame_tt.png) from a decay run at tt, and the corner plots from
# the spec folder of a whole run, captioned with RUN_LABEL
PLOT_RUN ?= build/signoff/shutterhold/spec
RUN_LABEL ?= runs in $(PLOT_RUN)

plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib \
	  || { apt-get update && apt-get install -y python3-matplotlib; }
	python3 doc/plots/frame.py
	python3 doc/plots/noise_terms.py $(PLOT_RUN) --label "$(RUN_LABEL)"
	python3 doc/plots/linearity_residual.py $(PLOT_RUN) --label "$(RUN_LABEL)"
	python3 doc/plots/settling.py $(PLOT_RUN) --label "$(RUN_LABEL)"
	python3 doc/plots/phase_margins.py $(PLOT_RUN) --label "$(RUN_LABEL)"
