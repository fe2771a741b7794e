# Tests for benches/measure.tcl, run as: tclsh tests/test_measure.tcl

cd [file dirname [file dirname [file normalize [info script]]]]
source benches/measure.tcl

source tests/harness.tcl

# reading data files
set data [measure::read_columns tests/cases/measure/good.txt {v-sweep iz}]
check read_known [expr {[dict get $data iz] eq {-2.00000000e-05 1.00000000e-07 2.00000000e-05}}]
check read_missing_file [fails {measure::read_columns tests/cases/measure/absent.txt {iz}} "no data file*"]
check read_missing_column [fails {measure::read_columns tests/cases/measure/good.txt {iz idd}} "*no column idd*"]
check read_garbled [fails {measure::read_columns tests/cases/measure/garbled.txt {iz}} "*not a number"]
check read_short_row [fails {measure::read_columns tests/cases/measure/short_row.txt {iz}} "*fields*"]

# line fit: y = 3 + 2x
lassign [measure::line_fit {0 1 2 3} {3 5 7 9}] slope intercept
check line_fit [expr {[near $slope 2 1e-12] && [near $intercept 3 1e-12]}]

# INL of y = 100u x + e, with a known bow (even) and cubic (odd) term, full scale 20u
set xs {}
set linear {}
set bowed {}
set cubic {}
for {set i -20} {$i <= 20} {incr i} {
    set x [expr {$i * 0.01}]
    lappend xs $x
    lappend linear [expr {100e-6 * $x}]
    lappend bowed [expr {100e-6 * $x + 0.2e-6 * ($x / 0.2) ** 2}]
    lappend cubic [expr {100e-6 * $x + 0.2e-6 * ($x / 0.2) ** 3}]
}
set straight [measure::inl_parts $xs $linear 20e-6]
check inl_straight [expr {[dict get $straight inl] < 1e-9 && [near [dict get $straight slope] 100e-6 1e-12]}]
# a parabola's best line is flat at the mean of u^2, so the ends deviate by 1 - mean(u^2)
set squares {}
foreach x $xs {
    lappend squares [expr {($x / 0.2) ** 2}]
}
set end_deviation [expr {0.2e-6 * (1.0 - [measure::mean $squares])}]
set bow [measure::inl_parts $xs $bowed 20e-6]
check inl_even [expr {[near [dict get $bow even] [expr {100.0 * $end_deviation / 20e-6}] 1e-9] && [dict get $bow odd] < 1e-9}] [dict get $bow even]
set odd [measure::inl_parts $xs $cubic 20e-6]
check inl_odd [expr {[dict get $odd even] < 1e-9 && [dict get $odd odd] > 0.1 && [near [dict get $odd inl] [dict get $odd odd] 1e-12]}]
check inl_asymmetric [fails {measure::inl_parts {-0.2 0 0.1} {1 2 3} 20e-6} "*not symmetric*"]

# interpolation, in both directions of the x data
check value_at_rising [near [measure::value_at {0.5 0.7 0.9} {1 3 5} 0.6] 2 1e-12]
check value_at_falling [near [measure::value_at {0.9 0.7 0.5} {5 3 1} 0.6] 2 1e-12]
check value_at_outside [fails {measure::value_at {0.5 0.7} {1 3} 1.2} "*outside*"]

# crossings of a falling and a rising edge
check crossing_falling [near [measure::crossing {0 1 2 3} {1.8 1.8 0 0} 0.9] 1.5 1e-12]
check crossing_rising [near [measure::crossing {0 1 2 3} {0 0 1.8 1.8} 0.45] 1.25 1e-12]
check crossing_none [fails {measure::crossing {0 1} {0 0.1} 0.9} "*never crosses*"]

# window mean of a ramp from 0 to 10 over 0..10 is 5 on the whole and 7.5 over 5..10
check window_mean [expr {[near [measure::window_mean {0 10} {0 10} 0 10] 5 1e-12] && [near [measure::window_mean {0 10} {0 10} 5 10] 7.5 1e-12]}]
check window_outside [fails {measure::window_mean {0 10} {0 10} 5 11} "*outside*"]

# settling of 1 - exp(-t/tau): within 0.5% after tau*ln(200)
set ts {}
set ys {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 1e-9}]
    lappend ts $t
    lappend ys [expr {1.0 - exp(-$t / 100e-9)}]
}
set settle [measure::settle_time $ts $ys 0 1.0 0.005]
check settle_known [near $settle [expr {100e-9 * log(200)}] 2e-9] $settle
check settle_late_start [near [measure::settle_time $ts $ys 200e-9 1.0 0.005] [expr {100e-9 * log(200) - 200e-9}] 2e-9]
check settle_never [fails {measure::settle_time $ts $ys 0 1.2 0.005} "*ends outside*"]

