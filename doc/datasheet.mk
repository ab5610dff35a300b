# Datasheet from the last sign-off run
DATASHEET_RUN   ?= build/signoff/eggwake
DATASHEET_FLAGS ?=

.PHONY: datasheet

# Write doc/datasheet.md and its plots (DATASHEET_FLAGS=--allow-missing for a partial run)
datasheet: $(VENV)/ready
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) $(DATASHEET_FLAGS)
