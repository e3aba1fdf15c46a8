RTL_BUILD := $(if $(BUILD),$(BUILD),build)/rtl
RTL_SOURCES := rtl/sh_sequencer.sv
COSIM_VVP := $(RTL_BUILD)/sh_sequencer.vvp
TB_VVP := $(RTL_BUILD)/sh_sequencer_tb.vvp

.PHONY: rtl tb

# d_cosim (simulation="ivlng") loads this file into libvvp and takes the
# ports of its root module, so the wrapper is made the root
rtl: $(COSIM_VVP)

$(COSIM_VVP): $(RTL_SOURCES) rtl/sh_sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sh_sequencer_cosim -o $@ $^

$(TB_VVP): $(RTL_SOURCES) tb/sh_frame_reference.sv tb/sh_sequencer_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sh_sequencer_tb -o $@ $^

# vvp exits 1 on $fatal; the summary line is checked too
tb: $(TB_VVP)
	vvp -n $< > $(RTL_BUILD)/sh_sequencer_tb.log 2>&1; status=$$?; \
	  cat $(RTL_BUILD)/sh_sequencer_tb.log; \
	  test $$status -eq 0 && grep -q '^[0-9][0-9]* passed, 0 failed$$' $(RTL_BUILD)/sh_sequencer_tb.log
