* dc: transfer over +-0.2 V in 41 points at the nominal code

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Vvin VIN 0 0
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
save i(Vsense) v(VIN)
+ @m.xbench.xdut.xmacro.xcore.xinput.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xbench.xdut.xmacro.xcore.xinput.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xbench.xdut.xmacro.xcore.xinput.xma2.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xbench.xdut.xmacro.xcore.xinput.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xbench.xdut.xmacro.xcore.xinput.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xbench.xdut.xmacro.xcore.xinput.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xbench.xdut.xmacro.xcore.xinput.xmb2.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xbench.xdut.xmacro.xcore.xinput.xmb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc Vvin -0.2 0.2 0.01
let iz = i(Vsense)
let vin = v(VIN)
let margin_a1 = @m.xbench.xdut.xmacro.xcore.xinput.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbench.xdut.xmacro.xcore.xinput.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_a2 = @m.xbench.xdut.xmacro.xcore.xinput.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbench.xdut.xmacro.xcore.xinput.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_b1 = @m.xbench.xdut.xmacro.xcore.xinput.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbench.xdut.xmacro.xcore.xinput.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_b2 = @m.xbench.xdut.xmacro.xcore.xinput.xmb2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbench.xdut.xmacro.xcore.xinput.xmb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata dc.txt vin iz margin_a1 margin_a2 margin_b1 margin_b2
.endc
.end
