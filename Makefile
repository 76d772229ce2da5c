# peal4c build
PDK_ROOT ?= /opt/pdk
# the machine's default PDK is another kit, so this one is forced
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := c4_core tune_dac bias_mirror test_buf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist clean
all: netlist build/ctrl/ctrl.vvp build/layout/c4_core.gds

netlist: $(NETLISTS) build/netlist/c4_core_drawn.spice

# undo_type memory keeps parallel xschem runs from sharing an undo folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --netlist_path $(CURDIR)/build/netlist \
		--tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

# c4_core as drawn: the schematic's estimated wire loads (plain C elements) are left out,
# because the layout carries its own extracted wiring in their place
build/netlist/c4_core_drawn.spice: build/netlist/c4_core.spice
	grep -v '^[Cc]' $< > $@

clean:
	rm -rf build

# c4_core drawn in Magic from the kit's generators, then extracted
.PHONY: layout
layout: build/layout/c4_core.gds

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
build/layout/c4_core.gds: layout/c4_core.tcl build/netlist/c4_core.spice
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.ext
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/c4_core.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -q '^c4_core: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/c4_core.spice

# controller for d_cosim (Icarus)
build/ctrl/ctrl.vvp: rtl/ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ $<

.PHONY: test channel
# unit tests of the controller and of the benches' measurement scripts
test: all
	python3 -m pytest -q tests

# main job: the whole channel at the typical corner, controller acting
channel: all
	signoff sim signoff/peal4c.toml channel --corner tt

# controller through the stock OpenROAD flow on ihp-sg13g2, routed, timed at slow and fast
.PHONY: flow
flow:
	python3 flow/run_flow.py build/flow

# datasheet plots from the run folders of a sign-off run (needs matplotlib)
.PHONY: plots
plots:
	python3 doc/plots/plots.py build/signoff/peal4c
