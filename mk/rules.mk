PYTHON_EXE ?= /opt/eda/bin/python3
CORE_GDS := build/gds/hipxo_core.gds

.PHONY: rules

# the project's own measure of LU.b and the wide-metal spacing on the drawn core
rules: $(CORE_GDS)
	$(PYTHON_EXE) scripts/check_rules.py $(CORE_GDS) --cell hipxo_core
