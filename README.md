# chorus-node

chorus-node is a SKY130 hard macro that turns a signed analog activation into a current on a shared summing line. It is a CMOS differential difference current conveyor (DDCC): the loop forces V(X) − V(Y3) = V(Y1) − V(Y2) across a trimmed res_high_po resistor Rx, and copies of the X-side output current drive the Z pin, so Iz = vin/Rx with vin = V(Y1) − V(Y2). A 5-bit code trims the transconductance to 100 µS, and PD powers the macro down to leakage with Z left high-impedance, so a sleeping row does not load the line.

The output copies use regulated (active-feedback) cascodes: an amplifier holds each Z-side copy's inner drain at the voltage of its X-side twin, so Iz = Ix over the whole 0.6 to 1.2 V range of the line. Both input pairs are degenerated to about a half steer at full scale and the fold is balanced, so mismatch in the fold or the copies shifts the transfer more than it bends it.

The Z-side copies do not drive the pin directly. They join at an inner node ZI, which the line switch parks at VREF in power-down. When PD is released, line_hold (a unity-gain buffer from Z) drives a hold node H to the line's own voltage, and once H is up the switch hands ZI from the park to a clamp on H. The X loop and both regulated cascodes then settle with their current flowing into H, so ZI already sits within millivolts of the line. At the end of a timed hold a soft path of a few kilohms joins ZI to Z and the clamp opens, then the hold turns off and the series gate closes over about 50 ns. On PD entry both series paths open straight from the enable, and the park follows. In power-down Z meets only off switches and line_hold's input gate, so a sleeping row leaves the line free.

The macro's users will find its pins, operating conditions, figures over the corners, trim procedure and plots in doc/datasheet.md. This page is for the people who work on it.

## Block diagram

```
 TRIM[4:0] ─► chorus_ctrl ─SEL_N[31:0]──────────────────────────────┐
 PD ───────►  (kit cells) ─EN, EN_N─► bias_gen, pd_switches,         │
                                      line_switch                    │
              bias_gen ─5 µA lines─► every core block                ▼
                                                                ┌──────────┐
 Y1, Y2 ─►┌─────────────┐ GP ┌──────────────┐                   │ rx_trim  │
 Y3S ────►│ ddcc_input  │───►│ out_mirror_p │─── XD ───────────►│ R_main + │──► VREF
 XS ─────►│ degenerated │    │ + rgc_amp_p  │                   │ 31 taps, │
          │ lvt pairs,  │ GN │ out_mirror_n │─── ZI ──┐         │ Kelvin   │──► Y3S
          │ folded      │───►│ + rgc_amp_n  │         │         └──────────┘
          └─────────────┘    └──────────────┘   ┌─────▼──────┐
             class_ab: floating lvt pair        │ line_switch │── Z (line)
             between GP and GN                  │ park, clamp │    │
                                                │ to H, soft  │◄─H─┤
                                                │ and series  │  ┌─┴─────────┐
                                                └─────────────┘  │ line_hold │
                                                                 │ Z to H    │
                                                                 └───────────┘
             pd_switches: XD to VREF, GP and CGP to VDD, GN and CGN to VSS in power-down
```

ddcc_core (spice/ddcc_core.spice) holds ddcc_input, class_ab, the two output mirrors and their amplifiers, with XS, CGP_AMP and CGN_AMP brought out apart from XD, CGP and CGN. spice/chorus_node.spice joins the blocks and the core, so the stability bench can open each loop. It does not include the core itself: signoff supplies ddcc_core from spice/ddcc_core.spice in the schematic configuration and from its extracted drawing in the other.

## Pins

| Pin | Kind | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| VREF | analog input | 1.0 V | far end of Rx and the Y3 reference |
| Y1, Y2 | analog inputs | 1.0 ± vin/2, vin within ±0.2 V | signal |
| Z | analog output | 0.6 to 1.2 V | Iz = +20 µA at vin = +0.2 V, high-impedance in power-down |
| PD | logic input | 1 = power down | |
| TRIM4..TRIM0 | logic inputs | code 0 to 31 | 0 gives the lowest Gm, 31 the highest; 17 is nominal at tt |

