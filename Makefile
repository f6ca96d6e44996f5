# sorlux-rx

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all rtl sim deps unit test signoff pending plots clean

all: rtl

include rtl/rtl.mk

# main job: the link bench at the typical corner
sim: rtl
	signoff sim signoff/sorlux_rx.toml link --corner tt

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q

signoff: rtl
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# equalized response plot of the README, from a trim run at tt
plots: deps
	signoff sim signoff/sorlux_rx.toml trim --corner tt
	$(PYTHON) scripts/plot_response.py build/signoff/sorlux_rx.sim.trim/spec/trim/tt doc/equalized_response.png

clean:
	rm -rf build spec
