* startup: bias after a fast and a slow supply ramp and after PD release

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

* The macro's supply ramps and PD stays low; the drivers' own supply is steady.
Vdd VDD 0 PWL(0 0 1u 0 2u {vdd})
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vy1 Y1_SRC 0 {vref}
Vy2 Y2_SRC 0 {vref}
Vpd PD_LEVEL 0 PWL(0 0 1 0)

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
save v(VDD) v(xbench.pd) v(xbench.xdut.xmacro.ibt) v(xbench.xdut.xmacro.ibf) i(Vsense) xbench.xdut.h xbench.xdut.xmacro.xline.p
let supply = @Vdrv[dc]
* fast ramp, 1 us
tran 2n 6u
let vdd_node = v(VDD)
let pd = v(xbench.pd)
let tail_bias = v(xbench.xdut.xmacro.ibt)
let fold_bias = v(xbench.xdut.xmacro.ibf)
let iz = i(Vsense)
wrdata ramp_fast.txt vdd_node pd tail_bias fold_bias iz
* slow ramp, 20 us
alter @Vdd[pwl] = [ 0 0 1u 0 21u $&supply ]
tran 10n 26u
let vdd_node = v(VDD)
let pd = v(xbench.pd)
let tail_bias = v(xbench.xdut.xmacro.ibt)
let fold_bias = v(xbench.xdut.xmacro.ibf)
let iz = i(Vsense)
wrdata ramp_slow.txt vdd_node pd tail_bias fold_bias iz
* PD release with the supply up
alter @Vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @Vpd[pwl] = [ 0 $&supply 1u $&supply 1.002u 0 ]
tran 2n 5u
let vdd_node = v(VDD)
let pd = v(xbench.pd)
let tail_bias = v(xbench.xdut.xmacro.ibt)
let fold_bias = v(xbench.xdut.xmacro.ibf)
let iz = i(Vsense)
wrdata release.txt vdd_node pd tail_bias fold_bias iz
* the line hold, up to the clamp that hands ZI to H
let hnode = v(xbench.xdut.h)
let pnode = v(xbench.xdut.xmacro.xline.p)
wrdata hold.txt pd hnode pnode
.endc
.end
