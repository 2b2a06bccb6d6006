# misdet build: netlists from the schematics, controller for d_cosim, benches through signoff

export PDK := ihp-sg13g2
SHELL := /bin/bash

CELLS := det_core det_mirror mode_ladder bias_ref comp_lo comp_hi logic_if
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/misdet.toml
PYTHON_EXE ?= python3
LAYOUTS := det_core det_mirror mode_ladder

.PHONY: all netlist rtl layout check test signoff loop plots crossings settle clean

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

layout: $(patsubst %,build/gds/%.gds,$(LAYOUTS))

# Magic leaves the resistor implant markers off, so gds_fix.py adds them in place
build/gds/%.gds: layout/%.tcl layout/gds_fix.py
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/gds_fix.py $@

check:
	python3 -m pytest -q tests
	bash tests/ctrl/run.sh

# every configuration in signoff/, the macro's and each drawn block's; a failed one fails the target after the rest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist rtl layout
	@status=0; for config in $(CONFIGS); do echo "=== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: check signoff

loop: netlist rtl layout
	signoff sim $(CONFIG) loop --corner tt

# doc/transfer_tt.png and doc/layout_*.png are generated here and committed with their generators
plots: netlist rtl layout
	signoff sim $(CONFIG) transfer --corner tt --out build/plots
	python3 doc/plots/transfer.py build/plots/spec/transfer/tt/transfer.txt doc/transfer_tt.png
	for block in $(LAYOUTS); do $(PYTHON_EXE) doc/plots/layout_png.py build/gds/$$block.gds doc/layout_$$block.png || exit 1; done

# doc/crossings.rst is generated here and committed with its generator; CI does not run these corners
CROSSINGS := ss_hot,ff_hot_low,ss_cold_rlow,ff_hot_rhigh,tt_rhigh,tt_rlow
CROSSING_BENCHES := v0 comp start zin stab slope
JOBS ?= 8

crossings: netlist rtl layout
	@mkdir -p build
	set -o pipefail; status=0; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/crossings | tee build/crossings.log || status=$$?; \
	python3 doc/crossings.py build/crossings/spec/values.csv build/crossings/spec/table.md doc/crossings.rst \
	  "signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0" || exit 1; \
	exit $$status

# settling after the largest mode moves, at ss_cold where it is slowest and at tt; a record that CI does not run
settle: netlist layout
	signoff sim sweeps/settle.toml settle --corner ss_cold,tt --samples 0 --out build/settle

clean:
	rm -rf build
