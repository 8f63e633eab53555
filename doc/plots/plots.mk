# Datasheet plots, drawn by gnuplot into doc/plots/ with their captions

# A run's commit comes from its own folder where that names one, otherwise
# from COMMIT (the sign-off run) or MODEL_COMMIT (the model records). A run
# named by neither, or any missing table, fails the target.
RUN ?= build/signoff/dhomax
MODEL_RUN ?= build/model
HANDOVER ?= build/handover/lag.txt
COMMIT ?=
MODEL_COMMIT ?=

.PHONY: datasheet-plots
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl -run $(RUN) -model-run $(MODEL_RUN) -handover $(HANDOVER) \
	  -commit '$(COMMIT)' -model-commit '$(MODEL_COMMIT)' -work build/plots -out doc/plots
