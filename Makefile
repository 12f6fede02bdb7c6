# anilimit build and test targets

CONFIG   := signoff/anilimit.toml
LIMITS   := signoff/anilimit.limits.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
CORNERS  := $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(LIMITS)", "rb"))["corner"]))')

CORNER ?= tt_27C
SEED   ?= 1

SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/xschem_lvs/%.spice)
COSIM        := build/seq/sequencer_cosim.vvp

.PHONY: all build netlists cosim test check signoff tb mc wake seq seq-bench seq-reset seq-flow plots crossings corner-arg seed-arg clean

all: build

build: netlists cosim core-layout build/core/core.spice

# NETLISTS
# xschem needs its user folder even with an empty HOME, and parallel runs
# need the in-memory undo buffer.
netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@

build/xschem_lvs/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set lvs_ignore 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@

# CORE LAYOUT
# Magic runs each script to its end and exits on the empty input that follows.
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES  := build/layout/comparator.mag build/layout/divider.mag build/layout/trim.mag
CORE_LVS     := bandgap trim comparator divider

.PHONY: core-layout lvs pex core-plot

core-layout: build/layout/core.mag

$(CORE_LEAVES): build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) $< </dev/null
	@test -s $@

build/layout/comparator.mag: layout/comparator_gain.tcl

build/layout/bandgap.mag: layout/bandgap.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) $< </dev/null
	@test -s $@

build/layout/core.mag: layout/core.tcl layout/draw.tcl build/layout/bandgap.mag $(CORE_LEAVES)
	$(MAGIC) $< </dev/null
	@test -s $@

build/core/core.spice: spice/core.spice $(CORE_LVS:%=build/xschem_lvs/%.spice)
	@mkdir -p $(dir $@)
	cat $^ > $@

# Magic names a poly resistor by its width variant and xschem by its W, so
# the extracted name is rewritten to the schematic's before the match.
lvs: build/layout/core.mag build/core/core.spice
	@mkdir -p build/lvs
	MODE=lvs $(MAGIC) layout/extract.tcl </dev/null
	sed -E 's/sky130_fd_pr__res_high_po_([0-9])p([0-9]+) /sky130_fd_pr__res_high_po w=\1.\2 /' \
	    build/lvs/core_layout.spice > build/lvs/core.spice
	cd build/lvs && netgen -batch lvs "core.spice core" "../core/core.spice core" \
	    ../../layout/lvs_setup.tcl core_lvs.txt > netgen.log
	@grep -q "^Final result: Circuits match uniquely\.$$" build/lvs/core_lvs.txt && \
	    ! grep -q "Property errors" build/lvs/core_lvs.txt || \
	    { echo "lvs: core does not match, see build/lvs/core_lvs.txt" >&2; exit 1; }
	@echo "lvs: core matches"

pex: build/layout/core.mag
	@mkdir -p build/pex
	MODE=pex $(MAGIC) layout/extract.tcl </dev/null
	@test -s build/pex/core.spice

core-plot: build/layout/core.mag
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

# SEQUENCER
cosim: $(COSIM)

$(COSIM): benches/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

seq: seq-bench seq-reset seq-flow

seq-bench:
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o build/seq/sequencer_tb.vvp benches/sequencer_tb.sv rtl/sequencer.sv
	vvp -n build/seq/sequencer_tb.vvp

seq-reset:
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o build/seq/sequencer_reset_tb.vvp benches/sequencer_reset_tb.sv rtl/sequencer.sv
	vvp -n build/seq/sequencer_reset_tb.vvp

seq-flow:
	bash flow/run.sh

# ARGUMENTS
corner-arg:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2;; esac

seed-arg:
	@case "$(SEED)" in ''|*[!0-9]*|0) echo "bad seed '$(SEED)': use a whole number from 1" >&2; exit 2;; esac

# BENCHES
tb: corner-arg build
	signoff sim $(CONFIG) reg wake --corner $(CORNER)

mc: seed-arg build
	signoff sim $(CONFIG) trip startup --samples 2 --seed $(SEED)

wake: build
	signoff sim $(CONFIG) wake

