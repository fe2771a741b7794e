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
check read_nan [fails {measure::read_columns tests/cases/measure/not_finite.txt {iz}} "*not a number"]
check number_finite [expr {[measure::is_number -1.5e-6] && ![measure::is_number NaN] && ![measure::is_number -inf] && ![measure::is_number 1.0x]}]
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

# windows of a record, and the change of Iz along a ramp of the termination
set record [dict create time {0 1 2 3 4} iz {10 11 12 13 14} vz {0.4 0.6 0.8 1.0 1.2}]
check inside_rows [expr {[dict get [measure::inside $record 0.5 3] iz] eq {11 12 13}}]
check inside_edges [expr {[dict get [measure::inside $record 1 3] time] eq {1 2 3}}]
check inside_outside [fails {measure::inside $record 1 5} "*outside the data"]
check inside_reversed [fails {measure::inside $record 3 1} "*outside the data"]
# Iz = 10 + 5 (vz - 0.4) in the first window, and the ramp back down in the second
set ramps [dict create time {0 1 2 3 4 5 6} iz {10 11 12 13 -13 -12 -11} vz {0.4 0.6 0.8 1.2 1.2 0.8 0.6}]
check line_change_rising [near [measure::line_change $ramps 0 3 0.6 1.2] 2 1e-12]
check line_change_falling [near [measure::line_change $ramps 4 6 0.6 1.2] -2 1e-12]
check line_change_short [fails {measure::line_change $ramps 4 6 0.5 1.2} "*outside the data"]
check line_ramps [expr {[llength $measure::line_ramps] == 4}]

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

# header of a data file
check header_known [expr {[measure::read_header tests/cases/measure/good.txt] eq {v-sweep iz vz}}]
check header_missing_file [fails {measure::read_header tests/cases/measure/absent.txt} "no data file*"]
check header_empty [fails {measure::read_header tests/cases/measure/empty.txt} "*no header"]

# PD pin released at 1.5 and asserted at 3.5
set pd_time {0 1 2 3 4 5}
set pd_pin {1.8 1.8 0 0 1.8 1.8}
check crossing_after_release [near [measure::crossing_after $pd_time $pd_pin 0.9 0] 1.5 1e-12]
check crossing_after_entry [near [measure::crossing_after $pd_time $pd_pin 0.9 1.5] 3.5 1e-12]
check crossing_after_none [fails {measure::crossing_after $pd_time $pd_pin 0.9 3.5} "*never crosses*"]

# device labels: the device's own name, with its block where names repeat
set paths {xcore.xmirp.xmzp.msky130_fd_pr__pfet_01v8_lvt xcore.xrgcp.xm1.msky130_fd_pr__nfet_01v8_lvt
    xcore.xrgcn.xm1.msky130_fd_pr__pfet_01v8_lvt}
check labels_known [expr {[measure::device_labels $paths] eq {mzp rgcp_m1 rgcn_m1}}] [measure::device_labels $paths]
check labels_no_block [fails {measure::device_labels {xmzp.msky130_fd_pr__pfet_01v8_lvt}} "*no block*"]
check labels_repeated [fails {measure::device_labels [list [lindex $paths 0] [lindex $paths 0]]} "*repeats*"]

# saturation margin: least |vds| - |vdsat|, whatever sign ngspice gives a PMOS
check margin_least [near [measure::saturation_margin {0.30 0.25 0.40} {0.10 0.12 0.10}] 0.13 1e-12]
check margin_least_reversed [near [measure::saturation_margin {0.40 0.25 0.30} {0.10 0.12 0.10}] 0.13 1e-12]
check margin_pmos_negative [near [measure::saturation_margin {-0.30 -0.25} {-0.10 -0.12}] 0.13 1e-12]
check margin_triode [near [measure::saturation_margin {0.05 0.30} {0.10 0.10}] -0.05 1e-12]
check margin_unequal [fails {measure::saturation_margin {0.3 0.2} {0.1}} "*equal*"]
check margin_empty [fails {measure::saturation_margin {} {}} "*equal*"]

# line band around a settled value of either sign
lassign [measure::line_band 10e-6 2e-6] lower upper
check band_positive [expr {[near $lower -2e-6 1e-15] && [near $upper 12e-6 1e-15]}] "$lower $upper"
lassign [measure::line_band -10e-6 2e-6] lower upper
check band_negative [expr {[near $lower -12e-6 1e-15] && [near $upper 2e-6 1e-15]}] "$lower $upper"

