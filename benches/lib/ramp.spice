* the macro at the nominal code, vin held at -0.2 V for 10 us, then ramped to +0.2 V in 2 ms

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

.param hold=10u ramp=2m

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Vvin VIN 0 PWL(0 -0.2 {hold} -0.2 {hold+ramp} 0.2)
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9
