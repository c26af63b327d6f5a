.PHONY: flow

# sequencer through the OpenROAD flow, printing slack, route violations, cells and cpu
flow:
	bash flow/run.sh
