# chorus-node datasheet

chorus-node is a SKY130 analog hard macro that turns a differential input voltage vin = V(Y1) − V(Y2) into a current Iz on a shared summing line. It is a CMOS differential difference current conveyor (DDCC). Iz = Gm·vin, with Gm trimmed to 100 µS by a 5-bit code, so the full-scale input of ±0.2 V gives ±20 µA. Many macros share one line, and a macro in power-down leaves Z high-impedance, so it does not load the line.

Inside, the X loop forces V(X) − V(Y3) = V(Y1) − V(Y2) across a trimmed res_high_po resistor Rx, and copies of the X-side current drive Z. The copies use regulated (active-feedback) cascodes, so Iz stays the same over the whole 0.6 to 1.2 V range of the line. After PD is released the copies first run into a node held at the line's own voltage by a buffer, the line hold, and only then is Z joined to them, so the loops settle before the line sees any current.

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
```

ddcc_core (the input pairs, class_ab, both output mirrors and their amplifiers) is drawn in Magic. The other blocks are schematics or SPICE subcircuits of kit devices, and chorus_ctrl is built from kit standard cells.

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD | supply | analog and logic supply |
| VSS | ground | |
| VREF | analog input | 1.0 V reference: the far end of Rx and the Y3 input |
| Y1, Y2 | analog inputs | differential input, vin = V(Y1) − V(Y2) |
| Z | analog output | current output to the summing line, high-impedance in power-down |
| PD | logic input | 1 = power down |
| TRIM4..TRIM0 | logic inputs | Gm trim code, TRIM4 the most significant bit; 0 gives the lowest Gm, 31 the highest |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | −20 | 27 | 85 | °C |
| VREF | | 1.0 | | V |
| Input common mode (Y1 + Y2)/2 | | 1.0 | | V |
| Differential input vin | −0.2 | | 0.2 | V |
| Line voltage V(Z) | 0.6 | | 1.2 | V |
| Logic levels on PD and TRIM | | VSS or VDD | | |

Every figure below is taken with Z loaded by 2 pF in parallel with 1 kΩ to 0.9 V, Y1, Y2 and VREF fed through 1 kΩ, 1 kΩ and 100 Ω, and PD and TRIM driven by two kit inverters (sky130_fd_sc_hd__inv_1) from the supply.

The VREF source must sink or source Ix, which returns to VREF through Rx in any case, and, from PD release until the copies' node is handed to the line hold (0.39 µs at ff_hot to 0.90 µs at ss_cold), also the X loop's start-up current through Rx and the copies' start-up current through the park, several times the full-scale current for up to about half a microsecond. No bench of the project prints the current at the VREF pin, so no figure is given for it. From the handover on, VREF takes only Ix. The line hold puts about 0.25 pF on Z.

## Electrical characteristics

The corners are tt (tt transistors, 1.8 V, 27 °C), ss_cold (ss, res and cap high, 1.62 V, −20 °C), ff_hot (ff, res and cap low, 1.98 V, 85 °C) and ss_lowres (ss, res and cap low, 1.62 V, −20 °C). Min and max are taken over the four corners and Typ is tt. Each cell gives the figure with ddcc_core on its schematic, then with ddcc_core extracted from its layout (capacitance only). The other blocks are on their schematics in both. The trim code is 17 unless a row says otherwise.

The figures come from one run of .ci/run in a fresh clone of commit 5aea167, which runs `signoff run signoff/chorus_node_schematic.toml` and `signoff run signoff/chorus_node.toml`.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Status |
|---|---|---|---|---|---|---|---|
| Gm error after trim | code from the two-point trim, 27 °C, 1.8 V | 0.21 / 0.21 | 0.53 / 0.53 | 0.56 / 0.56 | ≤ 1 | % | met |
| Gm at code 17 | whole macro after wake-up | 89.75 / 89.75 | 99.47 / 99.47 | 119.36 / 119.36 | 97 to 103 at tt, 80 to 125 | µS | met |
| INL over ±0.2 V | of 20 µA, from the least-squares line | 0.01 / 0.01 | 0.12 / 0.12 | 0.24 / 0.24 | ≤ 0.5 | % | met |
| INL in each of 30 mismatch samples | worst sample, tt and ss_cold only | | 0.45 / 0.41 | 0.78 / 0.72 | ≤ 0.5 | % | missed at ss_cold |
| ΔIz for V(Z) 0.6 to 1.2 V | vin = ±0.2 V, worse sign | 3.1 / 3.1 | 3.3 / 3.4 | 6.9 / 7.0 | ≤ 40 | nA | met |
| −3 dB bandwidth of Iz/vin | code 17, vin = 0 | 12.7 / 12.0 | 17.0 / 16.5 | 20.0 / 19.3 | ≥ 10 | MHz | met |
| Wake-up to 0.5% | from PD release, vin = ±0.2 V | 0.89 / 0.89 | 1.23 / 1.18 | 1.77 / 1.76 | ≤ 2 | µs | met |
| Bias start-up | supply ramp or PD release | 0.31 / 0.34 | 0.40 / 0.46 | 0.76 / 0.76 | ≤ 1 | µs | met |
| Active supply current | vin = 0, tt only |  | 233.6 / 233.6 |  | ≤ 300 | µA | met |
| Power-down supply current | ff_hot only |  |  | 390.6 / 391.8 | ≤ 500 | nA | met |
| Z current in power-down | V(Z) at 0.6 V and 1.2 V | 0.2606 / 0.2598 | 0.2882 / 0.2882 | 0.5872 / 0.5872 | ≤ 10 | nA | met |
| V(XD) − VREF in power-down |  | 0.005 / 0.006 | 0.005 / 0.006 | 0.085 / 0.086 | ≤ 1 | mV | met |
| X-loop phase margin | codes 0 and 31, vin −0.2, 0, +0.2 V | 61.7 / 60.2 | 65.3 / 64.1 | 67.4 / 66.0 | ≥ 60 | ° | met |
| P-side regulated-cascode phase margin | as above | 77.6 / 71.9 | 79.9 / 74.8 | 80.5 / 75.4 | ≥ 45 | ° | met |
| N-side regulated-cascode phase margin | as above | 75.9 / 72.4 | 78.3 / 74.5 | 80.5 / 76.5 | ≥ 45 | ° | met |
| Line hold phase margin | free and on the clamp, line at 0.6, 0.9, 1.2 V | 59.86 / 59.97 | 64.41 / 64.49 | | ≥ 60 | ° | missed at ff_hot, not measured at ss_cold and ss_lowres |
| Least saturation margin in the core | over ±0.2 V, schematic only | 48.4 | 84.4 | 84.4 | ≥ 0 | mV | met |
| Line outside its band, wake bench | vin −0.2, 0, +0.2 V, line at 0.6, 0.9 and 1.2 V, from 20 ns after each edge | 0.0 / 0.0 | 0.0 / 0.0 | 0.8 / 0.8 | ≤ 0 | µA | missed at ff_hot |
| Line outside its band, top bench | line at 0.9 V, from 20 ns after each edge | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | ≤ 0 | µA | met |
| Line outside its band, supply bench | vin = 0, line at 0.9 V, from 20 ns after each edge | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | ≤ 0 | µA | met |
| Line outside its band, startup bench | from half supply, and from 20 ns after PD release | 0.0 / 0.0 | 0.0 / 0.0 | 17.5 / 17.5 | ≤ 0 | µA | missed |
| Charge outside the band in 20 ns after PD edges | vin −0.2, 0, +0.2 V | 0.041 / 0.038 | 0.050 / 0.047 | 0.060 / 0.058 | ≤ 0.1 | pC | met |
| Offset current, mean ± 3σ (stretch) | 30 mismatch samples, tt | | −1.50 to +1.49 / −1.39 to +1.54 | | within ±1.2 | µA | missed |
| Gm drift, −20 to 85 °C (stretch) | code chosen at 27 °C held | 2.75 / 2.75 | 3.00 / 3.00 | 3.12 / 3.12 | ≤ 3 | % | missed |
| Model against transistors, Gm | codes 0, 17 and 31 at each corner | 0.004 / 0.004 | 0.004 / 0.004 | 0.069 / 0.069 | ≤ 1 | % | met |
| Control logic bench failures | RTL, netlist and the logic around the model | | 0 / 0 | | 0 | | met |
| Unknown logic outputs after power-up | PD held high | | 0 / 0 | | 0 | | met |
| Control logic setup slack | routed, kit's slow and fast Liberty, 5% derate | | 1.49 / 1.49 | | ≥ 0 | ns | met |
| Control logic hold slack | as above | | 0.44 / 0.44 | | ≥ 0 | ns | met |
| Control logic route violations | | | 0 / 0 | | 0 | | met |

The bandwidth is lower at the higher codes to which the slow, high-resistance corners trim, and lower again toward full-scale input.

The line-band rows hold Iz inside min(0, final) − 2 µA to max(0, final) + 2 µA at every instant from 20 ns after each PD edge. The saturation margins are read from device names, which the flat extracted core does not keep, so that row has the schematic only. The mismatch samples of the extracted core draw each drawn finger apart, which is why its mismatch figures differ from the schematic's.

The supply current 8 µs after PD entry is 52 nA at tt but 2.35 µA at ss_cold and 2.24 µA at ss_lowres on the schematic (supply bench, same run), while the operating point in power-down at ss_cold draws 0.5 nA, so a slow decay after entry is still to be found. The row holds it at ff_hot only.

The nominal offset at vin = 0 without mismatch is between −0.006 and 0.050 µA over the corners.

## Transfer

Iz against vin and the INL, from the dc bench (a 2 ms ramp of vin read back at 41 points). The INL is the deviation from the least-squares line in percent of 20 µA, and its greatest magnitude is the INL row above.

![Iz against vin](iz_vin.png)

![INL against vin](inl.png)

The response of Iz/vin into the Z load, from the ac bench:

![Iz/vin against frequency](ac.png)

The change of Iz as the line moves, from the zout bench. The termination ramps V(Z) from 0.5 V to 1.3 V in 1 ms at vin = +0.2 V and back at −0.2 V, slowly enough that halving the rate moves ΔIz at tt by 0.6% (3.354 nA against 3.334 nA, scratch runs of the bench deck).

![Change of Iz against V(Z)](zout.png)

## Power-down and wake-up

PD = 1 parks the bias lines, holds XD at VREF, parks the copies' node ZI at VREF and opens the series paths between the copies and Z, so the supply current falls to leakage and the line is left free. Z is then connected only to off switches and the input gate of the line hold.

When PD is released, the bias starts and the line hold drives its node H to the line's voltage. Once H is up, the copies' node moves from VREF to a clamp on H, so the X loop and both regulated cascodes settle with their current flowing into H, and ZI sits within millivolts of the line. At the end of a timed hold a soft path of 4 to 6 kΩ joins ZI to Z while the clamp opens, and about 40 ns later the hold turns off and the series gate closes over about 50 ns. Iz is within 0.5% of its final value by the wake-up time in the table. When PD is asserted, both series paths open straight from the enable, and the park follows.

| Event after PD release | tt | ss_cold | ff_hot | ss_lowres |
|---|---|---|---|---|
| ZI handed from VREF to H | 0.58 µs | 0.90 µs | 0.39 µs | 0.63 µs |
| soft path joins ZI to Z | 0.96 µs | 1.39 µs | 0.67 µs | 0.92 µs |
| hold off, series gate closing | 1.01 µs | 1.47 µs | 0.70 µs | 0.96 µs |

These times come from scratch copies of the wake deck at vin = +0.2 V on the schematic. The plot shows Iz on the Z pin from PD release with the line at 0.9 V.

![Iz on the Z pin after PD release](wake.png)

## Trim

The code on TRIM4..TRIM0 selects a tap of rx_trim. The sense resistance is R_sense(code) = R_main + (31 − code)·u, with R_main about 8.45 kΩ and u about 115 Ω, and Gm is close to 1/R_sense. 1/Gm is therefore linear in the code, and one step moves Gm by about 1.2%. res_high_po spreads by about ±14% over the process, so the trim bench picks code 17 at tt, 27 at ss_cold, 3 at ff_hot and 2 at ss_lowres.

Two measured points are enough to fix the code. The production procedure is run as `make trim MEASURED=file` (trim/chorus_trim.tcl):

1. Set the code to 4, and measure Iz at vin = −0.2 V and +0.2 V.
2. Set the code to 28, and measure Iz at the same two inputs.
3. Take Gm at each code as the slope, Gm = (Iz(+0.2) − Iz(−0.2)) / 0.4 V, so the offset cancels.
4. Draw 1/Gm as a straight line through the two codes, predict Gm at every code, and set the code whose Gm is nearest 100 µS.

As an example, the trim bench at tt with ddcc_core extracted (`signoff sim signoff/chorus_node.toml trim --corner tt`) measured these points:

| Code | Iz at vin = −0.2 V | Iz at vin = +0.2 V | Gm | 1/Gm |
|---|---|---|---|---|
| 4 | −17.3437 µA | 17.2998 µA | 86.609 µS | 11.546 kΩ |
| 28 | −22.7860 µA | 22.7231 µA | 113.773 µS | 8.789 kΩ |

1/Gm falls by 114.9 Ω a code, so 100 µS (10 kΩ) lies at code 17.46. The predicted Gm is 99.47 µS at code 17 and 100.62 µS at code 18, so the procedure sets code 17. The measurement file holds one measurement a line, the code, vin in volts and Iz in µA, and text after # is a comment:

    # code  vin_V  iz_uA
    4    -0.2  -17.343650
    4    +0.2  17.299780
    28   -0.2  -22.785950
    28   +0.2  22.723116

The procedure refuses a file with a line it can't read, a code outside 0 to 31, a vin other than ±0.2 V, a current of the wrong sign or outside 2 to 50 µA, a missing or repeated measurement, a Gm that does not rise with the code, or a target more than half a step beyond either end. It then names the line at fault, where there is one, exits with status 1 and prints no code.

Trim corrects gain only, and offset is never trimmed. With the code chosen at 27 °C held, Gm drifts by up to 3.12% over −20 to 85 °C (the drift row above), mostly from the temperature coefficient of res_high_po.

Gm against the code and against temperature are long sweeps, so they run on the Verilog-A model (model/chorus_node.va with its parameter set for each corner in model/) and not on the transistors. Both are at 1.8 V. Code 0 gives about 74 µS at ss_cold and code 31 about 140 µS at ss_lowres, so every corner keeps 100 µS at least two codes inside the range.

![Gm against the code](gm_code.png)

The code held over temperature is the one that the production procedure picks from the model's own Iz at codes 4 and 28 at 27 °C: 17 at tt, 27 at ss_cold, 3 at ff_hot and 2 at ss_lowres, the same codes as the trim bench on the transistors.

![Gm against temperature](gm_temperature.png)

## Behavioural model

model/chorus_node.va is a Verilog-A model of the macro at its pins, for OpenVAF and ngspice's OSDI, with one parameter set for each corner in model/CORNER.inc (fitted by `make model-params` from the transistor benches with ddcc_core extracted). Iz = vin/R_sense(code, T) plus the offset, a bow and a cubic term, with the output conductance of each sign, one pole at the macro's bandwidth, and wake-up as a first-order settling from PD release. It matches the transistors' Gm at codes 0, 17 and 31 within 0.07% at every corner (the model row above), and its INL, ΔIz and bandwidth are within 0.04%, 0.06 nA and 0.01 MHz of the transistors' with ddcc_core extracted.

## Layout

ddcc_core is 519.3 × 112.4 µm (58,331 µm²). The P row is at the top and the N row at the bottom, with the input pairs in their deep n-wells at the lower left, the output copies in their guard rings in the middle and the MIM capacitors at the right.

![ddcc_core as drawn](ddcc_core_layout.png)

## Plots and their runs

`make plots` writes every plot above, and each plot names its run and its source in its caption. It runs `signoff sim signoff/chorus_node.toml dc ac zout wake --corner tt,ss_cold,ff_hot,ss_lowres --samples 0 -j 2 --out build/plots/extracted`, which simulates the macro with ddcc_core extracted and the other blocks on their schematics. Then it runs the code and temperature sweeps on the Verilog-A model at 1.8 V, one ngspice deck a corner for each sweep in build/plots/model/, and draws all the records with gnuplot (scripts/plots.tcl). The code held over temperature is the one that trim/chorus_trim.tcl picks from the model's own Iz at codes 4 and 28 at 27 °C. The layout picture is drawn from the GDS by scripts/plot_layout.py. The runs take about 25 minutes with two simulations at a time, and a missing run or record stops the target with an error.
