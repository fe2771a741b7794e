* zout: Iz at full scale while the termination moves V(Z) across 0.6 to 1.2 V

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

* +0.2 V while the termination rises, -0.2 V while it falls
Vvin VIN 0 PWL(0 0.2 1m 0.2 1.001m -0.2)
Vterm ZTERM 0 PWL(0 0.5 10u 0.5 0.99m 1.3 1.01m 1.3 1.99m 0.5)

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p

* A dc sweep of the termination costs seconds of gmin stepping at every point,
* so V(Z) is ramped instead. At 0.8 V/ms the load capacitor takes 1.6 pA.
.control
save i(Vsense) v(ZPIN)
tran 10u 2m
let iz = i(Vsense)
let vz = v(ZPIN)
wrdata zout.txt iz vz
.endc
.end
