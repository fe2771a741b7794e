# chorus-node build, simulation and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

CONFIG := signoff/chorus_node.toml
LEAVES := bias_gen ddcc_input class_ab out_mirror_p out_mirror_n rgc_amp_p rgc_amp_n rx_trim pd_switches line_switch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists ctrl sim test check clean crossings

all: netlists ctrl

netlists: $(NETLISTS)

# xschem exits 1 on some runs when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

ctrl: build/ctrl/chorus_ctrl.spice

build/ctrl/chorus_ctrl.v: rtl/chorus_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/ctrl/synth_ctrl.log -c scripts/synth_ctrl.tcl

build/ctrl/chorus_ctrl.spice: build/ctrl/chorus_ctrl.v scripts/ctrl_to_spice.tcl
	tclsh scripts/ctrl_to_spice.tcl $< $@

# the whole macro at tt: transconductance, wake-up time and supply current
sim: all
	signoff sim $(CONFIG) top --corner tt
	signoff sim $(CONFIG) wake --corner tt
	signoff sim $(CONFIG) supply --corner tt

test:
	tclsh tests/test_measure.tcl
	tclsh tests/test_ctrl_to_spice.tcl
	tclsh tests/test_trim_code.tcl
	tclsh tests/test_generated.tcl

# dc, zout, wake and supply at the ends of the supply and temperature ranges, for ss
# and ff transistors with res and cap low, written up in doc/crossings.md
crossings: all
	tclsh scripts/crossings.tcl

check: all test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
