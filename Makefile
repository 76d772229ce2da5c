# peal4c build
PDK_ROOT ?= /opt/pdk
# the machine's default PDK is another kit, so this one is forced
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := c4_core tune_dac bias_mirror test_buf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist clean
all: netlist build/ctrl/ctrl.vvp

netlist: $(NETLISTS)

# undo_type memory keeps parallel xschem runs from sharing an undo folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --netlist_path $(CURDIR)/build/netlist \
		--tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

clean:
	rm -rf build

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
