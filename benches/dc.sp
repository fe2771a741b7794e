* dc: transfer over +-0.2 V at the nominal code, from a slow ramp of vin

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

* vin held at -0.2 V for 10 us, then ramped to +0.2 V in 2 ms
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

* A dc sweep falls back to gmin stepping at about half its points, so the
* transfer is taken from a transient instead. At 0.2 V/ms Iz lags its dc value
* by about 0.1 nA (0.0005% of full scale) through the macro's 50 MHz response.
.control

* devices whose saturation margin is printed, below Xbench.Xdut.Xmacro
set devices = (
+ xcore.xinput.xma1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xma2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xinput.xmb1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xmb2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xinput.xmta1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xmta2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xinput.xmtb1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xmtb2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xinput.xmf1.msky130_fd_pr__pfet_01v8_lvt xcore.xinput.xmf2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xinput.xmc1.msky130_fd_pr__pfet_01v8_lvt xcore.xinput.xmc2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xinput.xmn1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xmn2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xinput.xmn3.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xmn4.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xmirp.xmp.msky130_fd_pr__pfet_01v8_lvt xcore.xmirp.xmzp.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xmirp.xmpc.msky130_fd_pr__pfet_01v8_lvt xcore.xmirp.xmzpc.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xmirn.xmn.msky130_fd_pr__nfet_01v8_lvt xcore.xmirn.xmzn.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xmirn.xmnc.msky130_fd_pr__nfet_01v8_lvt xcore.xmirn.xmznc.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xrgcp.xm1.msky130_fd_pr__nfet_01v8_lvt xcore.xrgcp.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xrgcp.xmt.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xrgcp.xms1.msky130_fd_pr__pfet_01v8_lvt xcore.xrgcp.xms2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xrgcp.xmc1.msky130_fd_pr__pfet_01v8_lvt xcore.xrgcp.xmc2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xrgcn.xm1.msky130_fd_pr__pfet_01v8_lvt xcore.xrgcn.xm2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xrgcn.xmt.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xrgcn.xms1.msky130_fd_pr__nfet_01v8_lvt xcore.xrgcn.xms2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xrgcn.xmc1.msky130_fd_pr__nfet_01v8_lvt xcore.xrgcn.xmc2.msky130_fd_pr__nfet_01v8_lvt
+ )

save i(Vsense) v(VIN)
set columns = ( vin iz )
foreach device $devices
  save @m.xbench.xdut.xmacro.{$device}[vds] @m.xbench.xdut.xmacro.{$device}[vdsat]
  set columns = ( $columns @m.xbench.xdut.xmacro.{$device}[vds] @m.xbench.xdut.xmacro.{$device}[vdsat] )
end

tran 10u 2.02m
let iz = i(Vsense)
let vin = v(VIN)
wrdata dc.txt $columns
.endc
.end
