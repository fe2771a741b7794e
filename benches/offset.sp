* offset: Iz at zero input, one mismatch sample a run

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vy1 Y1_SRC 0 {vref}
Vy2 Y2_SRC 0 {vref}
Vpd PD_LEVEL 0 0

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
op
let offset_ua = i(Vsense) * 1e6
print offset_ua
.endc
.end
