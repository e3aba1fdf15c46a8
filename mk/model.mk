MODEL_BUILD := $(if $(BUILD),$(BUILD),build)/model
MODEL_SOURCES := model/sh_photodiode.sv model/sh_channel_model.sv
# the committed parameters, from the model bench at tt (make model-params)
MODEL_PARAMS := model/tt/sh_model_params.svh
SEQ_MODEL_VVP := $(RTL_BUILD)/sh_sequencer_model_tb.vvp
RECORDS_DIR := $(MODEL_BUILD)/records
RECORD_SOURCES := $(RTL_SOURCES) $(MODEL_SOURCES) model/sh_records_tb.sv

.PHONY: seq-model seq-bench records model-params model-short

$(SEQ_MODEL_VVP): $(RTL_SOURCES) tb/sh_frame_reference.sv $(MODEL_SOURCES) tb/sh_sequencer_model_tb.sv $(MODEL_PARAMS)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I $(dir $(MODEL_PARAMS)) -o $@ $(filter %.sv,$^)

# the sequencer around the model; vvp's status and the summary line are both checked
seq-model: $(SEQ_MODEL_VVP)
	vvp -n $< > $(RTL_BUILD)/sh_sequencer_model_tb.log 2>&1; status=$$?; \
	  cat $(RTL_BUILD)/sh_sequencer_model_tb.log; \
	  test $$status -eq 0 && grep -q '^failures = 0$$' $(RTL_BUILD)/sh_sequencer_model_tb.log

# signoff's seq bench: unknown outputs of the Icarus reset test, failed checks of the bench around the model.
# A failed check still prints its count; a bench that did not run leaves no log, and grep fails.
seq-bench:
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/sh_sequencer_tb.log $(RTL_BUILD)/sh_sequencer_model_tb.log
	@$(MAKE) --no-print-directory tb seq-model > $(RTL_BUILD)/seq_bench.log 2>&1 || true
	@grep '^unknowns = ' $(RTL_BUILD)/sh_sequencer_tb.log
	@grep '^failures = ' $(RTL_BUILD)/sh_sequencer_model_tb.log

# records too long for the transistors, on the committed parameters; results in doc/model_records.rst
records: $(RECORDS_DIR)/linearity.log $(RECORDS_DIR)/lifetime.log $(RECORDS_DIR)/noise.log
	python3 model/records.py $(RECORDS_DIR) --params $(MODEL_PARAMS) --output doc/model_records.rst \
	  --label "committed parameters of tt, $(MODEL_PARAMS), on commit $(shell git rev-parse --short HEAD 2>/dev/null)"

$(RECORDS_DIR)/records.vvp: $(RECORD_SOURCES) $(MODEL_PARAMS)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I $(dir $(MODEL_PARAMS)) -o $@ $(RECORD_SOURCES)

# the noise record's dark frames take a 2.5 ns step
$(RECORDS_DIR)/noise.vvp: $(RECORD_SOURCES) $(MODEL_PARAMS)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DRECORD_STEP=2.5 "-DRECORD_NOISY=1'b1" -I $(dir $(MODEL_PARAMS)) -o $@ $(RECORD_SOURCES)

$(RECORDS_DIR)/linearity.log $(RECORDS_DIR)/lifetime.log: $(RECORDS_DIR)/records.vvp
	vvp -n $< +record=$(basename $(notdir $@)) > $@.tmp && mv $@.tmp $@

$(RECORDS_DIR)/noise.log: $(RECORDS_DIR)/noise.vvp
	vvp -n $< +record=noise +frames=10000 > $@.tmp && mv $@.tmp $@

# the committed parameters, written again by the model bench at tt
model-params: all
	signoff sim signoff/shutterhold.toml model --corner tt --out $(MODEL_BUILD)/tt
	cp $(MODEL_BUILD)/tt/spec/model/tt/model/sh_model_params.svh $(MODEL_PARAMS)

# the model's decay ratio at 3 ns against a transistor decay, once, outside CI
model-short: all
	signoff sim signoff/shutterhold.toml model_short --corner tt --out $(MODEL_BUILD)/short
