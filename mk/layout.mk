MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/gds/hipxo_core.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

# Magic ends with status 0 after a script error, so its log is searched for one
$(CORE_GDS): layout/hipxo_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/hipxo_core.tcl < /dev/null > hipxo_core.log 2>&1
	@if grep -i "error" $(@D)/hipxo_core.log; then rm -f $@; exit 1; fi
	@test -s $@

# the picture in doc/ is generated, by KLayout's Python module
layout-png: $(CORE_GDS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $(CORE_GDS) doc/hipxo_core_layout.png

# the extraction that the main configuration simulates, with Magic's fingers merged
EXTRACTED := build/extracted/hipxo_core.spice
MERGED := build/extracted/hipxo_core_merged.spice

.PHONY: extract
extract: $(MERGED)

$(MERGED): $(CORE_GDS) cells/hipxo_core.sp scripts/merge_fingers.py
	signoff extract signoff/hipxo_core.toml hipxo_core
	PYTHONPATH=. $(PYTHON) scripts/merge_fingers.py $(EXTRACTED) $@