# band excursion: pulses of +7 above and -3 below a band of -2 to 2, in both orders
set pulse_time {0 1 2 3 4 5 6}
set above_first {0 9 0 0 -5 0 0}
set below_first {0 -5 0 0 9 0 0}
check excursion_above [near [measure::band_excursion $pulse_time $above_first 0 6 -2 2] 7 1e-12]
check excursion_above_later [near [measure::band_excursion $pulse_time $below_first 0 6 -2 2] 7 1e-12]
check excursion_below [near [measure::band_excursion $pulse_time {0 -9 0 0 5 0 0} 0 6 -2 2] 7 1e-12]
check excursion_below_later [near [measure::band_excursion $pulse_time {0 5 0 0 -9 0 0} 0 6 -2 2] 7 1e-12]
set inside [measure::band_excursion $pulse_time {0 1 -1 0 1.5 0 0} 0 6 -2 2]
check excursion_inside_zero [expr {$inside == 0 && [format %.6g $inside] eq "0"}] $inside
# a window that ends halfway up the pulse sees 4.5, not the peak of 9
check excursion_window_edge [near [measure::band_excursion $pulse_time $above_first 0 0.5 -2 2] 2.5 1e-12]
check excursion_outside [fails {measure::band_excursion $pulse_time $above_first 0 7 -2 2} "*outside*"]

# charge outside the band: a triangle to 10 over 0..2 loses 2 to the band, leaving
# a triangle of height 8 and base 1.6
check charge_triangle [near [measure::charge_outside {0 1 2 3} {0 10 0 0} 0 3 -2 2] 6.4 1e-12]
check charge_triangle_negative [near [measure::charge_outside {0 1 2 3} {0 -10 0 0} 0 3 -2 2] 6.4 1e-12]
check charge_partial_window [near [measure::charge_outside {0 4} {5 5} 1 3 -2 2] 6 1e-12]
check charge_inside [expr {[measure::charge_outside {0 1 2} {1 -1.5 0} 0 2 -2 2] == 0}]
check charge_outside_window [fails {measure::charge_outside {0 1} {0 1} 0 2 -2 2} "*outside*"]

# A synthetic wake record in uA and us: PD released at 1.0, a -10 spike inside the
# 20 ns blank, a settle to 20 with a bump to 25, PD asserted at 5.0, a fall to 0
# within 4 ns and a bump to 3 at 5.15.
proc wake_record {scale} {
    set ts {}
    set ys {}
    foreach {t y} {0 0 1.0 0 1.005 0 1.010 -10 1.015 0 1.2 20 1.3 25 1.4 20 2.0 20
            5.0 20 5.002 20 5.004 0 5.1 0 5.15 3 5.2 0 6.0 0} {
        lappend ts [expr {$t * 1e-6}]
        lappend ys [expr {$y * $scale * 1e-6}]
    }
    return [list $ts $ys]
}
lassign [wake_record 1] wake_time wake_iz
set line [measure::line_disturbance $wake_time $wake_iz 1e-6 5e-6 6e-6 20e-6 2e-6 20e-9]
check line_band_release [near [dict get $line band_release] 3e-6 1e-12] [dict get $line band_release]
check line_charge_release [near [dict get $line charge_release] 3.2e-14 1e-20] [dict get $line charge_release]
check line_band_entry [near [dict get $line band_entry] 1e-6 1e-12] [dict get $line band_entry]
check line_charge_entry [near [dict get $line charge_entry] 5.22e-14 1e-20] [dict get $line charge_entry]
lassign [wake_record -1] wake_time wake_negative
set mirrored [measure::line_disturbance $wake_time $wake_negative 1e-6 5e-6 6e-6 -20e-6 2e-6 20e-9]
check line_mirrored [expr {[near [dict get $mirrored band_release] 3e-6 1e-12] && [near [dict get $mirrored band_entry] 1e-6 1e-12]}]
set wrong_sign [measure::line_disturbance $wake_time $wake_iz 1e-6 5e-6 6e-6 -20e-6 2e-6 20e-9]
check line_final_sign [near [dict get $wrong_sign band_release] 23e-6 1e-12] [dict get $wrong_sign band_release]
check line_edges_swapped [fails {measure::line_disturbance $wake_time $wake_iz 5e-6 1e-6 6e-6 20e-6 2e-6 20e-9} "*no span*"]

# The dc and wake figures end to end, through benches/post.tcl on synthetic
# records written to a scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_measure_[pid]]
file mkdir $scratch

