* supply: active and power-down current at zero input, then the line and X in power-down

.include $ROOT/benches/lib/drive.spice
.include $ROOT/benches/lib/step_grid.spice
.include $ROOT/spice/chorus_node.spice

* step bounds near the PD edges and through the handover
.param edge_bound=100p handover_bound=2n
.csparam handover_bound={handover_bound}

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vy1 Y1_BASE 0 {vref}
Vy2 Y2_BASE 0 {vref}

* full scale in the first run only, which finds the handover
Vfirst1 Y1_SRC Y1_BASE 0
Vfirst2 Y2_SRC Y2_BASE 0

* active from 1 us to 6 us; the termination then steps the line to 0.6 V and 1.2 V
Vpd PD_LEVEL 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
Vterm ZTERM 0 PWL(0 0.9 16u 0.9 16.1u 0.6 20u 0.6 20.1u 1.2)

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p

* Breakpoint grids bound the time step for 5 ns from each PD edge. The handover's
* grid is placed after a first run has found when the copies reach the line.
Xrelease_grid step_grid start=0.999u span=5n bound={edge_bound}
Xentry_grid step_grid start=5.999u span=5n bound={edge_bound}
Vhandover_grid HANDOVER_GRID 0 PULSE(0 1 1 1n 1n 1n 3n 1)
Rhandover_grid HANDOVER_GRID 0 1k

.control
save i(Vdd) i(Vsense) v(ZPIN) v(xbench.pd) v(xbench.vref) v(xbench.xdut.xd)
+ v(xbench.xdut.xmacro.gp) v(xbench.xdut.xmacro.gn) v(xbench.xdut.xmacro.zi)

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

tran 10n 24u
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
