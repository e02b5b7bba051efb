# Routed sequencer through the stock OpenROAD flow; results under build/flow

FLOW_SCRIPT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/flow.sh

.PHONY: flow

flow:
	@bash $(FLOW_SCRIPT)
