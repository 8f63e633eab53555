# dhomax Verilog-A model: OpenVAF build and the records made with it

.PHONY: model model-transfer model-drift
all: model

model: build/model/dhomax.osdi

build/model/dhomax.osdi: model/dhomax.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Records outside CI: the full-swing transfer at every corner, and the drift of
# the error from -40 to 125 C with the trims frozen at their typical values.
# Each prints its figures into build/model/ and fails when a run failed.
MODEL_CORNERS ?= tt,slow,fast
MODEL_JOBS ?= 2

model-transfer: all
	signoff sim benches/model/records.toml model_transfer --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) \
	  --out build/model/transfer > build/model/transfer.log 2>&1 || { tail -40 build/model/transfer.log; exit 1; }
	grep ' = ' build/model/transfer/spec/model_transfer/*/command.log > build/model/transfer.txt

# The drift runs on two mismatch seeds as well, whose offsets give the trims
# something to correct.
MODEL_SAMPLES ?= 2

model-drift: all
	signoff sim benches/model/records.toml model_drift --corner tt --samples $(MODEL_SAMPLES) -j 2 \
	  --out build/model/drift > build/model/drift.log 2>&1 || { tail -40 build/model/drift.log; exit 1; }
	grep ' = ' build/model/drift/spec/model_drift/*/command.log > build/model/drift.txt
