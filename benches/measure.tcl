# Waveform measurements for the chorus_node benches

namespace eval measure {}

# A finite number. Tcl's double check also takes NaN and Inf, which compare
# false against every limit.
proc measure::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of numbers. Any doubt is an error.
proc measure::read_columns {path names} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[lsearch -exact $header $name] < 0} {
            error "$path has no column $name (has: $header)"
        }
    }
    set columns [dict create]
    foreach name $header {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path row $row has [llength $fields] fields, expected [llength $header]"
        }
        foreach name $header value $fields {
            if {![is_number $value]} {
                error "$path row $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        incr row
    }
    set result [dict create]
    foreach name $names {
        dict set result $name [dict get $columns $name]
    }
    return $result
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Least-squares line through (x, y); returns {slope intercept}.
proc measure::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "line fit needs two equal lists of at least two points"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        error "line fit over a single x value"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Integral nonlinearity of y(x) against its least-squares line, in percent of
# full_scale, with its even and odd parts. The sweep must be symmetric about zero.
proc measure::inl_parts {xs ys full_scale} {
    lassign [line_fit $xs $ys] slope intercept
    set count [llength $xs]
    for {set i 0} {$i < $count} {incr i} {
        set mirror [lindex $xs end-$i]
        if {abs([lindex $xs $i] + $mirror) > 1e-6 * (abs($mirror) + 1e-3)} {
            error "sweep is not symmetric about zero at point $i"
        }
    }
    set deviation {}
    foreach x $xs y $ys {
        lappend deviation [expr {$y - ($intercept + $slope * $x)}]
    }
    set whole 0.0
    set even 0.0
    set odd 0.0
    for {set i 0} {$i < $count} {incr i} {
        set here [lindex $deviation $i]
        set there [lindex $deviation end-$i]
        set whole [expr {max($whole, abs($here))}]
        set even [expr {max($even, abs(($here + $there) / 2.0))}]
        set odd [expr {max($odd, abs(($here - $there) / 2.0))}]
    }
    set scale [expr {100.0 / $full_scale}]
    return [dict create inl [expr {$whole * $scale}] even [expr {$even * $scale}] \
        odd [expr {$odd * $scale}] slope $slope]
}

# y at a given x, interpolated along the first segment that brackets it.
proc measure::value_at {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($x0 - $x) * ($x1 - $x) <= 0 && $x0 != $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "x = $x lies outside the data"
}

# The rows of a record (a dict of columns, one of them time) inside [from, to]
proc measure::inside {record from to} {
    set ts [dict get $record time]
    if {$from >= $to || $from < [lindex $ts 0] || $to > [lindex $ts end]} {
        error "window $from to $to lies outside the data"
    }
    set first [lsearch -bisect -real $ts $from]
    if {[lindex $ts $first] < $from} {
        incr first
    }
    set last [lsearch -bisect -real $ts $to]
    set window {}
    dict for {name column} $record {
        dict set window $name [lrange $column $first $last]
    }
    return $window
}

# The zout bench's ramps of the termination, as vin and the window of each: the
# line rises at +0.2 V and falls at -0.2 V
set measure::line_ramps {0.2 {10e-6 0.99e-3} -0.2 {1.01e-3 1.99e-3}}

# Change of Iz between two line voltages, inside [from, to] of a record (time, iz,
# vz) in which the termination ramps V(Z) across both
proc measure::line_change {record from to low high} {
    set window [inside $record $from $to]
    set vz [dict get $window vz]
    set iz [dict get $window iz]
    return [expr {[value_at $vz $iz $high] - [value_at $vz $iz $low]}]
}

# Pieces of a piecewise-linear record inside [from, to], as {ya yb width} each.
proc measure::clip {ts ys from to} {
    if {$from >= $to || $from < [lindex $ts 0] || $to > [lindex $ts end]} {
        error "window $from to $to lies outside the data"
    }
    set pieces {}
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} {
            continue
        }
        lappend pieces [list [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}] \
            [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}] [expr {$b - $a}]]
    }
    return $pieces
}

