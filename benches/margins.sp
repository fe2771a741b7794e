* margins: saturation margin of the core's devices over the dc ramp, and the X-side
* copies' quiescent current. The devices are named by the schematic's hierarchy, so
* this bench runs on the schematic core only.

.include $ROOT/benches/lib/ramp.spice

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

* X-side copies whose quiescent current is printed
set copy_p = @m.xbench.xdut.xmacro.xcore.xmirp.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
set copy_n = @m.xbench.xdut.xmacro.xcore.xmirn.xmn.msky130_fd_pr__nfet_01v8_lvt[id]

save i(Vsense) v(VIN) $copy_p $copy_n
set columns = ( vin iz iq_p iq_n )
foreach device $devices
  save @m.xbench.xdut.xmacro.{$device}[vds] @m.xbench.xdut.xmacro.{$device}[vdsat]
  set columns = ( $columns @m.xbench.xdut.xmacro.{$device}[vds] @m.xbench.xdut.xmacro.{$device}[vdsat] )
end

tran 10u 2.02m
let iz = i(Vsense)
let vin = v(VIN)
let iq_p = $copy_p
let iq_n = $copy_n
wrdata margins.txt $columns
.endc
.end
