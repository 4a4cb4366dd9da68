# Datasheet curves and results table, from a sign-off run and the sweeps' tables

DATASHEET_RUN ?= build/signoff/tacmir

.PHONY: datasheet-plots datasheet-table

datasheet-plots:
	@test -n "$(DATASHEET_LABEL)" || { echo "datasheet-plots: give DATASHEET_LABEL, the run's name for the pictures"; exit 1; }
	$(PYTHON) -m tacmir.datasheet plots --run $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"

datasheet-table:
	@test -n "$(DATASHEET_LABEL)" || { echo "datasheet-table: give DATASHEET_LABEL, the run's name for the table"; exit 1; }
	$(PYTHON) -m tacmir.datasheet table --run $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"
