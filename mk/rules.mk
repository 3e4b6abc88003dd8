PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: rules

# the project's own measure of LU.b and the wide-metal spacing on every drawn block
rules: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) scripts/check_rules.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done