# Mean of y over [from, to] by the trapezoid rule.
proc measure::window_mean {ts ys from to} {
    set area 0.0
    foreach piece [clip $ts $ys $from $to] {
        lassign $piece ya yb width
        set area [expr {$area + ($ya + $yb) / 2.0 * $width}]
    }
    return [expr {$area / ($to - $from)}]
}

# Time from start until y last leaves final +- band. The record must end inside
# the band, so a waveform that never settles is an error, not a long time.
proc measure::settle_time {ts ys start final band} {
    if {abs([lindex $ys end] - $final) > $band} {
        error "the record ends outside the settling band"
    }
    set last $start
    foreach t $ts y $ys {
        if {$t >= $start && abs($y - $final) > $band} {
            set last $t
        }
    }
    return [expr {$last - $start}]
}

# -3 dB frequency of a magnitude response, against its value at the first point.
proc measure::bandwidth {freqs magnitudes} {
    set level [expr {[lindex $magnitudes 0] / sqrt(2.0)}]
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            m0 [lrange $magnitudes 0 end-1] m1 [lrange $magnitudes 1 end] {
        if {$m0 >= $level && $m1 < $level} {
            set fraction [expr {(log($m0) - log($level)) / (log($m0) - log($m1))}]
            return [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        }
    }
    error "the response never falls 3 dB below its first point"
}

# complex helpers on {re im}
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Loop gain by double injection at a break between a driver node and a load node.
# Voltage run: tv = -v(driver)/v(load). Current run (1 A into the driver node):
# ix is the current from the break into the load side. Both are complex {re im}.
proc measure::double_injection {tv ix} {
    set ti [cdiv [list [expr {1.0 - [lindex $ix 0]}] [expr {-[lindex $ix 1]}]] $ix]
    lassign [cmul $tv $ti] pr pi
    set numerator [list [expr {$pr - 1.0}] $pi]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
        [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    return [cdiv $numerator $denominator]
}

# Phase margin in degrees at the first unity-gain crossing of a loop gain
# given as lists of frequencies and complex values.
proc measure::phase_margin {freqs loop} {
    set magnitudes {}
    set phases {}
    set unwrapped 0.0
    set previous ""
    foreach value $loop {
        lassign $value re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $previous < -180} {set phase [expr {$phase + 360}]}
        }
        set previous $phase
        lappend phases $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "the loop gain is below unity at the first frequency"
    }
    foreach m0 [lrange $magnitudes 0 end-1] m1 [lrange $magnitudes 1 end] \
            p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [expr {180.0 + $phase}]
        }
    }
    error "the loop gain never falls to unity"
}

# First time y crosses level, in either direction, interpolated.
proc measure::crossing {ts ys level} {
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            return [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
        }
    }
    error "the waveform never crosses $level"
}

# Column names of a wrdata file, in the order written.
proc measure::read_header {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    set header [regexp -all -inline {\S+} $first]
    if {[llength $header] == 0} {
        error "$path has no header"
    }
    return $header
}

# First time after from at which y crosses level, in either direction.
proc measure::crossing_after {ts ys level from} {
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$t1 <= $from} {
            continue
        }
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            set t [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
            if {$t > $from} {
                return $t
            }
        }
    }
    error "the waveform never crosses $level after $from"
}

# Short names for devices given as ngspice instance paths such as
# xcore.xmirp.xmzp.msky130_fd_pr__pfet_01v8_lvt: the device's own name without
# its x (mzp), with its block in front where two blocks use the same name (rgcp_m1).
proc measure::device_labels {paths} {
    set names {}
    set blocks {}
    foreach path $paths {
        set parts [split $path .]
        if {[llength $parts] < 3} {
            error "device path $path has no block and device"
        }
        lappend names [regsub {^x} [lindex $parts end-1] ""]
        lappend blocks [regsub {^x} [lindex $parts end-2] ""]
    }
    set labels {}
    foreach name $names block $blocks path $paths {
        set label [expr {[llength [lsearch -all -exact $names $name]] > 1 ? "${block}_$name" : $name}]
        if {$label in $labels} {
            error "device path $path repeats another"
        }
        lappend labels $label
    }
    return $labels
}

