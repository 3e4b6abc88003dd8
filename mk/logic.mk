PYTHON ?= .venv/bin/python
IVERILOG ?= iverilog
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk
STDCELL_DIR ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB ?= $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE ?= $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

QUAL_RTL := rtl/hipxo_qual.sv
QUAL_COSIM := benches/hipxo_qual_cosim.sv
QUAL_RELEASED := benches/hipxo_qual_released.sv

.PHONY: logic
logic: build/hipxo_qual.vvp build/hipxo_qual_released.vvp build/hipxo_qual_gates.sp

# icarus images for d_cosim
build/hipxo_qual.vvp: $(QUAL_RTL) $(QUAL_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s hipxo_qual_cosim -o $@ $^

build/hipxo_qual_released.vvp: $(QUAL_RTL) $(QUAL_COSIM) $(QUAL_RELEASED)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s hipxo_qual_released -o $@ $^

# synthesis to kit cells
QUAL_MAP := read_liberty -lib $(STDCELL_LIB); \
  read_slang $(QUAL_RTL); \
  synth -top hipxo_qual -flatten; \
  dfflibmap -liberty $(STDCELL_LIB); \
  abc -liberty $(STDCELL_LIB); \
  opt_clean -purge; \
  check -assert
QUAL_SYNTH := $(QUAL_MAP); tee -o build/hipxo_qual_synth_stat.txt stat -liberty $(STDCELL_LIB)

# abc hangs where TMPDIR is long, hence /tmp
build/hipxo_qual_gates.json: $(QUAL_RTL) $(STDCELL_LIB)
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/hipxo_qual_synth.log -p '$(QUAL_SYNTH); write_json $@'

build/hipxo_qual_gates.sp: build/hipxo_qual_gates.json scripts/gates_to_spice.py $(STDCELL_SPICE)
	$(PYTHON) scripts/gates_to_spice.py $< $@ --top hipxo_qual \
	  --kit-spice $(STDCELL_SPICE) --source $(QUAL_RTL) \
	  --ports 'clk en rst_n released=release vdd vss'

VVP ?= vvp
STDCELL_VERILOG ?= $(STDCELL_DIR)/verilog/sg13g2_stdcell.v $(STDCELL_DIR)/verilog/sg13g2_udp.v
QUAL_BENCH := benches/hipxo_qual_tb.sv
QUAL_RESET := benches/hipxo_qual_reset_tb.sv
COUNTER_DIR := build/counter

COUNTER_SYNTH := $(QUAL_MAP); write_verilog -noattr $(COUNTER_DIR)/hipxo_qual_gates.v

# the value of the one line NAME = N in a log, or a failure where there is none or several
counter_figure = awk '/^$(1) = [0-9]+$$/ { n++; v = $$3 } END { if (n != 1) exit 1; print v }' $(2)

# qualification counter benches, rebuilt from the RTL on every run. Icarus warns once for every
# specify path of the kit's cell models that it skips, so the gate-level compile log is shown
# only when that compile fails.
.PHONY: counter
counter:
	@mkdir -p $(COUNTER_DIR)
	$(IVERILOG) -g2012 -s hipxo_qual_tb -o $(COUNTER_DIR)/bench.vvp $(QUAL_RTL) $(QUAL_BENCH)
	$(IVERILOG) -g2012 -s hipxo_qual_reset_tb -o $(COUNTER_DIR)/reset_rtl.vvp $(QUAL_RTL) $(QUAL_RESET)
	TMPDIR=/tmp $(YOSYS) -q -l $(COUNTER_DIR)/synth.log -p '$(COUNTER_SYNTH)'
	@$(IVERILOG) -g2012 -s hipxo_qual_reset_tb -o $(COUNTER_DIR)/reset_gates.vvp \
	  $(COUNTER_DIR)/hipxo_qual_gates.v $(STDCELL_VERILOG) $(QUAL_RESET) \
	  2> $(COUNTER_DIR)/reset_gates_iverilog.log || { cat $(COUNTER_DIR)/reset_gates_iverilog.log >&2; exit 1; }
	$(VVP) -n $(COUNTER_DIR)/bench.vvp > $(COUNTER_DIR)/bench.log
	$(VVP) -n $(COUNTER_DIR)/reset_rtl.vvp > $(COUNTER_DIR)/reset_rtl.log
	$(VVP) -n $(COUNTER_DIR)/reset_gates.vvp > $(COUNTER_DIR)/reset_gates.log
	@failures=$$($(call counter_figure,failures,$(COUNTER_DIR)/bench.log)) \
	  || { echo "counter: not exactly one failures line in $(COUNTER_DIR)/bench.log" >&2; exit 1; }; \
	rtl=$$($(call counter_figure,reset_unknowns,$(COUNTER_DIR)/reset_rtl.log)) \
	  || { echo "counter: not exactly one reset_unknowns line in $(COUNTER_DIR)/reset_rtl.log" >&2; exit 1; }; \
	gates=$$($(call counter_figure,reset_unknowns,$(COUNTER_DIR)/reset_gates.log)) \
	  || { echo "counter: not exactly one reset_unknowns line in $(COUNTER_DIR)/reset_gates.log" >&2; exit 1; }; \
	echo "failures = $$failures"; \
	echo "reset_unknowns = $$((rtl + gates))"