## Results

The macro is judged by two configurations that share their corners, benches and rows (signoff/chorus_node.benches.toml). `signoff run signoff/chorus_node_schematic.toml` simulates ddcc_core from its six schematic leaves with their wire estimates. `signoff run signoff/chorus_node.toml` simulates it as extracted from its drawing (capacitance only), and the other blocks on their schematics in both. The corners are tt (tt, 1.8 V, 27 °C), ss_cold (ss, res and cap high, 1.62 V, −20 °C), ff_hot (ff, res and cap low, 1.98 V, 85 °C) and ss_lowres (ss, res and cap low, 1.62 V, −20 °C, the crossing that costs the P side most headroom). chorus_ctrl is kit standard cells. Each cell below gives the schematic figure, then the extracted one. The figures are those of one run of .ci/run (both configurations, in a fresh clone of commit 5aea167), which writes them to build/signoff/NAME/spec/table.md and values.csv. The logic rows do not depend on the core, so both configurations give the same figure.

| Row | Limit | tt | ss_cold | ff_hot | ss_lowres | Status |
|---|---|---|---|---|---|---|
| Gm error after trim (27 °C, 1.8 V) | ≤ 1% | 0.53 / 0.53% | 0.56 / 0.56% | 0.45 / 0.45% | 0.21 / 0.21% | met |
| INL over ±0.2 V | ≤ 0.5% | 0.12 / 0.12% | 0.22 / 0.22% | 0.01 / 0.01% | 0.24 / 0.24% | met |
| ΔIz for V(Z) 0.6 to 1.2 V | ≤ 40 nA | 3.3 / 3.4 nA | 4.9 / 5.0 nA | 3.1 / 3.1 nA | 6.9 / 7.0 nA | met |
| −3 dB bandwidth (code 17, vin = 0) | ≥ 10 MHz | 17.0 / 16.5 MHz | 16.2 / 15.6 MHz | 12.7 / 12.0 MHz | 20.0 / 19.3 MHz | met |
| Wake-up to 0.5% | ≤ 2 µs | 1.23 / 1.18 µs | 1.77 / 1.76 µs | 0.89 / 0.89 µs | 1.19 / 1.19 µs | met |
| Active supply current | ≤ 300 µA at tt | 233.6 / 233.6 µA |  |  |  | met |
| Power-down supply current | ≤ 500 nA at ff_hot |  |  | 390.6 / 391.8 nA |  | met |
| Gm at code 17 (whole macro) | 97 to 103 µS at tt, 80 to 125 µS | 99.47 / 99.47 µS | 89.75 / 89.75 µS | 111.92 / 111.91 µS | 119.36 / 119.36 µS | met |
| X-loop phase margin | ≥ 60° | 65.3 / 64.1° | 67.4 / 66.0° | 63.5 / 61.9° | 61.7 / 60.2° | met |
| P-side regulated-cascode margin | ≥ 45° | 79.9 / 74.8° | 80.5 / 75.4° | 78.7 / 73.8° | 77.6 / 71.9° | met |
| N-side regulated-cascode margin | ≥ 45° | 78.3 / 74.5° | 80.5 / 76.5° | 75.9 / 72.4° | 77.5 / 73.5° | met |
| Hold-loop phase margin (project row) | ≥ 60° | 64.41 / 64.49° | not measured | 59.86 / 59.97° | not measured | missed at ff_hot, not measured at ss_cold and ss_lowres |
| Bias start-up | ≤ 1 µs | 0.40 / 0.46 µs | 0.76 / 0.76 µs | 0.31 / 0.34 µs | 0.65 / 0.68 µs | met |
| Offset, mean ± 3σ of 30 samples (stretch) | within ±1.2 µA | −1.50 to +1.49 / −1.39 to +1.54 µA | | | | missed |
| Gm drift −20 to 85 °C (stretch) | ≤ 3% | 3.00 / 3.00% | 3.12 / 3.12% | 2.95 / 2.95% | 2.75 / 2.75% | missed |
| INL in each of 30 mismatch samples (project row) | ≤ 0.5% | 0.45 / 0.41% worst | 0.78% worst, 8 outside / 0.72%, 4 outside | | | missed at ss_cold |
| Z current in power-down (project row) | ≤ 10 nA | 0.2882 / 0.2882 nA | 0.2608 / 0.2603 nA | 0.5872 / 0.5872 nA | 0.2606 / 0.2598 nA | met |
| V(XD) − VREF in power-down (project row) | ≤ 1 mV | 0.005 / 0.006 mV | 0.008 / 0.010 mV | 0.085 / 0.086 mV | 0.007 / 0.008 mV | met |
| Least saturation margin in the core (project row, schematic only) | ≥ 0 mV | 84.4 mV | 64.2 mV | 48.4 mV | 55.9 mV | met |
| Line outside its band after PD edges, wake bench, line at 0.6, 0.9 and 1.2 V (project row) | ≤ 0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | 0.79 / 0.77 µA | 0.0 / 0.0 µA | missed at ff_hot |
| Charge outside the band in 20 ns after PD edges (project row) | ≤ 0.1 pC | 0.050 / 0.047 pC | 0.041 / 0.038 pC | 0.060 / 0.058 pC | 0.050 / 0.048 pC | met |
| Line outside its band, top bench (project row) | ≤ 0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | met |
| Line outside its band, supply bench (project row) | ≤ 0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | 0.0 / 0.0 µA | met |
| Line outside its band, startup bench (project row) | ≤ 0 µA | 0.0 / 0.0 µA | 17.5 / 17.5 µA | 6.2 / 5.9 µA | 17.5 / 17.5 µA | missed |
| Verilog-A model against transistors, Gm at codes 0, 17, 31 | ≤ 1% | 0.004 / 0.004% | 0.039 / 0.038% | 0.016 / 0.010% | 0.069 / 0.069% | met |
| Logic bench failures, RTL, netlist and model (Icarus, tt) | 0 | 0 / 0 | | | | met |
| Unknown logic outputs after power-up (Icarus, tt) | 0 | 0 / 0 | | | | met |
| Logic setup slack, routed, slow and fast Liberty, 5% derate | ≥ 0 ns | 1.49 / 1.49 ns | | | | met |
| Logic hold slack, as above | ≥ 0 ns | 0.44 / 0.44 ns | | | | met |
| Logic route violations | 0 | 0 / 0 | | | | met |

