FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_WORK := build/flow
FLOW_STEM := ihp-sg13g2/hipxo_qual/base
FLOW_GDS := $(FLOW_WORK)/results/$(FLOW_STEM)/6_final.gds
FLOW_INPUTS := rtl/hipxo_qual.sv $(wildcard flow/*)

.PHONY: flow flow-report

flow: $(FLOW_GDS)

# Every change of input reruns the whole flow from a clean tree, because the stock Makefile does
# not track its settings. Its log goes to a file to keep the bench's output to the figures, and
# TMPDIR is short because abc hangs under a long one.
$(FLOW_GDS): $(FLOW_INPUTS)
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish \
	  > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	@test -s $@ && test -s $(FLOW_WORK)/results/$(FLOW_STEM)/6_final.odb

flow-report: $(FLOW_GDS) scripts/flow_report.py
	$(PYTHON_BASE) scripts/flow_report.py $(FLOW_WORK) $(FLOW_STEM)
