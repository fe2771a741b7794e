* ac: Iz/vin into the Z load at the nominal code

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Vy1 Y1_SRC 0 dc {vref} ac 0.5
Vy2 Y2_SRC 0 dc {vref} ac 0.5 180

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
save i(Vsense)
ac dec 40 10k 1G
let gain = abs(i(Vsense))
wrdata ac.txt gain
.endc
.end
