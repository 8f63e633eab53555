# dhomax comparator noise: .noise of the preamplifier at every corner, a record outside CI

.PHONY: comparator-noise

NOISE_CORNERS ?= tt,slow,fast
NOISE_JOBS ?= 2
NOISE_FIGURES = gain_db pole_mhz output_rms_uv inoise_1khz_nv inoise_1mhz_nv rms_uv rms_above_1mhz_uv
noise_comma := ,

comparator-noise: all
	@mkdir -p build/noise
	signoff sim benches/noise/records.toml comparator_noise --corner $(NOISE_CORNERS) -j $(NOISE_JOBS) \
	  --out build/noise/run > build/noise/run.log 2>&1 || { tail -40 build/noise/run.log; exit 1; }

	@rm -f build/noise/noise.txt
	@for corner in $(subst $(noise_comma), ,$(NOISE_CORNERS)); do \
	  log=build/noise/run/spec/comparator_noise/$$corner/run.log; \
	  test -f $$log || { echo "$$corner: no run log"; exit 1; }; \
	  for figure in $(NOISE_FIGURES); do \
	    line=$$(grep -m1 "^$$figure *= " $$log) || { echo "$$corner: $$figure missing, see $$log"; exit 1; }; \
	    echo "$$corner $$line" | tr -s " " >> build/noise/noise.txt; \
	  done; \
	done
	@cat build/noise/noise.txt
