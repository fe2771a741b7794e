# chorus-node build, simulation and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

CONFIG := signoff/chorus_node.toml
SCHEMATIC_CONFIG := signoff/chorus_node_schematic.toml
LEAVES := bias_gen ddcc_input class_ab out_mirror_p out_mirror_n rgc_amp_p rgc_amp_n rx_trim pd_switches
SPICE_LEAVES := line_switch line_hold
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice) $(SPICE_LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists ctrl model model-params sim test check clean crossings layout plots trim logic flow

all: netlists ctrl model

netlists: $(NETLISTS)

# xschem exits 1 on some runs when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

$(SPICE_LEAVES:%=build/netlist/%.spice): build/netlist/%.spice: spice/%.spice
	@mkdir -p $(@D)
	cp $< $@

ctrl: build/ctrl/chorus_ctrl.spice

build/ctrl/chorus_ctrl.v: rtl/chorus_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/ctrl/synth_ctrl.log -c scripts/synth_ctrl.tcl

# Yosys writes the SPICE against stubs of the kit cells, whose ports follow the
# kit's subcircuits, and ties the cells' supplies to VDD and VSS
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/ctrl/kit_cell_stubs.v: $(KIT_SPICE) scripts/kit_cell_stubs.tcl
	@mkdir -p $(@D)
	tclsh scripts/kit_cell_stubs.tcl $< $@

build/ctrl/chorus_ctrl.spice: build/ctrl/chorus_ctrl.v build/ctrl/kit_cell_stubs.v scripts/ctrl_spice.tcl
	TMPDIR=/tmp yosys -q -l build/ctrl/ctrl_spice.log -c scripts/ctrl_spice.tcl

# Verilog-A model, compiled for ngspice's OSDI
model: build/model/chorus_node.osdi

build/model/chorus_node.osdi: model/chorus_node.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model's parameters, one set per corner, from the transistor benches of the
# macro with the core extracted
model-params: all layout
	tclsh scripts/model_params.tcl $(CONFIG)

# the whole macro at tt with the core extracted: transconductance, wake-up time and supply current
sim: all layout
	signoff sim $(CONFIG) top --corner tt
	signoff sim $(CONFIG) wake --corner tt
	signoff sim $(CONFIG) supply --corner tt

# chorus_ctrl's testbench and reset test in Icarus and around the model in ngspice,
# then its ORFS flow, each through signoff
logic: ctrl model
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

test:
	tclsh tests/test_measure.tcl
	tclsh tests/test_kit_cell_stubs.tcl
	tclsh tests/test_trim.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_flow_metrics.tcl
	tclsh tests/test_generated.tcl
	tclsh tests/test_model_fit.tcl
	tclsh tests/test_plots.tcl

# production trim: the code for 100 uS from Iz measured at two codes
trim:
	@test -n "$(MEASURED)" || { echo "usage: make trim MEASURED=file" >&2; exit 2; }
	tclsh trim/chorus_trim.tcl $(MEASURED)

# dc, margins, zout, wake and supply on the schematic at the ends of the supply and
# temperature ranges, for ss and ff transistors with res and cap low, written up in
# doc/crossings.md
crossings: all
	tclsh scripts/crossings.tcl

# ddcc_core layout, and its LVS schematic without the CW wire estimates
CORE_LEAVES := ddcc_input class_ab out_mirror_p out_mirror_n rgc_amp_p rgc_amp_n

layout: build/layout/ddcc_core.gds build/layout/ddcc_core_lvs.spice

build/layout/ddcc_core.gds: layout/ddcc_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ddcc_core.tcl </dev/null

build/layout/ddcc_core_lvs.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/ddcc_core.spice
	@mkdir -p $(@D)
	grep -hiv '^CW' $^ > $@

# Datasheet plots: the drawn core by KLayout's Python module, then the benches of
# the macro with the core extracted and the model's sweeps by gnuplot, with the
# runs kept in build/plots (about 25 minutes)
PYTHON_EXE ?= python3
plots: all layout doc/ddcc_core_layout.png
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh scripts/plots.tcl run
	tclsh scripts/plots.tcl draw

doc/ddcc_core_layout.png: build/layout/ddcc_core.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

# every configuration in signoff/: the macro on its schematics, then with the core
# extracted, then the drawn core
check: all layout test
	signoff run $(SCHEMATIC_CONFIG)
	signoff run $(CONFIG)
	signoff run signoff/ddcc_core.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
