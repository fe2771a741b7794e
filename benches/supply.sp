* supply: active and power-down current at zero input, then the line and X in power-down

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vy1 Y1_SRC 0 {vref}
Vy2 Y2_SRC 0 {vref}

* active from 1 us to 6 us; the termination then steps the line to 0.6 V and 1.2 V
Vpd PD_LEVEL 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
Vterm ZTERM 0 PWL(0 0.9 16u 0.9 16.1u 0.6 20u 0.6 20.1u 1.2)

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p

.control
save i(Vdd) i(Vsense) v(ZPIN) v(xbench.pd) v(xbench.vref) v(xbench.xdut.xd)
+ v(xbench.xdut.xmacro.gp) v(xbench.xdut.xmacro.gn) v(xbench.xdut.xmacro.zi)
tran 4n 24u
let idd = -i(Vdd)
let iz = i(Vsense)
let vz = v(ZPIN)
let pd = v(xbench.pd)
let xd_offset = v(xbench.xdut.xd) - v(xbench.vref)
let gp_gn = v(xbench.xdut.xmacro.gp) - v(xbench.xdut.xmacro.gn)
let vzi = v(xbench.xdut.xmacro.zi)
wrdata supply.txt idd iz vz pd xd_offset gp_gn vzi
.endc
.end
