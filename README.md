# chorus-node

chorus-node is a SKY130 hard macro that turns a signed analog activation into a current on a shared summing line. It is a CMOS differential difference current conveyor (DDCC): the loop forces V(X) − V(Y3) = V(Y1) − V(Y2) across a trimmed res_high_po resistor Rx, and copies of the X-side output current drive the Z pin, so Iz = vin/Rx with vin = V(Y1) − V(Y2). A 5-bit code trims the transconductance to 100 µS, and PD powers the macro down to leakage with Z left high-impedance, so a sleeping row does not load the line.

The output copies use regulated (active-feedback) cascodes: an amplifier holds each Z-side copy's inner drain at the voltage of its X-side twin, so Iz = Ix over the whole 0.6 to 1.2 V range of the line.

## Block diagram

```
 TRIM[4:0] ─► chorus_ctrl ─SEL_N[31:0]──────────────────────────────┐
 PD ───────►  (kit cells) ─EN, EN_N─► bias_gen, pd_switches          │
              bias_gen ─5 µA lines─► every core block                ▼
                                                                ┌──────────┐
 Y1, Y2 ─►┌─────────────┐ GP ┌──────────────┐                   │ rx_trim  │
 Y3S ────►│ ddcc_input  │───►│ out_mirror_p │─── XD ───────────►│ R_main + │──► VREF
 XS ─────►│ two lvt     │    │ + rgc_amp_p  │                   │ 31 taps, │
          │ pairs,      │ GN │ out_mirror_n │─── Z (line)       │ Kelvin   │──► Y3S
          │ folded      │───►│ + rgc_amp_n  │                   └──────────┘
          └─────────────┘    └──────────────┘
             class_ab: floating lvt pair between GP and GN
             pd_switches: XD to VREF, GP and CGP to VDD, GN and CGN to VSS in power-down
```

ddcc_core (spice/ddcc_core.spice) holds ddcc_input, class_ab, the two output mirrors and their amplifiers, with XS, CGP_AMP and CGN_AMP brought out apart from XD, CGP and CGN. spice/chorus_node.spice joins them, so the stability bench can open each loop.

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

Figures from `signoff run signoff/chorus_node.toml` on the schematic, at tt (tt, 1.8 V, 27 °C), ss_cold (ss, res and cap high, 1.62 V, −20 °C) and ff_hot (ff, res and cap low, 1.98 V, 85 °C), with every block on transistors and chorus_ctrl as kit standard cells. The run writes the same table to build/signoff/chorus_node/spec/table.md. Nothing is drawn or extracted yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Gm error after trim (27 °C, 1.8 V) | ≤ 1% | 0.54% | 0.37% | 0.37% | met |
| INL over ±0.2 V | ≤ 0.5% | 0.18% | 0.51% | 0.43% | missed at ss_cold |
| ΔIz for V(Z) 0.6 to 1.2 V | ≤ 40 nA | 7.2 nA | 54.5 nA | 17.4 nA | missed at ss_cold |
| −3 dB bandwidth | ≥ 10 MHz | 63.7 MHz | 57.0 MHz | 60.2 MHz | met |
| Wake-up to 0.5% | ≤ 2 µs | 0.41 µs | 1.01 µs | 0.32 µs | met |
| Active supply current | ≤ 300 µA at tt | 155.5 µA | | | met |
| Power-down supply current | ≤ 500 nA at ff_hot | | | 92.7 nA | met |
| Gm at code 17 (whole macro) | 97 to 103 µS at tt, 80 to 125 µS | 99.46 µS | 90.39 µS | 110.56 µS | met |
| X-loop phase margin | ≥ 60° | 64.3° | 64.0° | 64.1° | met |
| P-side regulated-cascode margin | ≥ 45° | 64.9° | 73.1° | 61.4° | met |
| N-side regulated-cascode margin | ≥ 45° | 85.2° | 84.9° | 96.3° | met |
| Bias start-up | ≤ 1 µs | 0.43 µs | 0.48 µs | 0.41 µs | met |
| Offset, mean ± 3σ of 30 samples (stretch) | within ±1.2 µA | −1.85 to +2.04 µA | | | missed |
| Gm drift −20 to 85 °C (stretch) | ≤ 3% | 3.29% | 3.36% | 3.99% | missed |
| INL in each of 30 mismatch samples (project row) | ≤ 0.5% | 2.65% worst, 4 of 30 meet it | | | missed |
| Z current in power-down (project row) | ≤ 10 nA | 0.07 nA | 0.003 nA | 12.5 nA | missed at ff_hot |
| V(XD) − VREF in power-down (project row) | ≤ 1 mV | 0.004 mV | 0.005 mV | 0.07 mV | met |

The Verilog-A model, the control logic's Icarus bench and OpenROAD flow, the layout, the production trim procedure and the datasheet are not built yet. Every unmet row and every missing part is listed, with its reason, in signoff/pending, which CI prints.

## Use

The main job, the whole macro at tt (Gm, wake-up time and supply current):

    make sim

The tests, which build everything from source, run the project's own tests and `signoff run` on the configuration in signoff/, then print signoff/pending:

    make check

`signoff` is a required tool: it is the project's sign-off and is installed on the project's machines. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The build also needs ngspice, xschem, Yosys, Tcl and the SKY130 kit under $PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the nine leaf cells with their symbols |
| spice/ | ddcc_core and chorus_node, the levels above the leaves |
| rtl/ | chorus_ctrl, the decoder and power-down logic |
| scripts/ | synthesis of chorus_ctrl, its SPICE conversion, and the generator of rx_trim |
| benches/ | the ngspice decks, their measurements in Tcl and the trim command |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, the trim arithmetic, the conversion and the generated schematic, and the planted fault |
| doc/ | the design review table and the design failures met so far |
