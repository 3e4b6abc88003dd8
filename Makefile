PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hipxo.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
BENCH ?= rneg
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all setup build signoff test bench duty-mismatch pad-sweep c0-sweep restart-long crossings clean

# the main job: logic views and every block's layout and extraction, then the whole sign-off of
# every configuration
all: build signoff

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: setup logic layout extract

signoff: build
	signoff run $(CONFIG)
	for config in $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing: make bench BENCH=duty CORNER=ss_cold
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# fixed-seed mismatch samples of the duty deck at all five corners and both ranges, every
# sample held to the duty row; about 200 runs, so it is run by hand and its log kept in runs/.
# signoff sim holds every run to both ranges' clock rows, so those two read missed in the log
# for the runs of the other range.
duty-mismatch: build
	@mkdir -p runs
	signoff sim $(CONFIG) duty --corner $(CORNERS) --at range=0,1 --samples 20 -j $(JOBS) \
	  --out build/signoff/duty-mismatch | tee runs/duty-mismatch.log

# rneg with pad and esd capacitance from each pin to vss, past the 2 pf that CI holds, at both
# ranges; log kept in runs/
pad-sweep: build
	@mkdir -p runs
	signoff sim $(CONFIG) rneg --corner $(CORNERS) --at range=0,1 --at cpad=0,2e-12,4e-12,6e-12,8e-12 \
	  --samples 0 -j $(JOBS) --out build/signoff/pad-sweep | tee runs/pad-sweep.log

# rneg against the crystal's shunt capacitance c0 at ff_cold, the corner with the smallest
# rneg at either range, for the datasheet; log kept in runs/
c0-sweep: build
	@mkdir -p runs
	signoff sim $(CONFIG) rneg --corner ff_cold --at range=0,1 --at cpad=0 \
	  --at crystal_c0=1e-12,1.5e-12,2e-12,2.5e-12,3e-12,3.5e-12,4e-12,5e-12,6e-12 \
	  --samples 0 -j $(JOBS) --out build/signoff/c0-sweep | tee runs/c0-sweep.log

# restarts after stops of 20 us and of about the crystal's ring-down (200 us at range 0, 600 us
# at range 1) at tt, outside CI; about an hour for the longest run. Log kept in runs/
restart-long: build
	@mkdir -p runs
	signoff sim $(CONFIG) restart --corner tt --at range=0 --at t_low=2e-5,2e-4 \
	  --samples 0 -j $(JOBS) --out build/signoff/restart-long | tee runs/restart-long.log
	signoff sim $(CONFIG) restart --corner tt --at range=1 --at t_low=2e-5,6e-4 \
	  --samples 0 -j $(JOBS) --out build/signoff/restart-long-range1 | tee -a runs/restart-long.log

# the shortest bench of each block once at the corner crossings, the fast-bias one-shot at its
# shortest, and the benches that range 1 changes at range 1; outside CI, with its log kept in runs/
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_low_hot,ff_wcs_cold,ff_wcs_hot
crossings: build
	@mkdir -p runs
	signoff sim crossings/hipxo_crossings.toml rneg loop wake squarer idle --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/signoff/crossings | tee runs/crossings.log
	signoff sim crossings/hipxo_crossings.toml wake --corner ff_hot,tt_bcs_fb,ss_bcs_fb \
	  --samples 0 -j $(JOBS) --out build/signoff/crossings_fb | tee -a runs/crossings.log
	signoff sim crossings/hipxo_crossings.toml rneg loop wake idle --corner $(CROSSINGS) --at range=1 \
	  --samples 0 -j $(JOBS) --out build/signoff/crossings_range1 | tee -a runs/crossings.log

clean:
	rm -rf build

include mk/logic.mk
include mk/layout.mk
include mk/rules.mk
include mk/flow.mk
include mk/datasheet.mk
