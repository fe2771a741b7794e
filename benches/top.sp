* top: whole macro from power-down through full-scale steps and back

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

* supplies and reference
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}

* PD released at 1 us and asserted again at 12 us; vin +0.2 V at 4 us, -0.2 V at 8 us
Vpd PD_LEVEL 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 12u 0 12.002u {vdd})
Vy1 Y1_SRC 0 PWL(0 {vref} 4u {vref} 4.002u {vref+0.1} 8u {vref+0.1} 8.002u {vref-0.1})
Vy2 Y2_SRC 0 PWL(0 {vref} 4u {vref} 4.002u {vref-0.1} 8u {vref-0.1} 8.002u {vref+0.1})

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

* Z load
Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
save i(Vsense) v(Y1_SRC) v(Y2_SRC) v(xbench.pd)
tran 4n 14u
let iz = i(Vsense)
let vin = v(Y1_SRC) - v(Y2_SRC)
let pd = v(xbench.pd)
wrdata top.txt iz vin pd
.endc
.end
