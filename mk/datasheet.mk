# Datasheet curves, from a sign-off run and the sweeps' tables

DATASHEET_RUN ?= build/signoff/tacmir

.PHONY: datasheet-plots

datasheet-plots:
	@test -n "$(DATASHEET_LABEL)" || { echo "datasheet-plots: give DATASHEET_LABEL, the run's name for the pictures"; exit 1; }
	$(PYTHON) -m tacmir.datasheet --run $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"