proc post {bench} {
    set ::env(SIGNOFF_DIR) $::scratch
    if {[catch {exec [info nameofexecutable] benches/post.tcl $bench 2>@1} output]} {
        return [list failed $output]
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc write_record {name header rows} {
    set channel [open [file join $::scratch $name] w]
    puts $channel " [join $header { }]"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
}

# dc: a bowed transfer with 0.5 uA of offset
proc write_dc {} {
    set rows {}
    for {set i -2} {$i <= 400} {incr i} {
        set vin [expr {$i < 0 ? -0.2 : -0.2 + $i * 0.001}]
        set iz [expr {100e-6 * $vin + 0.5e-6 + 0.2e-6 * ($vin / 0.2) ** 2}]
        lappend rows [list [expr {($i + 2) * 1e-5}] $vin $iz]
    }
    write_record dc.txt {time vin iz} $rows
}
write_dc
set figures [post dc]
set squares {}
for {set i -20} {$i <= 20} {incr i} {
    lappend squares [expr {($i / 20.0) ** 2}]
}
set bow_pct [expr {100.0 * 0.2e-6 * (1.0 - [measure::mean $squares]) / 20e-6}]
check post_dc_inl [expr {[dict exists $figures inl_pct] && [near [dict get $figures inl_pct] $bow_pct 1e-4]}] $figures
check post_dc_offset [expr {[dict exists $figures offset_ua] && [near [dict get $figures offset_ua] 0.5 1e-5]}]
check post_dc_slope [expr {[dict exists $figures slope_us] && [near [dict get $figures slope_us] 100 1e-3]}]

# margins: pair devices at 0.9 V of margin but ma1 at 0.7 V; a PMOS copy with negative
# vds and vdsat, least margin 30 mV at -0.2 V; copy currents of 25 uA, the P one negative
proc write_margins {with_vdsat} {
    set devices {xcore.xinput.xma1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xma2.msky130_fd_pr__nfet_01v8_lvt
        xcore.xinput.xmb1.msky130_fd_pr__nfet_01v8_lvt xcore.xinput.xmb2.msky130_fd_pr__nfet_01v8_lvt
        xcore.xmirp.xmzp.msky130_fd_pr__pfet_01v8_lvt}
    set header {time vin iz iq_p iq_n}
    foreach device $devices {
        lappend header "@m.xbench.xdut.xmacro.$device\[vds\]"
        if {$with_vdsat} {
            lappend header "@m.xbench.xdut.xmacro.$device\[vdsat\]"
        }
    }
    set rows {}
    for {set i -2} {$i <= 400} {incr i} {
        set vin [expr {$i < 0 ? -0.2 : -0.2 + $i * 0.001}]
        set iz [expr {100e-6 * $vin}]
        set row [list [expr {($i + 2) * 1e-5}] $vin $iz -25e-6 [expr {25e-6 + 10e-6 * $vin}]]
        foreach {vds vdsat} [list 0.8 0.1 1.0 0.1 1.0 0.1 1.0 0.1 [expr {-0.33 - 0.5 * $vin}] -0.2] {
            lappend row $vds
            if {$with_vdsat} {
                lappend row $vdsat
            }
        }
        lappend rows $row
    }
    write_record margins.txt $header $rows
}
write_margins 1
set figures [post margins]
check post_margins_pair [expr {[dict exists $figures pair_margin_mv] && [near [dict get $figures pair_margin_mv] 700 1e-3]}] $figures
check post_margins_pmos [expr {[dict exists $figures sat_mzp_mv] && [near [dict get $figures sat_mzp_mv] 30 1e-3]}]
check post_margins_least [expr {[dict exists $figures sat_margin_mv] && [near [dict get $figures sat_margin_mv] 30 1e-3]}]
check post_margins_copy_p [expr {[dict exists $figures iq_p_ua] && [near [dict get $figures iq_p_ua] 25 1e-4]}]
check post_margins_copy_n [expr {[dict exists $figures iq_n_ua] && [near [dict get $figures iq_n_ua] 25 1e-4]}]
write_margins 0
check post_margins_no_vdsat [expr {[lindex [post margins] 0] eq "failed"}]

# zout: the termination ramps 0.5 to 1.3 V and back, and Iz loses 5 nA from 0.6 to
# 1.2 V at +0.2 V and 3 nA at -0.2 V
set rows {}
for {set i 0} {$i <= 200} {incr i} {
    set t [expr {$i * 10e-6}]
    if {$t <= 1e-3} {
        set vz [expr {0.5 + 0.8 * max(0.0, $t - 10e-6) / 0.98e-3}]
        set iz [expr {20e-6 - 5e-9 * ($vz - 0.6) / 0.6}]
    } else {
        set vz [expr {1.3 - 0.8 * min(0.98e-3, $t - 1.01e-3) / 0.98e-3}]
        set iz [expr {-20e-6 + 3e-9 * ($vz - 0.6) / 0.6}]
    }
    lappend rows [list $t $iz $vz]
}
write_record zout.txt {time iz vz} $rows
set figures [post zout]
check post_zout [expr {[dict exists $figures diz_na] && [near [dict get $figures diz_pos_na] 5 1e-6] \
    && [near [dict get $figures diz_neg_na] 3 1e-6] && [near [dict get $figures diz_na] 5 1e-6]}] $figures
write_record zout.txt {time iz vz} [lrange $rows 0 150]
check post_zout_short_record [expr {[lindex [post zout] 0] eq "failed"}]

# wake: each sign settles as 1 - exp(-t/tau) from 1.2 us, with a dip or bump before
# it, and falls to 0 over a few ns from 7.001 us. PD falls from 1 us and rises from
# 7 us over 2 ns, so the edges start at 1.0002 us and 7.0002 us, and the first
# 0.8 ns of the entry window holds the whole current (0.0144 pC outside the band).
proc write_wake {vin tau peak fall} {
    set final [expr {100e-6 * $vin}]
    set times {}
    for {set i 0} {$i <= 4500} {incr i} {
        lappend times [expr {$i * 2e-9}]
    }
    lappend times 1.001e-6 7.001e-6 [expr {7.001e-6 + $fall}]
    set rows {}
    foreach t [lsort -real -unique $times] {
        if {$t < 1e-6} {
            set pd 1.8
        } elseif {$t < 1.002e-6} {
            set pd [expr {1.8 * (1.002e-6 - $t) / 2e-9}]
        } elseif {$t < 7e-6} {
            set pd 0.0
        } elseif {$t < 7.002e-6} {
            set pd [expr {1.8 * ($t - 7e-6) / 2e-9}]
        } else {
            set pd 1.8
        }
        if {$t < 1.05e-6 || $t >= 7.001e-6 + $fall} {
            set iz 0.0
        } elseif {$t < 1.15e-6} {
            set iz [expr {$peak * (1.0 - abs($t - 1.1e-6) / 0.05e-6)}]
        } elseif {$t < 1.2e-6} {
            set iz 0.0
        } else {
            set iz [expr {$final * (1.0 - exp(-($t - 1.2e-6) / $tau))}]
            if {$t > 7.001e-6} {
                set iz [expr {$iz * (1.0 - ($t - 7.001e-6) / $fall)}]
            }
        }
        lappend rows [list $t $iz $pd]
    }
    write_record wake$vin.txt {time iz pd} $rows
}
foreach {case fast slow} {pos_faster 0.2 -0.2 neg_faster -0.2 0.2} {
    write_wake $fast 0.1e-6 [expr {-5e-6 * $fast / 0.2}] 4e-9
    write_wake $slow 0.2e-6 [expr {-7e-6 * $slow / 0.2}] 8e-9
    write_wake 0 0.1e-6 -3e-6 4e-9
    set figures [post wake]
    set expected [dict create wake_us [expr {0.199 + 0.2 * log(200)}] band_excursion_ua 5 \
        edge_charge_pc 0.0792 band_release_zero_ua 1 band_entry_neg_ua 0 charge_release_pos_pc 0]
    dict set expected wake_[expr {$fast > 0 ? "pos" : "neg"}]_us [expr {0.199 + 0.1 * log(200)}]
    dict set expected charge_entry_[expr {$fast > 0 ? "pos" : "neg"}]_pc 0.0468
    set ok 1
    dict for {name value} $expected {
        if {![dict exists $figures $name] || ![near [dict get $figures $name] $value 3e-3]} {
            set ok 0
        }
    }
    check post_wake_$case $ok $figures
}
# a run that does not judge the line writes no vin = 0 record and gives the wake-up alone
file delete [file join $scratch wake0.txt]
set figures [post wake]
check post_wake_without_band [expr {[dict exists $figures wake_us] && [near [dict get $figures wake_us] \
    [expr {0.199 + 0.2 * log(200)}] 3e-3] && ![dict exists $figures band_excursion_ua] \
    && ![dict exists $figures edge_charge_pc]}] $figures
file delete [file join $scratch wake-0.2.txt]
check post_wake_missing_run [expr {[lindex [post wake] 0] eq "failed"}]

file delete -force $scratch

finish
