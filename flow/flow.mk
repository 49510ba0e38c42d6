# Logic through the kit's stock OpenROAD flow

FLOW_CORES ?= 2

.PHONY: flow

# Runs the flow in build/flow and prints the flow bench's figures
flow:
	NUM_CORES=$(FLOW_CORES) $(PYTHON) scripts/flow.py --work build/flow
