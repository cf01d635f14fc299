IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: build/blurt_cal.vvp

# vvp image that ngspice d_cosim loads through ivlng
build/blurt_cal.vvp: rtl/blurt_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

# LOGIC BENCH
# The calibration testbench runs the FSM around the rectifier model, and the reset test runs
# the FSM alone. The model's module is named after its file, so a stand-in can be given with
# FSM_MODEL=tests/fsm/blurt_model_standin.sv.
VVP ?= vvp
FSM_DIR ?= build/fsm
FSM_MODEL ?= model/blurt_model.sv

fsm:
	mkdir -p $(FSM_DIR)
	$(IVERILOG) -g2012 -DMODEL=$(basename $(notdir $(FSM_MODEL))) -o $(FSM_DIR)/cal_tb.vvp \
		tests/fsm/blurt_cal_tb.sv rtl/blurt_cal.sv $(FSM_MODEL)
	$(IVERILOG) -g2012 -o $(FSM_DIR)/reset_tb.vvp tests/fsm/blurt_cal_reset_tb.sv rtl/blurt_cal.sv
	$(VVP) -n $(FSM_DIR)/cal_tb.vvp
	$(VVP) -n $(FSM_DIR)/reset_tb.vvp

# amplitude sweep at tt, outside CI: about 14 whole-circuit runs
# A run that misses a row or prints no ratio must not stop the sweep, since the notes
# record misses too, so the two signoff commands may fail.
AMPLITUDES = 5m,10m,20m,50m,100m,200m,350m
sweep: all build/venv/bin/python
	-signoff sim signoff/blurt.toml rect_20m --corner tt --at famp=$(AMPLITUDES)
	-signoff sim signoff/blurt.toml rect_200m --corner tt --at famp=$(AMPLITUDES)
	build/venv/bin/python scripts/sweep.py --stamp "$$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"

# model records at every corner, outside CI: the model bench once a corner (block decks, the
# model and one whole-circuit run each), then the model alone over amplitude, frequency and a
# spread of offsets. A corner that misses the agreement row still gives its parameters, so the
# signoff command may fail.
MODEL_CORNERS = tt,ss_hot,ss_cold,ff_cold
model-records: all build/venv/bin/python
	-signoff sim signoff/blurt.toml model --corner $(MODEL_CORNERS) -j 2 --out build/q/model-records
	build/venv/bin/python scripts/model_records.py --runs build/q/model-records \
		--stamp "$$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"

build/venv/bin/python:
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet numpy matplotlib

# LAYOUT
# Magic leaves a script error in its log and still exits 0, so the log is searched. Its GDS
# has no EXTBlock over rppd resistors, which extblock.py adds.
layout: build/layout/ccpair.gds build/layout/blurt_core.gds

build/layout/%.gds: layout/%.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	! grep '^Error' build/layout/$*.log
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@ || { rm -f $@; false; }

# picture of the core for the documents, committed
doc/layout.png: build/layout/blurt_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# DRC, LVS and extraction of the test cell through a configuration kept in build/, so that
# CI, which runs every configuration in signoff/, never judges the test cell
layout-check: build/layout/ccpair.gds
	$(PYTHON_EXE) scripts/layout_rules.py $< ccpair
	printf '%s\n' 'kind = "analog"' 'kit = "ihp-sg13g2"' '[library]' 'cells = ["ccpair"]' \
		'layout = "build/layout/{cell}.gds"' 'schematic = "layout/{cell}.spice"' >build/layout/ccpair.toml
	signoff run build/layout/ccpair.toml --only drc,lvs,pex -v
	signoff extract build/layout/ccpair.toml ccpair

.PHONY: layout layout-check

# FLOW
# routed calibration logic in build/flow, about a minute
flow:
	sh flow/run.sh

.PHONY: flow

clean:
	rm -f build/blurt_cal.vvp

# picture of the calibration search on the model, committed
doc/search.png: model/search_bench.sv model/blurt_model.sv rtl/blurt_cal.sv scripts/search_plot.py build/venv/bin/python
	mkdir -p build/search
	$(IVERILOG) -g2012 -o build/search/search.vvp model/search_bench.sv model/blurt_model.sv rtl/blurt_cal.sv
	cd build/search && $(VVP) -n search.vvp
	build/venv/bin/python scripts/search_plot.py build/search/search.dat $@

search-plot: doc/search.png

.PHONY: all test fsm sweep model-records search-plot clean
