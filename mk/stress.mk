STRESS_DIR := $(if $(BUILD),$(BUILD),build)/stress

.PHONY: stress

# A full-scale frame of the whole channel at ff, -40 C, 1.32 V, run once outside CI. measure/stress.py
# lists every device's largest terminal voltages in the run's post.log, worst first.
stress: all
	@status=0; \
	signoff sim mk/stress.toml channel_stress --corner ff_hot --at temp=-40 --out $(STRESS_DIR) || status=$$?; \
	cat $(STRESS_DIR)/spec/channel_stress/*/post.log; \
	exit $$status
