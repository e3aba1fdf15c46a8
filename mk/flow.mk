.PHONY: flow

# the sequencer through the stock OpenROAD flow into build/flow; prints its six figures
flow:
	flow/run.sh
