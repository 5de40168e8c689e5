# Megdel

PYTHON ?= python3
SIM = signoff sim signoff/megdel.toml
BENCHES = pd bands cp cells model logic startup
LOOP_OUT = build/signoff/loop_tt
RUN_VALUES = build/signoff/megdel/spec/values.csv
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: help setup loop test rtl $(BENCHES) behavioural results clean

help:
	@echo "Megdel targets:"
	@echo "  make setup        install what the benches and tests use (scripts/setup.sh)"
	@echo "  make loop         the main job: the whole transistor loop at tt, 150 MHz (budget 15 min)"
	@echo "  make test         every sign-off configuration run whole, then pytest (as CI does)"
	@echo "  make rtl          the control logic's reset test and synthesis check"
	@echo "  make pd           detector bench at tt"
	@echo "  make bands        delay-line band bench at tt"
	@echo "  make cp           pump and bias bench at tt"
	@echo "  make cells        combiner, samplers, dividers, mux, buffer and clock-loss bench at tt"
	@echo "  make model        block measurements and the loop model at tt"
	@echo "  make logic        cocotb bench of the control logic around the model"
	@echo "  make startup      power-up from a supply ramp at tt"
	@echo "  make behavioural  the all-ideal view of the loop (no kit, not signed off)"
	@echo "  make results      README results table from the last whole run (COMMIT=...)"
	@echo "  make clean        remove build/"

setup:
	bash scripts/setup.sh

# Write the plot under build/ so a run never replaces the committed one
loop: setup
	$(SIM) loop --corner tt --out $(LOOP_OUT)
	mkdir -p build/plots
	$(PYTHON) benches/plot_lock.py $(LOOP_OUT)/spec/loop/tt/loop.raw build/plots/lock_transient_tt.png
	@echo "loop: plot in build/plots/lock_transient_tt.png"

test: setup
	bash scripts/test.sh

rtl:
	bash scripts/rtl_check.sh

$(BENCHES):
	$(SIM) $@ --corner tt

behavioural:
	bash benches/behavioural/run.sh

results:
	$(PYTHON) scripts/results_table.py --commit $(COMMIT) --readme README.md $(RUN_VALUES)

clean:
	rm -rf build
