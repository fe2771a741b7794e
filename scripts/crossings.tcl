#!/usr/bin/env tclsh
# Runs the dc, margins, zout, wake and supply benches at the crossings of supply and temperature; writes doc/crossings.md.

cd [file dirname [file dirname [file normalize [info script]]]]
source benches/measure.tcl

set config signoff/chorus_node_schematic.toml
set top build/crossings
set document doc/crossings.md
set parallel 4

# transistor corner and the configuration corner that carries it, res and cap low in both
set processes {ss ss_lowres ff ff_hot}
set supplies {1.62 1.98}
set temperatures {-20 85}

# figures kept from each bench, in the order of the document
set kept {
    dc {inl_pct offset_ua}
    margins {sat_margin_mv}
    zout {diz_na}
    wake {wake_us band_excursion_ua edge_charge_pc}
    supply {idd_ua ipd_na iz_pd_na xd_pd_mv}
}
set order {inl_pct diz_na wake_us band_excursion_ua edge_charge_pc idd_ua ipd_na
    iz_pd_na xd_pd_mv sat_margin_mv offset_ua}

# runs
set runs {}
foreach {process corner} $processes {
    foreach vdd $supplies {
        foreach temp $temperatures {
            set crossing "${process}_${vdd}V_${temp}C"
            foreach bench [dict keys $kept] {
                set out $top/$crossing/$bench
                set command [list signoff sim $config $bench --corner $corner \
                    --at vdd=$vdd --at temp=$temp --samples 0 -j 1 --out $out]
                lappend runs [dict create crossing $crossing process $process vdd $vdd temp $temp \
                    bench $bench out $out log $top/$crossing/$bench.log command $command]
            }
        }
    }
}

# Each run is a pipe, and at most $parallel are open at once.
set waiting $runs
set finished 0
set failures {}
set started [clock seconds]

proc start_next {} {
    if {[llength $::waiting] == 0} {
        return
    }
    set run [lindex $::waiting 0]
    set ::waiting [lrange $::waiting 1 end]
    file mkdir [file dirname [dict get $run log]]
    set log [open [dict get $run log] w]
    set channel [open "|[dict get $run command] 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list run_done $channel $log $run [clock seconds]]
    puts "started: [dict get $run command]"
}

proc run_done {channel log run begun} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    close $log

    # signoff sim also exits 1 when a row is missed, which is a result and not a
    # failed run
    if {$failed} {
        set channel [open [dict get $run log]]
        set output [read $channel]
        close $channel
        set missed [regexp -line {^row \S+, missed } $output]
        set trouble [regexp -nocase {error|fail|void|crash|time-out|timed out} $output]
        if {!$missed || $trouble} {
            lappend ::failures "[dict get $run crossing] [dict get $run bench]: signoff sim failed, see [dict get $run log]"
        }
    }
    puts "done in [expr {[clock seconds] - $begun}] s: [dict get $run crossing] [dict get $run bench]"
    incr ::finished
    start_next
}

for {set slot 0} {$slot < $parallel} {incr slot} {
    start_next
}
while {$finished < [llength $runs]} {
    vwait finished
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# figures from each run's post log; the wake bench runs once for the wake-up and
# once at each line voltage, and every figure kept from it is the worst of them
set values [dict create]
foreach run $runs {
    set bench [dict get $run bench]
    set crossing [dict get $run crossing]
    set logs [glob -nocomplain [dict get $run out]/spec/$bench/*/post.log]
    if {[llength $logs] == 0 || ([llength $logs] > 1 && $bench ne "wake")} {
        lappend failures "$crossing $bench: expected one post.log, found [llength $logs]"
        continue
    }
    set printed [dict create]
    foreach log $logs {
        set channel [open $log]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {![measure::is_number $value]} {
                    lappend failures "$crossing $bench: $name = $value in $log"
                } elseif {![dict exists $printed $name] || $value > [dict get $printed $name]} {
                    dict set printed $name $value
                }
            }
        }
        close $channel
    }
    foreach name [dict get $kept $bench] {
        if {![dict exists $printed $name]} {
            lappend failures "$crossing $bench: no figure $name"
            continue
        }
        dict set values $name $crossing [dict get $printed $name]
    }
}

# The worst is the greatest, except the least saturation margin and the offset
# of greatest magnitude.
proc worst {name figures} {
    set worst ""
    set where ""
    dict for {crossing value} $figures {
        switch -- $name {
            sat_margin_mv {set key [expr {-$value}]}
            offset_ua {set key [expr {abs($value)}]}
            default {set key $value}
        }
        if {$worst eq "" || $key > $worst} {
            set worst $key
            set where $crossing
        }
    }
    return [list [dict get $figures $where] $where]
}

proc crossing_title {crossing} {
    regexp {^(\w+?)_([\d.]+)V_(-?\d+)C$} $crossing -> process vdd temp
    return "$process, $vdd V, $temp °C"
}

# document
set crossings {}
foreach run $runs {
    if {[dict get $run crossing] ni $crossings} {
        lappend crossings [dict get $run crossing]
    }
}
set lines {}
lappend lines "# Crossings of the supply and temperature ranges" ""
lappend lines "The corners of the configuration pair the ends of the supply and temperature ranges\
    (ss_cold at 1.62 V and -20 °C, ff_hot at 1.98 V and 85 °C). Here the dc, margins, zout,\
    wake and supply benches of signoff/chorus_node_schematic.toml run at all four pairings of\
    those ends, once with ss transistors and once with ff transistors. Both use res and cap\
    low, because low resistance raises the bias currents and the full-scale current at the\
    nominal code, which costs the most headroom. The ss runs start from the corner ss_lowres\
    and the ff runs from ff_hot, each moved with --at." ""
lappend lines "Every figure is from the schematic, with no mismatch samples. The worst is the\
    greatest figure, except for sat_margin_mv, where it is the least, and offset_ua, where it\
    is the one of greatest magnitude." ""
lappend lines "This file is generated by `make crossings` (scripts/crossings.tcl), which keeps\
    the runs in $top/. The last generation took [format %.1f $minutes] minutes with\
    $parallel runs at a time." ""

lappend lines "## Figures" ""
set header "| Figure |"
set rule "|---|"
foreach crossing $crossings {
    append header " [crossing_title $crossing] |"
    append rule "---|"
}
append header " Worst | Where |"
append rule "---|---|"
lappend lines $header $rule
foreach name $order {
    set row "| $name |"
    set figures [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    foreach crossing $crossings {
        append row " [expr {[dict exists $figures $crossing] ? [dict get $figures $crossing] : "missing"}] |"
    }
    if {[dict size $figures] > 0} {
        lassign [worst $name $figures] value where
        append row " $value | [crossing_title $where] |"
    } else {
        append row " missing | |"
    }
    lappend lines $row
}
lappend lines ""

if {[llength $failures] > 0} {
    lappend lines "## Failed runs" ""
    foreach failure $failures {
        lappend lines "- $failure"
    }
    lappend lines ""
}

lappend lines "## Commands" "" "Each run was made from the project's root by one of these commands:" "" "```"
foreach run $runs {
    lappend lines [join [dict get $run command] " "]
}
lappend lines "```"

set channel [open $document w]
puts $channel [join $lines "\n"]
close $channel

puts "wrote $document after [format %.1f $minutes] minutes"
if {[llength $failures] > 0} {
    puts stderr [join $failures "\n"]
    exit 1
}