# bandwidth of a single pole at 10 MHz
set freqs {}
set magnitudes {}
for {set i 0} {$i <= 80} {incr i} {
    set f [expr {1e4 * 10 ** ($i / 20.0)}]
    lappend freqs $f
    lappend magnitudes [expr {1e-4 / sqrt(1 + ($f / 1e7) ** 2)}]
}
check bandwidth_pole [near [measure::bandwidth $freqs $magnitudes] 1e7 2e5] [measure::bandwidth $freqs $magnitudes]
check bandwidth_flat [fails {measure::bandwidth {1 2 3} {1 1 1}} "*never falls*"]

# Double injection on a loop with a known return ratio: a transconductance gm
# from the load node into the driver node, with driver impedance Zd and load
# impedance Zl. The loop gain is gm*(Zd||Zl), so the measured result must not
# depend on how the two impedances compare.
proc synthetic_loop {gm rd cd rl cl freqs} {
    set result {}
    foreach f $freqs {
        set w [expr {2 * acos(-1) * $f}]
        set yd [list [expr {1.0 / $rd}] [expr {$w * $cd}]]
        set yl [list [expr {1.0 / $rl}] [expr {$w * $cl}]]
        # voltage run: v(load) - v(driver) = 1
        # node driver: -gm*vl - vd*yd - vl*yl = 0 with vl = vd + 1
        set sum [list [expr {$gm + [lindex $yd 0] + [lindex $yl 0]}] [expr {[lindex $yd 1] + [lindex $yl 1]}]]
        set vd [measure::cdiv [list [expr {-$gm - [lindex $yl 0]}] [expr {-[lindex $yl 1]}]] $sum]
        set vl [list [expr {[lindex $vd 0] + 1.0}] [lindex $vd 1]]
        set tv [measure::cdiv [list [expr {-[lindex $vd 0]}] [expr {-[lindex $vd 1]}]] $vl]
        # current run: 1 A into the joined node
        set v [measure::cdiv {1.0 0.0} $sum]
        set ix [measure::cmul $v $yl]
        set measured [measure::double_injection $tv $ix]
        set expected [measure::cdiv [list $gm 0.0] [list [expr {[lindex $yd 0] + [lindex $yl 0]}] [expr {[lindex $yd 1] + [lindex $yl 1]}]]]
        lappend result [list $measured $expected]
    }
    return $result
}
set freqs {}
for {set i 0} {$i <= 60} {incr i} {
    lappend freqs [expr {1e3 * 10 ** ($i / 10.0)}]
}
set worst 0.0
foreach case [list {1e-3 10e3 1e-12 5e3 2e-12} {1e-3 5e3 2e-12 10e3 1e-12} {1e-3 1e9 1e-12 1e3 1e-15}] {
    foreach pair [synthetic_loop {*}$case $freqs] {
        lassign $pair measured expected
        lassign [measure::cdiv $measured $expected] re im
        set worst [expr {max($worst, hypot($re - 1.0, $im))}]
    }
}
check double_injection_both_orders [expr {$worst < 1e-9}] $worst

# phase margin of T = A/((1+s/p1)(1+s/p2)) with A = 1000, p1 = 10 kHz, p2 = 10 MHz:
# unity near 9.99 MHz (solved below), margin = 180 - atan(fu/p1) - atan(fu/p2)
set loop {}
set freqs {}
for {set i 0} {$i <= 400} {incr i} {
    set f [expr {1e3 * 10 ** ($i / 50.0)}]
    lappend freqs $f
    set a [list 1.0 [expr {$f / 1e4}]]
    set b [list 1.0 [expr {$f / 1e7}]]
    lappend loop [measure::cdiv {1000.0 0.0} [measure::cmul $a $b]]
}
set fu 1e7
for {set k 0} {$k < 60} {incr k} {
    set fu [expr {1000.0 / sqrt((1 + ($fu / 1e4) ** 2) * (1 + ($fu / 1e7) ** 2)) * $fu}]
}
set expected [expr {180.0 - (atan($fu / 1e4) + atan($fu / 1e7)) * 180.0 / acos(-1)}]
set margin [measure::phase_margin $freqs $loop]
check phase_margin_two_poles [near $margin $expected 0.5] "$margin against $expected"
check phase_margin_low_gain [fails {measure::phase_margin {1 2} {{0.5 0} {0.2 0}}} "*below unity*"]

finish
