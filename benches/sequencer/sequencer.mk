# sequencer bench around the model, the same run that sign-off makes

.PHONY: sequencer
sequencer: cosim model netlist
	rm -rf build/sequencer
	signoff sim signoff/dhomax.toml sequencer --corner tt -j 1 --out build/sequencer
