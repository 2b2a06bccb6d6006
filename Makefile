# misdet build: netlists from the schematics, controller for d_cosim, benches through signoff

export PDK ?= ihp-sg13g2
SHELL := /bin/bash

CELLS := det_core det_mirror mode_ladder bias_ref comp_lo comp_hi logic_if
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/misdet.toml

.PHONY: all netlist rtl check test signoff loop plots clean

all: netlist rtl loop

netlist: $(NETLISTS)

rtl: build/ctrl/misdet_ctrl_cosim.vvp

# controller for d_cosim in the whole-macro benches
build/ctrl/misdet_ctrl_cosim.vvp: rtl/misdet_ctrl.sv rtl/misdet_ctrl_cosim.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ -s misdet_ctrl_cosim rtl/misdet_ctrl_cosim.sv rtl/misdet_ctrl.sv

# xschem wants its own folder under HOME and loses netlists when many start in one second
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

check:
	python3 -m pytest -q tests
	bash tests/ctrl/run.sh

signoff: netlist rtl
	signoff run $(CONFIG)

test: check signoff

loop: netlist rtl
	signoff sim $(CONFIG) loop --corner tt

# doc/transfer_tt.png is generated here and committed with its generator
plots: netlist rtl
	signoff sim $(CONFIG) transfer --corner tt --out build/plots
	python3 doc/plots/transfer.py build/plots/spec/transfer/tt/transfer.txt doc/transfer_tt.png

clean:
	rm -rf build
