# ==============================================================================
# Makefile            Sutor build, checks and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizes logic layout rules plot hold test pytest signoff clean

all: logic sizes

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) design/tables.py

sizes:
	$(PYTHON) design/size_ota.py --workers $(JOBS)

logic:
	$(PYTHON) rtl/build_logic.py

# ------------------------------------------------------------------------------
# Layout of the OTA core (build/gds, never committed)
# ------------------------------------------------------------------------------
layout:
	$(PYTHON) layout/draw_cells.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/sh_ota.gds build/gds/sh_cmfb.gds build/gds/sh_bias.gds

plot: layout
	klayout -zz -r layout/plot_core.py

# ------------------------------------------------------------------------------
# Main job: eight levels sampled and held at the typical corner
# ------------------------------------------------------------------------------
hold:
	$(SIGNOFF) sim signoff/sutor.toml function --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	  echo "== open items"; cat signoff/pending; \
	done

clean:
	rm -rf build
