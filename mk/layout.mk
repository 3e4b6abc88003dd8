MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every drawn block has its script in layout/; draw.tcl holds the primitives that they share
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic ends with status 0 after a script error, so its log is searched for one
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1
	@if grep -i "error" $(@D)/$*.log; then rm -f $@; exit 1; fi
	@test -s $@

# the pictures in doc/ are generated, by KLayout's Python module; the blocks' picture places
# them left to right in the order of the macro's signal path
BLOCKS_ORDER := hipxo_core hipxo_cload hipxo_fastbias hipxo_bias hipxo_squarer hipxo_ctrl
comma := ,
empty :=
space := $(empty) $(empty)
layout-png: $(LAYOUT_GDS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py build/gds/hipxo_core.gds doc/hipxo_core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py $(subst $(space),$(comma),$(BLOCKS_ORDER:%=build/gds/%.gds)) \
	  doc/hipxo_blocks_layout.png 960

# the extractions that the main configuration simulates, with Magic's fingers merged
MERGED := $(LAYOUT_CELLS:%=build/extracted/%_merged.spice)

.PHONY: extract
extract: $(MERGED)

# A configuration that simulates the merged file names it in [vars] merged, which is emptied
# here, since signoff refuses a configuration whose extraction is not there yet. Resistor
# segments in series are joined and resistor bodies, nets that only capacitors reach, are
# folded away, since both made the transients several times dearer. The squarer keeps its
# bodies, because its folded extraction would hold under half of Magic's capacitance (78.3 fF
# of 158.3 fF), which signoff refuses. The core's extraction stays as the main configuration
# has simulated it since the core was drawn.
REDUCED_CELLS := $(filter-out hipxo_core,$(LAYOUT_CELLS))
FOLD_CELLS := $(filter-out hipxo_squarer,$(REDUCED_CELLS))
build/extracted/%_merged.spice: build/gds/%.gds cells/%.sp signoff/%.toml scripts/merge_fingers.py
	signoff extract $$(grep -q '^merged = ' signoff/$*.toml && echo -D merged=) signoff/$*.toml $*
	PYTHONPATH=. $(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@ cells/$*.sp \
	  $(if $(filter $*,$(FOLD_CELLS)),--fold) $(if $(filter $*,$(REDUCED_CELLS)),--join)
