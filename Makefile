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

.PHONY: all build netlists cosim test check signoff tb mc wake seq seq-bench seq-reset seq-flow plots corner-arg seed-arg clean

all: build

build: netlists cosim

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

# TESTS
check:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: check signoff

clean:
	rm -rf build/xschem build/xschem_lvs build/seq build/signoff

# PLOTS
# doc/plot_waves.py needs matplotlib, which CI does not install.
plots: build
	signoff sim $(CONFIG) reg --corner tt_27C
	signoff sim $(CONFIG) wake --corner tt_27C
	python3 doc/plot_waves.py reg tt_27C
	python3 doc/plot_waves.py wake tt_27C

# BANDGAP LAYOUT
build/layout/bandgap.mag: layout/bandgap.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	@test -s $@
