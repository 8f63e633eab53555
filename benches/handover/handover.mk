# handover lag against crossing rate at three corners, a record outside CI

HANDOVER_CORNERS ?= tt slow fast
HANDOVER_JOBS ?= 2
HANDOVER_RATES := 0.02 0.2 2 20
HANDOVER_RUN := build/handover/run

.PHONY: handover
# lag.txt gets a line for every corner and rate, with "failed" where a run gave
# no figure, and the target fails only after it is written.
handover: all
	@mkdir -p build/handover
	rm -rf $(HANDOVER_RUN)
	status=0; \
	signoff sim benches/handover/records.toml handover --corner $$(echo $(HANDOVER_CORNERS) | tr ' ' ,) \
	  -j $(HANDOVER_JOBS) --out $(HANDOVER_RUN) > build/handover/run.log 2>&1 || status=1; \
	commit=$$(git rev-parse --short HEAD); \
	test -z "$$(git --no-optional-locks status --porcelain)" || commit=$$commit-dirty; \
	{ echo "# commit $$commit, schematic cells with the extracted core: corner, rate (mV/us), lag (mV)"; \
	  for corner in $(HANDOVER_CORNERS); do for rate in $(HANDOVER_RATES); do \
	    name=lag_$$(echo $$rate | tr . p)_mv; \
	    lag=$$(sed -n "s/^$$name = //p" $(HANDOVER_RUN)/spec/handover/$$corner/post.log 2>/dev/null); \
	    if [ -z "$$lag" ]; then lag=failed; status=1; fi; \
	    echo "$$corner $$rate $$lag"; \
	  done; done; } > build/handover/lag.txt; \
	cat build/handover/lag.txt; \
	if [ $$status != 0 ]; then tail -20 build/handover/run.log; fi; \
	exit $$status
