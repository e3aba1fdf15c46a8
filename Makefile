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

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 now and then when several start together and HOME has no .xschem
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(abspath $(dir $@)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* (see $@.log)"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# pytest for the script tests; a system Python that refuses pip gets it from Debian
setup:
	python3 -m pytest --version > /dev/null 2>&1 || python3 -m pip install --quiet pytest \
	  || { apt-get update && apt-get install -y python3-pytest; }
	python3 -m pytest --version

# unit tests of the scripts, then the sequencer's self-checking bench
test: setup rtl
	python3 -m pytest -q tests
	$(MAKE) tb

# a gated decay at tt through the whole channel
frame: all
	signoff sim signoff/shutterhold.toml decay --corner tt && \
	  cat build/signoff/shutterhold.sim.decay/spec/decay/tt/post.log

# the datasheet's frame plot (doc/frame_tt.png), from a decay run at tt
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib \
	  || { apt-get update && apt-get install -y python3-matplotlib; }
	python3 doc/plots/frame.py