# CROSSINGS
# Long and outside CI: every block bench at the crossings of the ranges, the start-up ramps,
# short PD pulses and the trip sigma at the extreme corners, recorded in doc/crossings.md.
crossings: build
	python3 doc/crossings.py

# TESTS
check:
	python3 -m pytest -q tests

# Both configurations run whole, and either failing fails the target. The record written after
# them names the run for make datasheet, and it is removed first so that an interrupted run leaves none.
signoff: build
	rm -f build/signoff/run.txt
	commit=$$(git rev-parse HEAD); \
	if [ -z "$$(git status --porcelain --untracked-files=no)" ]; then clean=yes; else clean=no; fi; \
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	mkdir -p build/signoff; \
	printf 'commit = %s\nclean = %s\ndate = %s\n' "$$commit" "$$clean" "$$(date -u '+%Y-%m-%d %H:%M UTC')" \
	    > build/signoff/run.txt; \
	exit $$status

test: check signoff

clean:
	rm -rf build/xschem build/xschem_lvs build/seq build/signoff build/crossings build/layout build/core build/lvs build/pex

# PLOTS
# The plots need matplotlib, which CI does not install, so they run from a venv of their own.
PLOT_VENV   := build/plotvenv
PLOT_PYTHON := $(PLOT_VENV)/bin/python

$(PLOT_VENV)/ready:
	/usr/bin/python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet numpy matplotlib
	touch $@

PLOT_JOBS   ?= 2
REG_SIM     := signoff sim -j 1 $(CONFIG) reg --corner tt_27C
WAKE_SIM    := signoff sim -j 1 $(CONFIG) wake --corner tt_27C
TRIP_SIM    := signoff sim -j $(PLOT_JOBS) $(CONFIG) trip --corner tt_27C,ss_0C,ff_70C --at temp=0,27,70 \
               --samples 0 --out build/plots/trip
TRIM_SIM    := signoff sim -j $(PLOT_JOBS) $(CONFIG) trim --corner tt_27C,ss_0C,ff_70C --out build/plots/trim

# A bench with an open row in signoff/pending exits nonzero from signoff sim, so the runs below may
# fail; each plot script then reads the run's waveforms and fails itself when they are missing.
plots: build $(PLOT_VENV)/ready
	-$(REG_SIM)
	-$(WAKE_SIM)
	-$(TRIP_SIM)
	$(PLOT_PYTHON) doc/plot_waves.py reg tt_27C --command "$(REG_SIM)"
	$(PLOT_PYTHON) doc/plot_waves.py wake tt_27C --command "$(WAKE_SIM)"
	-$(TRIM_SIM)
	$(PLOT_PYTHON) doc/plot_trip.py build/plots/trip --command "$(TRIP_SIM)"
	$(PLOT_PYTHON) doc/plot_trim_code.py build/plots/trim --command "$(TRIM_SIM)"

# DATASHEET
# SIGNOFF_RUN may point at a copy of a whole run, for example one that CI kept.
SIGNOFF_RUN ?= build/signoff

.PHONY: datasheet

datasheet:
	python3 doc/datasheet.py --run $(SIGNOFF_RUN)

# REAL-NUMBER MODEL
.PHONY: model model-tb

model: corner-arg build
	signoff sim $(CONFIG) model --corner $(CORNER)

model-tb:
	@mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o build/model/anilimit_model_tb.vvp \
	    model/anilimit_model_tb.sv model/anilimit_model.sv rtl/sequencer.sv
	vvp -n build/model/anilimit_model_tb.vvp

# CARRIER SWEEP
# Long and outside CI: the whole limiter with the coil retuned from 40 to 600 kHz at every corner,
# recorded with its plot in doc/sweep_line.md.
.PHONY: sweep-line

sweep-line: build $(PLOT_VENV)/ready
	$(PLOT_PYTHON) doc/sweep_line.py

# TRIM DRIFT
# Long and outside CI: the code that each of 30 mismatch samples finds at tt_27C, held with the same
# sample at 0 and 70 C, recorded in doc/trim_drift.md.
.PHONY: trim-drift

trim-drift: build
	python3 doc/trim_drift.py
