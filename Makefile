# Megdel

PYTHON ?= python3
SIM = signoff sim signoff/megdel.toml
BENCHES = bands cp cells model logic startup noise budget taps
LOOP_OUT = build/loop-main
RUN_VALUES = build/signoff/megdel/spec/values.csv build/signoff/pd/spec/values.csv
# SCHEMATIC_VALUES: values.csv of pd bench runs on the schematic, named by SCHEMATIC_RUN
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: help setup loop loop-window loop-disturb test rtl flow pd $(BENCHES) taps-pd taps-duty behavioural results datasheet cpu clean layout pd-layout tuning

# Drawn cells, and those whose GDS needs EXTBlock added over their rppd resistors
LAYOUT_CELLS = pd tload dstage dlbias ibias
EXTBLOCK_CELLS = dlbias ibias
MAGIC = magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

help:
	@echo "Megdel targets:"
	@echo "  make setup        install what the benches and tests use (scripts/setup.sh)"
	@echo "  make loop         the main job: the whole transistor loop at tt, 150 MHz, settled to its own lock point (about 10 min)"
	@echo "  make loop-window  the loop at 200 time steps a 600 MHz cycle, every corner (about 20 CPU-min each)"
	@echo "  make loop-disturb supply and reference steps on the transistor loop at tt (DR21)"
	@echo "  make test         every sign-off configuration run whole, then pytest (as CI does)"
	@echo "  make rtl          the control logic's reset test and synthesis check"
	@echo "  make flow         the control logic through OpenROAD, the kit's DRC and LVS (about 8 min on 2 cores)"
	@echo "  make pd           detector bench at tt, on the drawn detector's own configuration"
	@echo "  make layout       draw every cell in Magic (layout/*.mag) and build the GDS of those with resistors (build/gds)"
	@echo "  make pd-layout    draw the detector alone (layout/pd.mag)"
	@echo "  make bands        delay-line band bench at tt"
	@echo "  make tuning      the line's tuning curves, twelve points a band at tt, plotted under build/plots"
	@echo "  make cp           pump and bias bench at tt"
	@echo "  make cells        combiner, samplers, dividers, mux, buffer and clock-loss bench at tt"
	@echo "  make model        block measurements and the loop model at tt"
	@echo "  make logic        cocotb bench of the control logic around the model"
	@echo "  make noise        random-jitter estimate from device noise at tt"
	@echo "  make budget       jitter budget against its hand-computed cases"
	@echo "  make startup      power-up from a supply ramp at tt"
	@echo "  make taps         tap spacing of the locked line, 30 mismatch samples at tt"
	@echo "  make taps-pd      DR10: the detector's decision offset, 30 mismatch samples at tt"
	@echo "  make taps-duty    DR10: the 600 MHz duty, 30 mismatch samples at tt"
	@echo "  make behavioural  the all-ideal view of the loop (no kit, not signed off)"
	@echo "  make results      README results and loop tables, and the line page's bands table, from the last whole run (COMMIT=...)"
	@echo "  make datasheet    doc/datasheet.md tables from the last whole run (COMMIT=...)"
	@echo "  make cpu          CPU-minutes of the last whole run, by bench"
	@echo "  make clean        remove build/"

setup:
	bash scripts/setup.sh

# Write the plot under build/ so a run never replaces the committed one
loop: setup
	$(SIM) loop_main --corner tt --out $(LOOP_OUT)
	mkdir -p build/plots
	$(PYTHON) benches/plot_lock.py $(LOOP_OUT)/spec/loop_main/tt/settle.raw build/plots/lock_transient_tt.png
	$(PYTHON) benches/plot_tap_duty.py $(LOOP_OUT)/spec/loop_main/tt/settle.raw build/plots/tap_duty_tt.png \
	  "Tap duty and stage spacing, locked transistor loop, tt, 150 MHz (bench loop_main, commit $(COMMIT))"
	@echo "loop: plots in build/plots/lock_transient_tt.png and build/plots/tap_duty_tt.png"

# The 200-steps-a-cycle window at every corner, and the disturbances at tt (outside CI)
loop-window: setup
	for c in tt ss_hot ff_cold sf_hot fs_hot; do \
	  $(SIM) loop_window --corner $$c --out build/loop-window-$$c || exit 1; \
	done

loop-disturb: setup
	$(SIM) loop_disturb --corner tt --out build/loop-disturb

test: setup
	bash scripts/test.sh

rtl:
	bash scripts/rtl_check.sh

flow:
	$(PYTHON) flow/run.py

# The tuning curves at tt, plotted under build/ so a run never replaces the committed plot
tuning: setup
	$(SIM) tuning --corner tt --out build/tuning
	mkdir -p build/plots
	$(PYTHON) benches/plot_bands.py build/tuning/spec/tuning/tt/run.log build/plots/tuning_tt.png "Megdel line tuning curves, tt"
	@echo "tuning: plot in build/plots/tuning_tt.png"

$(BENCHES):
	$(SIM) $@ --corner tt

# DR10 over mismatch, outside CI: its rows go into a copy of the configuration under build/
MISMATCH_CONFIG = build/taps-mismatch.toml
SIM_JOBS ?= 2

$(MISMATCH_CONFIG): signoff/megdel.toml benches/taps_mismatch.toml
	mkdir -p build
	cat signoff/megdel.toml benches/taps_mismatch.toml > $@

taps-pd: setup $(MISMATCH_CONFIG)
	signoff sim $(MISMATCH_CONFIG) taps_pd --corner tt -j $(SIM_JOBS) --out build/taps-pd

taps-duty: setup $(MISMATCH_CONFIG)
	signoff sim $(MISMATCH_CONFIG) taps_duty --corner tt -j $(SIM_JOBS) --out build/taps-duty

pd:
	signoff sim signoff/pd.toml pd --corner tt

layout:
	@test -n "$$PDK_ROOT" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	  $(MAGIC) layout/$$cell.tcl </dev/null || exit 1; \
	done
	mkdir -p build/gds
	for cell in $(EXTBLOCK_CELLS); do \
	  CELL=$$cell GDS=build/gds/$$cell.magic.gds $(MAGIC) layout/gds.tcl </dev/null || exit 1; \
	  klayout -b -r layout/extblock.py -rd source=build/gds/$$cell.magic.gds -rd target=build/gds/$$cell.gds || exit 1; \
	done

pd-layout:
	@test -n "$$PDK_ROOT" || { echo "pd-layout: PDK_ROOT is not set"; exit 1; }
	$(MAGIC) layout/pd.tcl </dev/null

behavioural:
	bash benches/behavioural/run.sh

results:
	$(PYTHON) scripts/results_table.py --commit $(COMMIT) --readme README.md \
	  $(if $(SCHEMATIC_VALUES),--schematic $(SCHEMATIC_VALUES) --schematic-run "$(SCHEMATIC_RUN)") $(RUN_VALUES)
	$(PYTHON) scripts/run_tables.py --commit $(COMMIT)

datasheet:
	$(PYTHON) scripts/datasheet.py --commit $(COMMIT) --report build/signoff/pd/report.json $(RUN_VALUES)

# CPU-minutes of the last whole run, by bench, from the runs' own logs
cpu:
	$(PYTHON) scripts/cpu_table.py build/signoff/megdel

clean:
	rm -rf build
