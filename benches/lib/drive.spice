* chorus_node as every bench sees it: source impedances and kit-cell drivers

* nominal trim code, centred on the typical corner
.param code=17

* logic pins are driven from an ideal level through two kit inverters
.subckt logic_driver LEVEL PIN VDRV VSS
Xfirst LEVEL VSS VSS VDRV VDRV MID sky130_fd_sc_hd__inv_1
Xsecond MID VSS VSS VDRV VDRV PIN sky130_fd_sc_hd__inv_1
.ends logic_driver

* trim levels follow the global parameter code, so a bench can step it with alterparam
.subckt trim_levels VSS T0 T1 T2 T3 T4
Vbit0 T0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
Vbit1 T1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
Vbit2 T2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
Vbit3 T3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
Vbit4 T4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
.ends trim_levels

* Y1, Y2 and VREF come through the bench's source resistance. The drivers have a supply
* of their own, VDRV, so that the macro's supply current is the macro's alone.
.subckt bench_pins VDRV VSS VREF_SRC Y1_SRC Y2_SRC PD_LEVEL VREF Y1 Y2 PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rvref VREF_SRC VREF 100
Ry1 Y1_SRC Y1 1k
Ry2 Y2_SRC Y2 1k
Xlevels VSS T0 T1 T2 T3 T4 trim_levels
Xpd PD_LEVEL PD VDRV VSS logic_driver
Xtrim0 T0 TRIM0 VDRV VSS logic_driver
Xtrim1 T1 TRIM1 VDRV VSS logic_driver
Xtrim2 T2 TRIM2 VDRV VSS logic_driver
Xtrim3 T3 TRIM3 VDRV VSS logic_driver
Xtrim4 T4 TRIM4 VDRV VSS logic_driver
.ends bench_pins

* the macro; Z is left to the bench
.subckt bench_macro VDD VSS VDRV VREF_SRC Y1_SRC Y2_SRC Z PD_LEVEL
Xpins VDRV VSS VREF_SRC Y1_SRC Y2_SRC PD_LEVEL VREF Y1 Y2 PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 bench_pins
Xdut VDD VSS VREF Y1 Y2 Z PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 chorus_node
.ends bench_macro
