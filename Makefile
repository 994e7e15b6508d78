# Grunion-RX build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all logic pattern layout extract layout-png chain test unit signoff pending clean crossings montecarlo

all: logic pattern extract

# LOGIC FOR D_COSIM
logic: build/sar_cal.vvp

build/sar_cal.vvp: rtl/sar_cal_cosim.sv rtl/sar_cal.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/sar_cal_cosim.sv rtl/sar_cal.sv

# CHAIN PATTERN
pattern: benches/chain_pattern.inc

benches/chain_pattern.inc: tools/prbs7.py
	$(PYTHON) tools/prbs7.py > $@

# DRAWN BLOCKS AND THE LANE MACRO
# Every block script writes its cells into build/layout, which is drawn anew each time, and the
# macro is drawn last from the blocks' cells. Its LVS reference is the lane's top level without
# the wire-load capacitors, which stand in for the macro's wiring in the lane's benches.
# The kit's generators name a cell by a hash of its parameters, so two blocks that use the
# same device write the same cell.
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
BLOCKS := tia_core strongarm trim_dac beta_bias
MACRO := grunion_rx

layout:
	rm -rf build/layout && mkdir -p build
	@for block in $(BLOCKS) $(MACRO); do \
		echo "== drawing $$block"; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > build/$$block.magic.log 2>&1 \
			|| { cat build/$$block.magic.log; exit 1; }; \
		test -f build/layout/$$block.gds || { cat build/$$block.magic.log; exit 1; }; \
	done
	test -f build/layout/$(MACRO).lef
	@mkdir -p build/lvs
	sed -e '/^cwire_/d' -e '/^\.include/d' spice/$(MACRO).sp > build/lvs/$(MACRO).sp

# The lane's benches take each extraction with a device's fingers joined into one instance
# again, as in the schematic, which runs them about twice as fast.
extract: layout
	@for block in $(BLOCKS); do \
		$(SIGNOFF) extract signoff/$$block.toml || exit 1; \
		$(PYTHON) tools/merge_fingers.py build/extracted/$$block.spice build/extracted/$$block.merged.spice || exit 1; \
	done

layout-png: layout
	@for block in $(BLOCKS) $(MACRO); do \
		$(PYTHON_EXE) tools/layout_png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# MODEL EYE AGAINST ITS TIME STEP
# The model in a chip-style testbench with sar_cal at each step, PRBS7 at 500 Mb/s and 40 uA,
# judged from the pattern's second period on.
EYE_STEPS ?= 10 50 100
EYE_SOURCES := model/grunion_rx_eye_tb.sv model/grunion_rx_model.sv rtl/sar_cal.sv

.PHONY: eye
eye:
	@mkdir -p build/eye
	@for step in $(EYE_STEPS); do \
		iverilog -g2012 -Pgrunion_rx_eye_tb.STEP_PS=$$step -o build/eye/eye_$$step.vvp $(EYE_SOURCES) \
		&& vvp -n build/eye/eye_$$step.vvp +coefficients=tests/cases/model_tt.coef \
			+wave=build/eye/wave_$$step.txt > build/eye/run_$$step.log \
		&& $(PYTHON) tools/eye_opening.py build/eye/wave_$$step.txt --first-bit 127 \
			> build/eye/eye_$$step.txt || exit 1; \
		echo "STEP_PS = $$step: $$(tr '\n' ' ' < build/eye/eye_$$step.txt)"; \
	done

# WHOLE LANE AT ONE CORNER
chain: all
	$(SIGNOFF) sim signoff/grunion.toml chain --corner $(CORNER)

# SAR LOGIC THROUGH THE STOCK FLOW
# A phony target of its own, because the folder flow/ has the same name
.PHONY: flow
flow:
	bash flow/sar_cal.sh

# TESTS AND SIGN-OFF
test: unit pending signoff

# The tests run on every core, each test module's ngspice runs in its own folders
TEST_JOBS ?= 8
unit: all
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

# The lane's configuration takes every core by itself. The others are small, so they run side by
# side after it, and their logs are printed in turn once all have ended.
LANE_CONFIG := signoff/grunion.toml
signoff: all
	@echo "== signoff run $(LANE_CONFIG)"
	@$(SIGNOFF) run $(LANE_CONFIG)
	@pids=""; for config in $(filter-out $(LANE_CONFIG),$(CONFIGS)); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(LANE_CONFIG),$(CONFIGS)); do \
		echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec

# CROSSINGS OUTSIDE CI
# Every crossing of process, supply, temperature and passives, with each block's short benches
crossings: all
	@mkdir -p build
	$(PYTHON) tools/crossings.py signoff/crossed.toml > build/crossings.toml
	$(SIGNOFF) run build/crossings.toml

# MISMATCH SWEEPS OUTSIDE CI
# Each sweep draws fixed seeds into its own folder. Its record beside the folder keeps the
# command, the commit with any uncommitted change to the inputs, and signoff's exit status, which
# is not checked here: failed samples go into doc/montecarlo.md. MC_SAMPLES sets every count.
# Commit nothing while it runs, because the generator refuses sweeps made at different commits.
MC_JOBS ?= 6
MC_SEED ?= 1
MC_SAMPLES ?=
MC_FOLDER := build/montecarlo
MC_INPUTS := Makefile signoff spice benches rtl layout tools/merge_fingers.py
MC_SWEEPS := cal_tt:cal:tt:100 cal_ss_cold:cal:ss_cold:50 cal_ff_cold:cal:ff_cold:50 \
	cal_single_tt:cal_single:tt:100 comp_swap_tt:comp_swap:tt:200

montecarlo: all
	@rm -rf $(MC_FOLDER) && mkdir -p $(MC_FOLDER)
	@for sweep in $(MC_SWEEPS); do \
		set -- $$(echo $$sweep | tr : ' '); \
		command="$(SIGNOFF) sim signoff/grunion.toml $$2 --corner $$3 --samples $(or $(MC_SAMPLES),$$4) --seed $(MC_SEED) -j $(MC_JOBS) --out $(MC_FOLDER)/$$1"; \
		record=$(MC_FOLDER)/$$1.sweep; \
		echo "== $$command"; \
		{ echo "command $$command"; echo "commit $$(git rev-parse HEAD)"; \
		  git status --porcelain -- $(MC_INPUTS) | sed 's/^/changed /'; } > $$record; \
		$$command > $(MC_FOLDER)/$$1.log 2>&1; echo "exit $$?" >> $$record; \
		tail -n 4 $(MC_FOLDER)/$$1.log; \
	done
	$(PYTHON) tools/montecarlo.py $(MC_FOLDER)

# DATASHEET FROM THE LAST SIGN-OFF RUN OF EACH CONFIGURATION
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py
