# sorlux-rx

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all sim deps unit test signoff pending plots flow crossings offset-breakdown light-steps clean

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk

# main job: the link bench at the typical corner, its progress shown from the run's log as it is written
LINK_LOG := build/signoff/sorlux_rx.sim.link/spec/link/tt/command.log

sim: rtl deps layout
	@echo "sim: signoff extracts the drawn blocks, then runs the link bench at tt; its log follows as it is written"
	rm -f $(LINK_LOG)
	signoff sim signoff/sorlux_rx.toml link --corner tt & pid=$$!; \
	tail -n +1 -F --pid=$$pid $(LINK_LOG) 2>/dev/null; wait $$pid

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

# datasheet plots: equalized response in both ranges, model against transistors, noise at the slicer, the eye at tt and ff_cold in both ranges, the DC light recovery, and the layouts
plots: deps layout
	signoff sim signoff/sorlux_rx.toml trim --corner tt
	$(PYTHON) scripts/plot_response.py build/signoff/sorlux_rx.sim.trim/spec/trim/tt doc/equalized_response.png
	$(PYTHON) scripts/plot_response.py build/signoff/sorlux_rx.sim.trim/spec/trim/tt_range_1 doc/equalized_response_rgb.png \
		"RGB LED, RANGE high, tt, extracted front end (trim bench)"
	signoff sim signoff/sorlux_rx.toml model --corner ff_cold
	rm -rf build/plots/model_ff_cold && mkdir -p build/plots && cp -r build/signoff/sorlux_rx.sim.model/spec/model/ff_cold build/plots/model_ff_cold
	signoff sim signoff/sorlux_rx.toml model --corner tt
	$(PYTHON) scripts/plot_model.py build/signoff/sorlux_rx.sim.model/spec/model/tt doc/model_response.png "tt, extracted front end (model bench)"
	$(PYTHON) scripts/plot_noise.py doc/slicer_noise.png tt build/signoff/sorlux_rx.sim.model/spec/model/tt ff_cold build/plots/model_ff_cold
	mkdir -p build/plots
	signoff sim signoff/sorlux_rx.toml link --corner ff_cold
	rm -rf build/plots/link_ff_cold build/plots/link_ff_cold_range_1
	cp -r build/signoff/sorlux_rx.sim.link/spec/link/ff_cold build/plots/link_ff_cold
	cp -r build/signoff/sorlux_rx.sim.link/spec/link/ff_cold_range_1 build/plots/link_ff_cold_range_1
	signoff sim signoff/sorlux_rx.toml link --corner tt
	$(PYTHON) scripts/plot_eye.py doc/eye.png "tt, code from the link bench" build/signoff/sorlux_rx.sim.link/spec/link/tt \
		"ff_cold, code from the link bench" build/plots/link_ff_cold
	$(PYTHON) scripts/plot_eye.py doc/eye_rgb.png "tt, RGB range" build/signoff/sorlux_rx.sim.link/spec/link/tt_range_1 \
		"ff_cold, RGB range" build/plots/link_ff_cold_range_1
	signoff sim signoff/sorlux_rx.toml recovery --corner tt
	$(PYTHON) scripts/plot_recovery.py build/signoff/sorlux_rx.sim.recovery/spec/recovery/tt doc/recovery.png
	$(KLAYOUT_PYTHON) scripts/plot_layout.py

# BIST through the stock OpenROAD flow on sky130hd, as the bist_flow bench runs it
flow:
	signoff sim signoff/sorlux_rx.toml bist_flow --corner tt

clean:
	rm -rf build spec

# crossings outside CI, recorded in doc/crossings.md
crossings: rtl layout deps
	$(PYTHON) scripts/crossings.py

# offset breakdown by device group, outside CI
offset-breakdown: deps
	$(PYTHON) scripts/offset_breakdown.py --corner tt_low --temp 27 --samples 10

# error bursts after DC light steps during PRBS7, at tt outside CI
light-steps: rtl layout deps
	signoff sim crossings/crossings.toml light_step --corner tt
