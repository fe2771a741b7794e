* startup: bias after a fast and a slow supply ramp and after PD release

.include $ROOT/benches/lib/drive.spice
.include $ROOT/benches/lib/step_grid.spice
.include $ROOT/spice/chorus_node.spice

* step bounds near the PD edge and through the handover
.param edge_bound=100p handover_bound=2n
.csparam edge_bound={edge_bound}
.csparam handover_bound={handover_bound}

* The macro's supply ramps and PD stays low; the drivers' own supply is steady.
Vdd VDD 0 PWL(0 0 1u 0 2u {vdd})
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vy1 Y1_BASE 0 {vref}
Vy2 Y2_BASE 0 {vref}

* full scale in the first run of each case only, which finds the handover
Vfirst1 Y1_SRC Y1_BASE 0
Vfirst2 Y2_SRC Y2_BASE 0
Vpd PD_LEVEL 0 PWL(0 0 1 0)

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro

Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

* Breakpoint grids, placed for each case: 5 ns from the PD edge, and the handover
* once a first run has found when the copies reach the line
Vedge_grid EDGE_GRID 0 PULSE(0 1 1 1n 1n 1n 3n 1)
Redge_grid EDGE_GRID 0 1k
Vhandover_grid HANDOVER_GRID 0 PULSE(0 1 1 1n 1n 1n 3n 1)
Rhandover_grid HANDOVER_GRID 0 1k

.control
save v(VDD) v(xbench.pd) v(xbench.xdut.xmacro.ibt) v(xbench.xdut.xmacro.ibf) i(Vsense) xbench.xdut.h xbench.xdut.xmacro.xline.p
let supply = @Vdrv[dc]
let period = 3 * handover_bound
let count = ceil(400n / period)

* fast ramp, 1 us
alter Vfirst1 dc = 0.1
alter Vfirst2 dc = -0.1
tran 10n 6u
meas tran handover_fast_s when i(Vsense)=1e-6 rise=1 from=1.5u
let start = handover_fast_s - 150n
alter @Vhandover_grid[pulse] = [ 0 1 $&start $&handover_bound $&handover_bound $&handover_bound $&period $&count ]
alter Vfirst1 dc = 0
alter Vfirst2 dc = 0
tran 10n 6u
let vdd_node = v(VDD)
let pd = v(xbench.pd)
let tail_bias = v(xbench.xdut.xmacro.ibt)
let fold_bias = v(xbench.xdut.xmacro.ibf)
let iz = i(Vsense)
wrdata ramp_fast.txt vdd_node pd tail_bias fold_bias iz
* slow ramp, 20 us
alter @Vdd[pwl] = [ 0 0 1u 0 21u $&supply ]
alter Vfirst1 dc = 0.1
alter Vfirst2 dc = -0.1
tran 10n 26u
meas tran handover_slow_s when i(Vsense)=1e-6 rise=1 from=11u
let start = handover_slow_s - 150n
alter @Vhandover_grid[pulse] = [ 0 1 $&start $&handover_bound $&handover_bound $&handover_bound $&period $&count ]
alter Vfirst1 dc = 0
alter Vfirst2 dc = 0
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
let edge_count = ceil(5n / (3 * edge_bound))
let edge_period = 3 * edge_bound
alter @Vedge_grid[pulse] = [ 0 1 0.999u $&edge_bound $&edge_bound $&edge_bound $&edge_period $&edge_count ]
alter Vfirst1 dc = 0.1
alter Vfirst2 dc = -0.1
tran 10n 5u
meas tran handover_release_s when i(Vsense)=1e-6 rise=1 from=1.02u
let start = handover_release_s - 150n
alter @Vhandover_grid[pulse] = [ 0 1 $&start $&handover_bound $&handover_bound $&handover_bound $&period $&count ]
alter Vfirst1 dc = 0
alter Vfirst2 dc = 0
tran 10n 5u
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
