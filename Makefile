SHELL := /bin/bash
ROOT := $(abspath .)
CELLS := tafmon_bias tafmon_divider tafmon_comparator tafmon_delay
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(ROOT)/build/xschem-home

.PHONY: all netlists cosim layout check test test-flow generated trim clean crossings mismatch model-params yield logic flow sweeps plots

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem needs a user folder; parallel runs keep their undo in memory
build/xschem/%.spice: xschem/%.sch xschem/xschemrc Makefile
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

clean:
	rm -rf build

# the drawn core, one GDS a cell
LAYOUT_CELLS := tafmon_comparator tafmon_bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/core.tcl layout/draw.tcl layout/%.tcl
	@mkdir -p build/layout
	CORE_CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/$*.log 2>&1 \
	  || { echo "magic failed on $* (see build/layout/$*.log)"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# vlnggen names its library after the first .v file, so the wrapper is linked in as one
build/cosim/tafmon_trim_cosim.so: rtl/tafmon_trim.sv benches/cosim/tafmon_trim_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../benches/cosim/tafmon_trim_cosim.sv build/cosim/tafmon_trim_cosim.v
	cd build/cosim && ngspice -b -- /usr/local/share/ngspice/scripts/vlnggen -sv -Wno-fatal \
	  --top-module tafmon_trim_cosim ../../rtl/tafmon_trim.sv tafmon_trim_cosim.v > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no $@ (see build/cosim/vlnggen.log)"; exit 1; }

cosim: build/cosim/tafmon_trim_cosim.so

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

# the divider's schematic must be what its script writes now
generated:
	@rm -rf build/regen && mkdir -p build/regen
	@cp xschem/tafmon_divider.tcl xschem/tafmon_divider_control.sch build/regen/ && tclsh build/regen/tafmon_divider.tcl
	@for view in sch sym; do \
	  cmp -s build/regen/tafmon_divider.$$view xschem/tafmon_divider.$$view || { echo "xschem/tafmon_divider.$$view is not what its script writes"; exit 1; }; \
	done; echo "the divider's schematic matches its script"

test: generated
	tclsh tests/test_extract.tcl

check: all test
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "none"; \
	exit $$status

trim: all
	tclsh tester/trim.tcl --process tt

# runs outside CI, reports committed in runs/
CROSSING_RUNS = $(shell tclsh sweeps/crossings.tcl list)
MISMATCH_RUNS = $(shell tclsh sweeps/mismatch.tcl list)

# one thread a run: make -j8 crossings
crossings: all
	@tclsh sweeps/crossings.tcl start
	@$(MAKE) --no-print-directory $(CROSSING_RUNS:%=build/crossings/%/status)
	tclsh sweeps/crossings.tcl report

build/crossings/%/status:
	tclsh sweeps/crossings.tcl run $*

# each run takes every core for its samples, so the runs go one by one
mismatch: all
	@tclsh sweeps/mismatch.tcl start
	@for run in $(MISMATCH_RUNS); do JOBS=$(JOBS) tclsh sweeps/mismatch.tcl run $$run; done
	tclsh sweeps/mismatch.tcl report

# the model's typical figures, for the logic bench and the yield run
model-params: all
	@rm -rf build/model-params
	signoff sim signoff/tafmon.toml model --corner tt -j 1 --out build/model-params
	cp build/model-params/spec/model/tt/tafmon_corner.sv model/tafmon_corner_tt.sv

# the trim logic's Verilator bench around the model, typical corner
logic:
	bash benches/logic.sh

# the trim logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh benches/flow.tcl

test: test-flow

test-flow:
	tclsh tests/test_flow.tcl

# trim yield on the model, runs/yield.md: make -j3 yield
YIELD_CORNERS = $(shell tclsh sweeps/yield.tcl list)

yield: all
	@tclsh sweeps/yield.tcl start
	@$(MAKE) --no-print-directory $(YIELD_CORNERS:%=build/yield/%.done)
	tclsh sweeps/yield.tcl report

build/yield/%.done:
	tclsh sweeps/yield.tcl run $* && touch $@

# temperature sweep of the trimmed macro, three seeds a corner; each run
# takes three cores for its samples, so the corners go one by one
SWEEP_CORNERS = $(shell tclsh sweeps/temperature.tcl list)

sweeps: all
	@tclsh sweeps/temperature.tcl start
	@for corner in $(SWEEP_CORNERS); do tclsh sweeps/temperature.tcl run $$corner; done
	tclsh sweeps/temperature.tcl report

# the datasheet's curves, drawn with matplotlib from PyPI in a folder of its own
PLOT_PYTHON := build/plot-venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plot-venv
	build/plot-venv/bin/pip install -q matplotlib

plots: all $(PLOT_PYTHON)
	@rm -rf build/plots
	signoff sim signoff/tafmon.toml waveforms --corner tt -j 1 --out build/plots
	$(PLOT_PYTHON) doc/plots.py
	$(PYTHON_EXE) doc/core_layout.py
