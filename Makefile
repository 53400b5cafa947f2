CELLS := ctat_weak ctat_strong mirror_sub res_array trim_ladder startup cmp_trim
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIG := signoff/gayvar.toml

SIM_NETLISTS := $(CELLS:%=build/sim/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlists test clean plots design model-check records datasheet

all: netlists
	signoff sim $(CONFIG) startup --corner tt

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS) build/cosim/search_logic.vvp

# gayvar_trim and the tester's clock compiled for the search bench, where d_cosim runs them in Icarus
build/cosim/search_logic.vvp: benches/search/tester_clock.sv logic/gayvar_trim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# schematics and symbols are generated from the device lists
.PRECIOUS: cells/%.sch cells/%.sym
cells/%.sch cells/%.sym: cells/src/%.cell scripts/mkschem.py
	python3 scripts/mkschem.py $<

# xschem comments out the top cell's .subckt line; restore it for our own decks
build/sim/%.spice: cells/%.sch cells/%.sym | build/sim
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/sim -N $*.raw.spice $< >build/sim/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/sim/$*.raw.spice >$@
	rm -f build/sim/$*.raw.spice

build/lvs/%.spice: cells/%.sch cells/%.sym | build/lvs
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1; set lvs_ignore 1' -o build/lvs -N $*.raw.spice $< >build/lvs/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/lvs/$*.raw.spice >$@
	rm -f build/lvs/$*.raw.spice

build/sim build/lvs:
	mkdir -p $@

test:
	python3 -m pytest -q tests

# Yosys has no real-valued netlist, so it synthesises the model's start-up timer, and Verilator
# elaborates the whole model as plain SystemVerilog
model-check:
	verilator --lint-only -Wall -Wno-DECLFILENAME --timing --top-module gayvar_model model/gayvar_model.sv
	yosys -q -p "read_slang --top gayvar_startup_timer model/gayvar_model.sv; synth -noabc -top gayvar_startup_timer; check -assert"
	verilator --lint-only -Wall --top-module gayvar_trim logic/gayvar_trim.sv
	yosys -q -p "read_slang --top gayvar_trim logic/gayvar_trim.sv; synth -top gayvar_trim; check -assert"

clean:
	rm -rf build

# ACM fits, curvature null, Pelgrom shares and headroom from the device lists and the kit's models
design:
	python3 -m acm --out doc/design_table.rst

# long records of the model at tt, slow and fast, about 2 minutes a corner for the model bench
records: netlists layout
	python3 scripts/model_records.py

# datasheet plots: tc, startup and the search from the last sign-off run, line and noise from plot-runs
RUN := build/signoff/gayvar/spec
PLOT_RUNS := build/plots
LINE := $(PLOT_RUNS)/line/spec/line
SOURCE := extracted ctat_weak, ctat_strong, mirror_sub and res_array, other blocks schematic

.PHONY: plot-runs
plot-runs:
	signoff sim $(CONFIG) line --corner tt,slow,fast --at temp=-40,85 --out $(PLOT_RUNS)/line -j 2
	signoff sim $(CONFIG) noise --corner tt --out $(PLOT_RUNS)/noise -j 1

plots:
	python3 scripts/plot_curves.py --out doc/plots --source "$(SOURCE)" \
	  --tc tt=$(RUN)/tc/tt/tc.dat slow=$(RUN)/tc/slow/tc.dat fast=$(RUN)/tc/fast/tc.dat \
	  --startup "slow 1.4 V -40 C=$(RUN)/startup/slow/startup.dat" \
	  --line "tt -40 C=$(LINE)/tt_temp_-40.0/line.dat" "tt 85 C=$(LINE)/tt_temp_85.0/line.dat" \
	    "slow -40 C=$(LINE)/slow_temp_-40.0/line.dat" "slow 85 C=$(LINE)/slow_temp_85.0/line.dat" \
	    "fast -40 C=$(LINE)/fast_temp_-40.0/line.dat" "fast 85 C=$(LINE)/fast_temp_85.0/line.dat" \
	  --noise tt=$(PLOT_RUNS)/noise/spec/noise/tt/noise.dat \
	  --search "tt 40 C, sample 1=$(RUN)/search/tt_temp_40_sample_1/search/search.dat" \
	  --search-errors "tt, slow and fast, 40 C=$(RUN)/values.csv"

# electrical table of doc/datasheet.md from the last sign-off run of each configuration
datasheet:
	python3 scripts/datasheet.py build/signoff --doc doc/datasheet.md

# drawn layouts
# Magic exits 0 even when a script stops on an error, so each rule checks that the cell was saved.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/res_array.mag build/layout/ctat_weak.mag build/layout/ctat_strong.mag build/layout/mirror_sub.mag
LAYOUT_PLOTS := doc/plots/res_array.png doc/plots/ctat_weak.png doc/plots/ctat_strong.png doc/plots/mirror_sub.png

.PHONY: layout layout-plots
layout: $(LAYOUTS)
layout-plots: $(LAYOUT_PLOTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "$@ was not written, see build/layout/$*.log"; exit 1; }

# the extractor scripts share their procs and body, and mirror_sub the procs
build/layout/ctat_weak.mag build/layout/ctat_strong.mag: layout/ctat_common.tcl layout/ctat_body.tcl
build/layout/mirror_sub.mag: layout/ctat_common.tcl

doc/plots/ctat_%.png: build/layout/ctat_%.mag scripts/plot_layout.py
	python3 scripts/plot_layout.py $< $@ --title "ctat_$* from layout/ctat_$*.tcl"

doc/plots/mirror_sub.png: build/layout/mirror_sub.mag scripts/plot_layout.py
	python3 scripts/plot_layout.py $< $@ --title "mirror_sub from layout/mirror_sub.tcl"

# the array's units are generator subcells, so its plot is drawn from a flat copy
build/layout/res_array_flat.mag: build/layout/res_array.mag layout/flatten.tcl
	rm -f $@
	cd build/layout && CELL=res_array magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/flatten.tcl </dev/null >res_array_flat.log 2>&1
	@test -s $@ || { echo "$@ was not written, see build/layout/res_array_flat.log"; exit 1; }

doc/plots/res_array.png: build/layout/res_array_flat.mag scripts/plot_layout.py
	python3 scripts/plot_layout.py $< $@ --title "res_array from layout/res_array.tcl"

# trim search logic by hand: the Icarus bench, the reset test, and the stock flow in build/logic/flow
LOGIC_RUNS := build/logic

.PHONY: logic-bench logic-reset logic-flow
logic-bench:
	python3 scripts/trim_logic_bench.py logic --out $(LOGIC_RUNS)/bench

logic-reset:
	python3 scripts/trim_logic_bench.py reset --out $(LOGIC_RUNS)/reset

logic-flow:
	python3 scripts/trim_logic_bench.py flow --out $(LOGIC_RUNS)
