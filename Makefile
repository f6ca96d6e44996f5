# sorlux-rx

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all sim deps unit test signoff pending plots crossings offset-breakdown clean

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk

# main job: the link bench at the typical corner
sim: rtl deps layout
	signoff sim signoff/sorlux_rx.toml link --corner tt

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q

signoff: rtl layout
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# equalized response plot of the README, from a trim run at tt
plots: deps layout
	signoff sim signoff/sorlux_rx.toml trim --corner tt
	$(PYTHON) scripts/plot_response.py build/signoff/sorlux_rx.sim.trim/spec/trim/tt doc/equalized_response.png
	$(KLAYOUT_PYTHON) scripts/plot_layout.py

clean:
	rm -rf build spec

# crossings outside CI, recorded in doc/crossings.md
crossings: rtl layout deps
	$(PYTHON) scripts/crossings.py

# offset breakdown by device group, outside CI
offset-breakdown: deps
	$(PYTHON) scripts/offset_breakdown.py --corner tt_low --temp 27 --samples 10