# Least |vds| - |vdsat| over a record. ngspice may give a PMOS either sign, so
# magnitudes are compared.
proc measure::saturation_margin {vds vdsat} {
    if {[llength $vds] == 0 || [llength $vds] != [llength $vdsat]} {
        error "saturation margin needs equal, non-empty vds and vdsat records"
    }
    set least ""
    foreach drain $vds knee $vdsat {
        set margin [expr {abs($drain) - abs($knee)}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# Band that the line may see around a settled value: from min(0, final) - margin
# to max(0, final) + margin.
proc measure::line_band {final margin} {
    return [list [expr {min(0.0, $final) - $margin}] [expr {max(0.0, $final) + $margin}]]
}

# y linearly interpolated at t inside the record
proc measure::sample_at {ts ys t} {
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
        error "time $t lies outside the data"
    }
    return [value_at $ts $ys $t]
}

# Worst distance of y outside [lower, upper] over [from, to], 0 when y stays inside.
proc measure::band_excursion {ts ys from to lower upper} {
    if {$from >= $to || $from < [lindex $ts 0] || $to > [lindex $ts end]} {
        error "window $from to $to lies outside the data"
    }
    set values [list [sample_at $ts $ys $from] [sample_at $ts $ys $to]]
    foreach t $ts y $ys {
        if {$t > $from && $t < $to} {
            lappend values $y
        }
    }
    set worst 0.0
    foreach y $values {
        if {$y > $upper} {
            set worst [expr {max($worst, $y - $upper)}]
        } elseif {$y < $lower} {
            set worst [expr {max($worst, $lower - $y)}]
        }
    }
    return $worst
}

# Integral over [from, to] of the distance of y outside [lower, upper], exact for
# a piecewise-linear record.
proc measure::charge_outside {ts ys from to lower upper} {
    set total 0.0
    foreach piece [clip $ts $ys $from $to] {
        lassign $piece ya yb width
        set total [expr {$total + [excess_area $ya $yb $width $upper] \
            + [excess_area [expr {-$ya}] [expr {-$yb}] $width [expr {-$lower}]]}]
    }
    return $total
}

# Area above level of a straight segment from ya to yb over a width
proc measure::excess_area {ya yb width level} {
    set ea [expr {$ya - $level}]
    set eb [expr {$yb - $level}]
    if {$ea <= 0 && $eb <= 0} {
        return 0.0
    }
    if {$ea >= 0 && $eb >= 0} {
        return [expr {($ea + $eb) / 2.0 * $width}]
    }
    set high [expr {max($ea, $eb)}]
    return [expr {$high * $high / (2.0 * abs($eb - $ea)) * $width}]
}

# What the line sees around the two PD edges of a record: the worst excursion
# outside the band from blank after each edge on (to the next edge, then to end),
# and the charge outside it within blank of each edge. The band follows final
# while active and 0 after entry.
proc measure::line_disturbance {ts iz release entry end final margin blank} {
    if {$entry <= $release + $blank || $end <= $entry + $blank} {
        error "PD edges at $release and $entry leave no span to judge before $end"
    }
    lassign [line_band $final $margin] lower upper
    lassign [line_band 0.0 $margin] low_off high_off
    return [dict create \
        band_release [band_excursion $ts $iz [expr {$release + $blank}] $entry $lower $upper] \
        charge_release [charge_outside $ts $iz $release [expr {$release + $blank}] $lower $upper] \
        band_entry [band_excursion $ts $iz [expr {$entry + $blank}] $end $low_off $high_off] \
        charge_entry [charge_outside $ts $iz $entry [expr {$entry + $blank}] $low_off $high_off]]
}
