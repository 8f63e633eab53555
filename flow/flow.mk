# sequencer through the stock OpenROAD flow, outputs in build/flow

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow
flow:
	tclsh flow/flow.tcl build/flow
