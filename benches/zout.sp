* zout: Iz at full scale while the termination moves V(Z) across 0.6 to 1.2 V

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Vvin VIN 0 0.2
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
save i(Vsense) v(ZPIN)
* The termination is swept only around the two points where V(Z) is 0.6 V and
* 1.2 V, because every point of a sweep here costs seconds of gmin stepping.
foreach vin 0.2 -0.2
  alter Vvin dc = $vin
  dc Vterm 0.54 0.66 0.02
  let iz = i(Vsense)
  let vz = v(ZPIN)
  wrdata zout{$vin}-low.txt iz vz
  dc Vterm 1.14 1.26 0.02
  let iz = i(Vsense)
  let vz = v(ZPIN)
  wrdata zout{$vin}-high.txt iz vz
end
.endc
.end
