* wake: PD released and asserted again, at vin of -0.2, 0 and +0.2 V

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vvin VIN 0 0.2
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

* PD released at 1 us and asserted at 4.5 us, so the wake-up record has 3.5 us to
* settle, well past the 2 us limit, and the line 1.5 us to show it is left alone
Vpd PD_LEVEL 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 4.5u 0 4.502u {vdd})

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
save i(Vsense) v(xbench.pd)
foreach vin 0.2 0 -0.2
  alter Vvin dc = $vin
  tran 2n 6u
  let iz = i(Vsense)
  let pd = v(xbench.pd)
  wrdata wake{$vin}.txt iz pd
end
.endc
.end