The bandwidth is lower at the higher codes to which the slow, high-resistance corners trim, and lower again toward full-scale input.

The saturation margins are read from the devices by their schematic names (the margins bench), and the flat extracted core keeps no such names, so that row is held on the schematic only. The extracted core's mismatch samples draw each drawn finger apart, which is why its mismatch figures differ from the schematic's.

Every bench that wakes the macro judges what the line sees, and each bounds its time step where the line can move fast. ngspice has one step limit for a whole run, so the benches place breakpoints instead (benches/lib/step_grid.spice, a bench-only pulse train into a resistor): 100 ps apart for 5 ns from each PD edge, and 2 ns apart through the handover, from 150 ns before to 250 ns after the point where a first run at full scale finds the copies reaching the line. ngspice takes about four steps between two breakpoints, and elsewhere the step is at most 10 ns. The wake bench judges the line with the termination at 0.6, 0.9 and 1.2 V (the rows' at list, with band=1), and its plain run gives the wake-up time alone. A PD edge starts where the pin leaves its rail by a tenth of the supply, because the enables follow the pin before it is half-way and the series gate opens from them. Halving both bounds moved the band figure at ff_hot from 0.79 to 0.83 µA and the charges by under 1% (doc/failures.md).

With the line hold, the line stays in its band on the top and supply benches at every corner, and on the wake bench at every corner, line voltage and vin but one: at ff_hot, vin = 0 and a 0.6 V line it leaves the band by 0.79 µA, because the hold sits about 6.5 mV below the line there and drives that offset through the clamp and the soft path in series. The startup bench still sees the line move during the supply ramps at ss_cold, ss_lowres and ff_hot, before the handover (up to 17.5 µA), which has not been analysed yet. The hold's loop keeps 64.4° at tt and 59.9° at ff_hot on the clamp, and the stability bench cannot measure it at ss_cold and ss_lowres, where its operating point with the ramp held leaves the hold without loop gain at 10 kHz. All of these are listed in signoff/pending.

With the line hold in place the power-down current rose. 8 µs after PD entry the supply bench reads 52 nA at tt, 391 nA at ff_hot (where the row holds it, at most 500 nA), 2.35 µA at ss_cold and 2.24 µA at ss_lowres on the schematic, against 3.0, 134, 1.3 and 1.4 nA in the .ci/run of commit 58978e4. The operating point in power-down at ss_cold draws 0.5 nA (a scratch op of the supply deck with PD held high), so something decays slowly after PD entry, and it has not been found yet.

The trim bench writes its two measured points to trim_measured.txt in its run folder and takes the code from the production procedure (below), so gm_trimmed judges that procedure. It picks code 17 at tt, 27 at ss_cold, 3 at ff_hot and 2 at ss_lowres in both runs. The dc bench also prints the nominal offset at vin = 0: 0.005 µA at tt, −0.001 at ss_cold, 0.050 at ff_hot and −0.006 at ss_lowres on the schematic, within 3 nA of that extracted.

The shortest benches were also run at the crossings of the supply and temperature ranges for ss and ff transistors, with res and cap low, on the design before the line hold. doc/crossings.md holds every figure, written by `make crossings`. Every limit held there except the line band; the table has not been rerun since. The least saturation margin is 31.5 mV, in the X-side P cascode with ff transistors at 1.62 V and 85 °C, where the P side has least room (doc/failures.md).

From PD release until the line switch hands ZI to H (0.39 µs at ff_hot to 0.90 µs at ss_cold), VREF takes, besides Ix, the X loop's start-up current through Rx and the Z-side copies' start-up current through the park, several times the full-scale current for up to about half a microsecond; no bench of the project prints the current at the VREF pin, so there is no figure for it. From then on H carries the copies' current, so VREF takes only Ix through Rx. line_hold puts about 0.25 pF on Z, on or off (a scratch deck at tt), and in power-down Z sees only its input gate behind the 80 kΩ filter and the off switches. The hold draws about 25 µA from PD release until the handover ends and nothing after it.

ddcc_core is drawn by layout/ddcc_core.tcl (`make layout`) from the kit's device generators, 519.3 × 112.4 µm (58,331 µm², `signoff run signoff/ddcc_core.toml`). That run finds it clean in Magic's and KLayout's DRC and matched in netgen's LVS, and gives core_bandwidth 16.5 MHz at tt, 15.6 MHz at ss_cold and 12.0 MHz at ff_hot with the core extracted (at least 10), in the .ci/run of commit 5aea167. signoff still lists that row as open, because the ac bench also holds the blocks that are not drawn (signoff/pending). The output copies and their cascodes are drawn as halves placed A B B A with a dummy at each end, inside one guard ring for the P copies and one for the N copies. Each input pair is drawn the same way in its own p-well inside a deep n-well. The devices on GP and GN sit above one another in the two rows, so GP carries 122 fF and GN 48 fF of extracted capacitance (coupling capacitors summed per net in that run's netlist).

![ddcc_core as drawn](doc/ddcc_core_layout.png)

The picture is written by `make plots` (scripts/plot_layout.py) from the GDS that `make layout` draws. The P row is at the top, the N row at the bottom, the input pairs in their deep n-wells at the lower left, the two copy groups in their rings at the middle and the MIM capacitors at the right. Every net runs on its own metal2 track in the channel between the rows, from its first device to its last, and a net used in both rows joins its two tracks on one metal3 column beside its devices.

## Verilog-A model

model/chorus_node.va describes the macro at its own pins for system simulation and for the long sweeps over code and temperature that would take hours on the transistors. `make model` compiles it with OpenVAF to build/model/chorus_node.osdi, which ngspice loads with `pre_osdi`. model/chorus_node_model.spice wraps it as the subcircuit chorus_node, so a deck that includes it in place of spice/chorus_node.spice runs the model behind the same bench pins.

The model follows the circuit's equations. X follows Y3, which is VREF inside, plus vin, and carries Ix = vin/R_sense back to VREF. The line gets

    Iz = Ix + I_off + a2·vin² + a3·vin·(vin² − 0.04) − g_out·(V(Z) − 0.9)
    R_sense = (R_main + (31 − code)·R_step)·(1 + tc1·ΔT + tc2·ΔT²) + R_heads,  ΔT = T − 27 °C

so 1/Gm is linear in the code, as in the circuit. The cubic term is zero at ±0.2 V, so the Gm that the trim reads (the secant over ±0.2 V) is 1/R_sense alone. g_out is interpolated between its values at −0.2 V and +0.2 V, because the P and N copies differ. vin passes one pole at the macro's bandwidth. The code is read from the TRIM pins and PD against VDD/2. A single state settles to 1 after PD is released, with a time constant set by the wake-up time, and back to 0 within 5 ns on PD entry. It scales Iz, Ix and the supply current between its power-down and active values, so in power-down Z is high-impedance and X sits at VREF.

`make model-params` runs the transistor benches of signoff/chorus_node.toml (the core extracted) through `signoff sim` at every corner and fits one parameter set per corner into model/CORNER.inc (scripts/model_params.tcl, with the arithmetic in scripts/model_fit.tcl). It takes about 20 minutes a corner. The script also takes corner names after the configuration, so two corners can run side by side. Each parameter comes from one figure:

| Parameters | Source |
|---|---|
| R_main, R_step, R_heads, tc1, tc2 | trim bench at −20, 27 and 85 °C: Gm at codes 4 and 28 |
| I_off, a2, a3 | dc bench: Iz at vin = 0, the even part and the odd part beside the secant |
| g_out at ±0.2 V | zout bench: Iz at V(Z) = 0.6 and 1.2 V along a slow ramp of the termination |
| bandwidth | ac bench |
| idd_active, idd_down | supply bench |
| tau_wake | wake bench: wake_us / ln 200 |

R_main and R_heads are fitted values, not drawn ones. Half of each segment's resistance is its heads, whose temperature coefficient is lower than the body's, so the step drifts less than R_main does. The formula takes the step's coefficient for both and puts the difference into R_heads, which comes out near −9 kΩ with R_main near 17 to 19 kΩ. The sum is the drawn R_sense at every temperature of the fit: at tt, the model matches the transistors' Gm at codes 0, 17 and 31 within 0.006% at −20 °C and 0.003% at 85 °C (`signoff sim signoff/chorus_node.toml model --corner tt --at temp=-20`, and `temp=85`).

The model bench (benches/model.tcl, a command bench of both macro configurations) simulates the transistors at its corner and the model with that corner's parameters in the same run. It prints model.gm_error_pct, the worst error of the model's Gm at codes 0, 17 and 31, for the row model_agreement (at most 1%), and the model's INL, ΔIz and bandwidth beside the transistors'. In the .ci/run of commit 45715f1 with the core extracted (signoff/chorus_node.toml), the model bench gave:

| Corner | Gm error, worst of codes 0, 17, 31 | INL, transistors / model | ΔIz, transistors / model | Bandwidth, transistors / model |
|---|---|---|---|---|
| tt | 0.004% | 0.119 / 0.102% | 3.35 / 3.31 nA | 16.77 / 16.77 MHz |
| ss_cold | 0.038% | 0.221 / 0.185% | 4.96 / 4.91 nA | 15.88 / 15.88 MHz |
| ff_hot | 0.010% | 0.013 / 0.021% | 3.10 / 3.10 nA | 12.16 / 12.16 MHz |
| ss_lowres | 0.069% | 0.238 / 0.199% | 6.96 / 6.91 nA | 19.60 / 19.59 MHz |

The model's INL is a fit of a bow and a cubic to the dc bench's 41 points, so it reads up to 0.04% below the transistors' greatest deviation. The committed parameter sets took g_out from dc sweeps of the termination around 0.6 V and 1.2 V, which the zout bench ran before it took the same slow ramp as the model bench, so the model's ΔIz differs from the transistors' by up to 1.5%. On the schematic configuration the model, fitted to the extracted core, gives the same Gm within 0.07%.

A planted fault generates the trim segments from the kit's 2.85 µm res_high_po cell instead of the 5.73 µm one (tests/faults/rx_trim_segment_width.patch), and model_agreement catches it in the same run.

## Production trim

Each part is trimmed from Iz measured at two codes, at vin = +0.2 V and −0.2 V for each. The Gm at a code is [Iz(+0.2) − Iz(−0.2)]/0.4 V, so the offset cancels. Because R_sense(code) = R_main + (31 − code)·u, 1/Gm is a straight line in the code, and the two points give the Gm of every code. The procedure picks the code whose predicted Gm is nearest 100 µS and prints it with that Gm:

    $ make trim MEASURED=tests/cases/trim/bench_tt_extracted.txt
    tclsh trim/chorus_trim.tcl tests/cases/trim/bench_tt_extracted.txt
    code = 17
    gm_us = 99.473

The script also runs on its own as `tclsh trim/chorus_trim.tcl FILE`. The file holds one measurement a line: the code, vin in volts and Iz in µA, separated by blanks. Text after # is a comment and blank lines are ignored. Any two codes will do, but points far apart, such as the trim bench's codes 4 and 28, give the best line. The example above was written by the trim bench at tt:

    # code  vin_V  iz_uA
    4    -0.2  -17.343650
    4    +0.2  17.299780
    28   -0.2  -22.785950
    28   +0.2  22.723116

A file that breaks any of these rules is refused with an error naming the file and, where one line is at fault, the line. The exit status is then 1 and no code is printed.

| Refused | When |
|---|---|
| a line | it does not have exactly three fields, its code is not a whole number from 0 to 31, its vin is not +0.2 or −0.2 V (to 1 µV), or its Iz is not a plain decimal number, has the opposite sign to vin, or lies outside 2 to 50 µA in size |
| the file | it holds other than two codes, a code lacks one of the two inputs, or a code and input appear twice |
| the result | Gm does not rise with the code, or 100 µS lies more than half a step beyond either end (an exact code below −0.5 or above 31.5) |

The corners put code 0 near 74 µS (ss_cold) and code 31 near 140 µS (ss_lowres), about 15 to 28 µA at full scale, so a current outside 2 to 50 µA points to the tester or to the units rather than to the part. Within half a step of either end the end code is still the nearest one, and further out the part is refused.

## Control logic

chorus_ctrl (rtl/chorus_ctrl.sv) has no clock and no state. EN is the inverse of PD, EN_N follows PD, and SEL_N is a one-hot-low decode of the trim code that does not depend on PD. `make ctrl` synthesises it to kit cells (scripts/synth_ctrl.tcl), and Yosys writes the subcircuit that spice/chorus_node.spice instantiates against stubs of the kit cells whose ports follow the kit's SPICE subcircuits (scripts/kit_cell_stubs.tcl, scripts/ctrl_spice.tcl).

`make logic` runs the logic bench (benches/logic.tcl). Its Icarus testbench drives every code with PD released and asserted, in both orders, on the RTL and on the synthesised netlist with the kit's functional cell models. It checks that exactly the selected SEL_N line is low and that the enables follow PD. The reset test powers up four copies with PD high at codes 0, 17, 21 and 31 and counts output bits that are x or z. The same bench then runs the netlist in Icarus inside ngspice (d_cosim) and feeds its tap and EN_N to the Verilog-A model with the tt parameters at vin = +0.2 V. Asleep, Iz must be within 5 nA of zero, and awake it must grow by 0.5 to 2% with each code step, repeat its value after a PD cycle and give 80 to 125 µS at code 17.

`make flow` takes the RTL through the stock ORFS flow on sky130hd (flow/config.mk, about 2 minutes on two cores), with the ports timed against a 10 ns virtual clock, 30% of it for the logic outside at each end, and 5% early and late derates. It times the kit's ss 1.60 V 100 °C and ff 1.95 V −40 °C Liberty, which bracket the macro's supply and temperature range except for 1.95 against 1.98 V, where the kit has no view.

| Figure | Limit | Result |
|---|---|---|
| logic.failures (RTL, netlist and model) | 0 | 0, with provisional tt parameters of the model |
| logic.unknowns after power-up | 0 | 0 |
| flow.setup_slack_ns, worst of slow and fast | ≥ 0 | 1.49 ns (slow) |
| flow.hold_slack_ns, worst of slow and fast | ≥ 0 | 0.44 ns (fast) |
| flow.route_violations | 0 | 0 |

## Use

The main job, the whole macro at tt with the core extracted (Gm, wake-up time and supply current):

    make sim

The tests, which build everything from source (the core's layout too), run the project's own tests and `signoff run` on the three configurations in signoff/ (the macro on its schematics, the macro with the core extracted, and the drawn core), then print signoff/pending:

    make check

One `make check` took 35.3 minutes on 8 cores in the .ci/run of commit 5aea167 (252 CPU-minutes, nothing else running), against the aim of 30 minutes (signoff/pending). Other targets: `make model` compiles the Verilog-A model, `make model-params` fits its parameters from the corner benches, `make trim MEASURED=file` runs the production trim, `make logic` and `make flow` run the logic bench and the OpenROAD flow at tt, `make plots` draws the datasheet's plots and `make crossings` runs the crossings table.

`signoff` is a required tool: it is the project's sign-off and is installed on the project's machines. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The build also needs ngspice, xschem, Yosys, Magic, OpenVAF, Icarus Verilog, the ORFS flow under $FLOW_HOME with its OpenROAD, KLayout, Tcl and the SKY130 kit under $PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | nine leaf cells with their symbols |
| spice/ | ddcc_core and chorus_node, the levels above the leaves, and the leaves line_hold and line_switch, written as SPICE subcircuits |
| layout/ | the Magic script that draws ddcc_core |
| rtl/ | chorus_ctrl, the decoder and power-down logic |
| flow/ | the ORFS configuration, constraints and runner of chorus_ctrl |
| scripts/ | synthesis of chorus_ctrl, the kit-cell stubs and Yosys script for its SPICE, the generator of rx_trim, and the crossings runner |
| benches/ | the ngspice decks, their measurements in Tcl and the trim command |
| trim/ | the production trim procedure |
| signoff/ | the configurations of the macro (schematic and extracted core) and of the drawn core, the benches they share, the locked limits and the pending list |
| tests/ | tests of the measurements, the model fit, the trim procedure, the kit-cell stubs, the logic bench's checks, the flow's metrics, the plots' data and the generated schematic, and the planted faults (two in circuits, one in the layout, one in the logic, two in the trim procedure) |
| doc/ | the datasheet and its plots (written by `make plots`), the design review table, the design failures met so far, and the crossings table |
