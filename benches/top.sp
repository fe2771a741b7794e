* top: whole macro from power-down through full-scale steps and back

.include $ROOT/benches/lib/drive.spice
.include $ROOT/benches/lib/step_grid.spice
.include $ROOT/spice/chorus_node.spice

* step bounds near the PD edges and through the handover
.param edge_bound=100p handover_bound=2n
.csparam handover_bound={handover_bound}

* supplies and reference
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}

* PD released at 1 us and asserted again at 12 us; vin +0.2 V at 4 us, -0.2 V at 8 us
Vpd PD_LEVEL 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 12u 0 12.002u {vdd})
Vy1 Y1_STEP 0 PWL(0 {vref} 4u {vref} 4.002u {vref+0.1} 8u {vref+0.1} 8.002u {vref-0.1})
Vy2 Y2_STEP 0 PWL(0 {vref} 4u {vref} 4.002u {vref-0.1} 8u {vref-0.1} 8.002u {vref+0.1})

* full scale from the start in the first run only, which finds the handover
Vfirst1 Y1_SRC Y1_STEP 0
Vfirst2 Y2_SRC Y2_STEP 0

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

* Z load
Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

* Breakpoint grids bound the time step for 5 ns from each PD edge. The handover's
* grid is placed after a first run has found when the copies reach the line.
Xrelease_grid step_grid start=0.999u span=5n bound={edge_bound}
Xentry_grid step_grid start=11.999u span=5n bound={edge_bound}
Vhandover_grid HANDOVER_GRID 0 PULSE(0 1 1 1n 1n 1n 3n 1)
Rhandover_grid HANDOVER_GRID 0 1k

.control
save i(Vsense) v(Y1_SRC) v(Y2_SRC) v(xbench.pd)

* first run at full scale
alter Vfirst1 dc = 0.1
alter Vfirst2 dc = -0.1
tran 10n 4u
meas tran handover_s when i(Vsense)=1e-6 rise=1 from=1.02u
let start = handover_s - 150n
let period = 3 * handover_bound
let count = ceil(400n / period)
alter @Vhandover_grid[pulse] = [ 0 1 $&start $&handover_bound $&handover_bound $&handover_bound $&period $&count ]
alter Vfirst1 dc = 0
alter Vfirst2 dc = 0

tran 10n 14u
let iz = i(Vsense)
let vin = v(Y1_SRC) - v(Y2_SRC)
let pd = v(xbench.pd)
wrdata top.txt iz vin pd
.endc
.end
