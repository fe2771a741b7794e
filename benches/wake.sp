* wake: PD released and asserted again, at vin of -0.2, 0 and +0.2 V, with the line held near vterm

.include $ROOT/benches/lib/drive.spice
.include $ROOT/benches/lib/step_grid.spice
.include $ROOT/spice/chorus_node.spice

* line termination. A run with band=1 also judges the line: vin = 0 as well, with
* the time step bounded near the PD edges and through the handover.
.param vterm=0.9 band=0 edge_bound=100p handover_bound=2n
.csparam band={band}
.csparam handover_bound={handover_bound}

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vvin VIN 0 0.2
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

* PD released at 0.2 us and asserted at 3.5 us, so the wake-up record has 3.3 us
* to settle, well past the 2 us limit
Vpd PD_LEVEL 0 PWL(0 {vdd} 0.2u {vdd} 0.202u 0 3.5u 0 3.502u {vdd})

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 {vterm}

* Breakpoint grids bound the time step for 5 ns from each PD edge. The handover's
* grid is placed after a first run has found when the copies reach the line.
Xrelease_grid step_grid start={band > 0 ? 0.199u : 1} span=5n bound={edge_bound}
Xentry_grid step_grid start={band > 0 ? 3.499u : 1} span=5n bound={edge_bound}
Vhandover_grid HANDOVER_GRID 0 PULSE(0 1 1 1n 1n 1n 3n 1)
Rhandover_grid HANDOVER_GRID 0 1k

.control
save i(Vsense) v(xbench.pd)
set inputs = ( 0.2 -0.2 )

* first run at full scale, with the step bounded only by the record
if band > 0
  tran 10n 4.2u
  meas tran handover_s when i(Vsense)=1e-6 rise=1 from=0.22u
  let start = handover_s - 150n
  let period = 3 * handover_bound
  let count = ceil(400n / period)
  alter @Vhandover_grid[pulse] = [ 0 1 $&start $&handover_bound $&handover_bound $&handover_bound $&period $&count ]
  set inputs = ( 0.2 0 -0.2 )
end

foreach vin $inputs
  alter Vvin dc = $vin
  tran 10n 4.2u
  let iz = i(Vsense)
  let pd = v(xbench.pd)
  wrdata wake{$vin}.txt iz pd
end
.endc
.end
