DATASHEET_RUN ?= local run

.PHONY: datasheet

# the characteristics table and plots in doc/, from the last sign-off of both configurations;
# a run other than a local one is named, as in make datasheet DATASHEET_RUN="CI of 9e0a56f"
datasheet: setup
	$(PYTHON) scripts/datasheet.py --run "$(DATASHEET_RUN)"
