* chorus_node: the macro, with its loops closed

* Every block with the three loops left open at the core's pins, the hold's loop
* open at its feedback input (H, FB) and the handover's ramp open at the line
* switch (RAMP, RAMP_IN), so that a bench can hold the switch in one state. Only
* the stability bench uses this level directly.
.subckt chorus_open VDD VSS VREF Y1 Y2 Z PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ XS XD CGP CGP_AMP CGN CGN_AMP H FB RAMP RAMP_IN

* control logic
Xctrl VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN EN_N
+ SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4 SEL_N5 SEL_N6 SEL_N7
+ SEL_N8 SEL_N9 SEL_N10 SEL_N11 SEL_N12 SEL_N13 SEL_N14 SEL_N15
+ SEL_N16 SEL_N17 SEL_N18 SEL_N19 SEL_N20 SEL_N21 SEL_N22 SEL_N23
+ SEL_N24 SEL_N25 SEL_N26 SEL_N27 SEL_N28 SEL_N29 SEL_N30 SEL_N31 chorus_ctrl

* bias currents. The sixth sink times the line switch's hold, and the sixth source
* biases the line hold.
Xbias VDD VSS EN EN_N IBT IBCN IBFN IBCNO IBAP ISRC_SPARE IBF IBCP IBFP IBCPO IBAN ISNK_SPARE bias_gen

* conveyor core
Xcore VDD VSS Y1 Y2 Y3S XS XD ZI GP GN CGP CGP_AMP CGN CGN_AMP
+ IBT IBCN IBFN IBCNO IBAP IBF IBCP IBFP IBCPO IBAN ddcc_core

* trimmed Rx with Kelvin taps
Xrx XD VREF Y3S VSS
+ SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4 SEL_N5 SEL_N6 SEL_N7
+ SEL_N8 SEL_N9 SEL_N10 SEL_N11 SEL_N12 SEL_N13 SEL_N14 SEL_N15
+ SEL_N16 SEL_N17 SEL_N18 SEL_N19 SEL_N20 SEL_N21 SEL_N22 SEL_N23
+ SEL_N24 SEL_N25 SEL_N26 SEL_N27 SEL_N28 SEL_N29 SEL_N30 SEL_N31 rx_trim

* power-down clamps and parks
Xpd VDD VSS VREF EN EN_N XD GP GN CGP CGN pd_switches

* line switch between the Z copies and the line, and the hold that tracks the line
Xline VDD VSS VREF EN EN_N ISNK_SPARE ZI Z H HOLD HOLD_N RAMP RAMP_IN line_switch
Xhold VDD VSS VREF Z H FB ISRC_SPARE HOLD HOLD_N line_hold
.ends chorus_open

.subckt chorus_node VDD VSS VREF Y1 Y2 Z PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xmacro VDD VSS VREF Y1 Y2 Z PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ XD XD CGP CGP CGN CGN H H RAMP RAMP chorus_open
.ends chorus_node
