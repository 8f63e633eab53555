# sequencer bench around the model, the same run that sign-off makes

.PHONY: sequencer
sequencer: cosim model
	tclsh scripts/sequencer.tcl build/sequencer
