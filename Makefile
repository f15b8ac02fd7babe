# ==============================================================================
# Makefile            Sutor build, checks and sign-off
# ==============================================================================

SYSTEM_PYTHON  := $(shell command -v python3)
VENV           := build/venv
PYTHON         := $(VENV)/bin/python
SIGNOFF        ?= signoff
JOBS           ?= $(shell nproc)
SEARCH_WORKERS ?= 2
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REBUILT        := build/rebuilt

# The benches' own scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables search sizes noise-bench logic logic-flow logic-compare rebuilt layout rules plot plots \
        hold test pytest signoff crossings settle-worst clean

all: logic

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# A fresh Debian refuses installs into its own interpreter, so everything the
# project imports goes into a virtual environment inside the build folder.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------
tables: venv
	$(PYTHON) design/tables.py

# The search takes about 40 minutes on two processes and runs outside CI; it records its point in
# design/ota_point.txt, from which `make sizes` writes the sizes in seconds.
search: venv
	$(PYTHON) design/size_ota.py --search --workers $(SEARCH_WORKERS) --maxiter 250 --popsize 10

# The noise bench on the committed sizes, which calibrates the script's noise
# model (design/noise_bench.txt). Run it again whenever design/ota_sizes.spice
# changes, because the record holds the digest of the sizes it was made on.
noise-bench: layout
	$(PYTHON) design/noise_bench.py --out build/noise_bench

# The netlists keep the hand-tuned sizes of design/ota_sizes.spice, because the
# design of the recorded point misses rows that those sizes meet. Its sizes are
# written to the build folder for comparison.
sizes: venv
	@mkdir -p build/sizes
	$(PYTHON) design/size_ota.py --output build/sizes/ota_sizes.spice

logic: venv
	$(PYTHON) rtl/build_logic.py

# The committed generated files, built again from source for the sign-off's
# comparison ([[rebuilt]] in signoff/sutor.toml)
rebuilt: venv layout
	@mkdir -p $(REBUILT)
	$(PYTHON) rtl/build_logic.py --output $(REBUILT)/sh_ctrl.spice
	PLOT_OUTPUT=$(REBUILT)/core_layout.png klayout -zz -r layout/plot_core.py

# ------------------------------------------------------------------------------
# Stock OpenROAD flow of the logic (build/flow, never committed)
# ------------------------------------------------------------------------------
FLOW_WORK := build/flow

logic-flow: venv
	$(PYTHON) flow/run_flow.py --work $(FLOW_WORK) --cores 2

logic-compare: logic-flow
	$(PYTHON) flow/compare_netlists.py --routed $(FLOW_WORK)/results/ihp-sg13g2/sh_ctrl/base/6_final.v

# ------------------------------------------------------------------------------
# Layout of the OTA core (build/gds, never committed)
# ------------------------------------------------------------------------------
layout: venv
	$(PYTHON) layout/draw_cells.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/sh_ota.gds build/gds/sh_cmfb.gds build/gds/sh_bias.gds

plot: layout
	klayout -zz -r layout/plot_core.py

# The datasheet's plots, from the run folders of the last sign-off of
# signoff/sutor.toml; RUN names that run on each plot
RUN ?= $(error give RUN, the name of the sign-off run, e.g. make plots RUN="run G")
plots: layout
	$(PYTHON) doc/make_plots.py --name "$(RUN)"

# ------------------------------------------------------------------------------
# Main job: eight levels sampled and held at the typical corner
# ------------------------------------------------------------------------------
hold: layout
	$(SIGNOFF) sim signoff/sutor.toml function --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest rules signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: rebuilt layout
	@for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== open items"; cat signoff/pending

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at the crossings of benches/crossings.toml
CROSSINGS := ff_hot_low,ss_hot_bcs,ff_cold_wcs
CROSSING_BENCHES := startup openloop loop switch testmode function

crossings:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings/$$bench || echo "$$bench: signoff sim exited non-zero (a row missed or a run failed)"; \
	done 2>&1 | tee build/crossings/summary.txt

# The settle bench at the fixed-seed sample with the largest offset, each corner
settle-worst: venv
	$(PYTHON) benches/settle_worst.py --jobs $(JOBS)

clean:
	rm -rf build
