# Figures of a chorus_node bench from the data its deck wrote, as "name = value"

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/post.tcl BENCH"
    exit 2
}
set bench [lindex $argv 0]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]

proc data {name columns} {
    return [measure::read_columns [file join $::folder $name] $columns]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# full-scale input and output
set full_scale_in 0.2
set full_scale_out 20e-6

# what the line may see around a settled value, and the blanking after each PD edge
set band_margin 2e-6
set blank 20e-9

# PD release and entry on the pin, and the settled Iz over the last 0.5 us before
# entry. An edge starts where the pin leaves its rail by a tenth of the supply,
# because the enables follow the pin before its half-way point and the line
# switch opens from them.
proc pd_edges {time pd iz} {
    set high [lindex $pd 0]
    set release [measure::crossing $time $pd [expr {0.9 * $high}]]
    set fallen [measure::crossing_after $time $pd [expr {0.1 * $high}] $release]
    set entry [measure::crossing_after $time $pd [expr {0.1 * $high}] $fallen]
    return [list $release $entry [measure::window_mean $time $iz [expr {$entry - 0.5e-6}] $entry]]
}

# The line is judged from 20 ns after PD release to the first vin step, against
# the settled value before that step, and from 20 ns after PD entry to the end.
proc post_top {} {
    set wave [data top.txt {time iz vin pd}]
    set time [dict get $wave time]
    set iz [dict get $wave iz]
    set positive [measure::window_mean $time $iz 7e-6 8e-6]
    set negative [measure::window_mean $time $iz 11e-6 12e-6]
    figure gm_us [expr {($positive - $negative) / (2 * $::full_scale_in) * 1e6}]
    figure iz_pd_na [expr {abs([measure::window_mean $time $iz 13.5e-6 14e-6]) * 1e9}]

    lassign [pd_edges $time [dict get $wave pd] $iz] release entry
    set step [measure::crossing_after $time [dict get $wave vin] [expr {$::full_scale_in / 2}] $release]
    set final [measure::window_mean $time $iz [expr {$step - 0.5e-6}] $step]
    lassign [measure::line_band $final $::band_margin] lower upper
    set wake [measure::band_excursion $time $iz [expr {$release + $::blank}] $step $lower $upper]
    lassign [measure::line_band 0.0 $::band_margin] lower upper
    set sleep [measure::band_excursion $time $iz [expr {$entry + $::blank}] [lindex $time end] $lower $upper]
    line_figures $wake $sleep
}

# What the line sees after PD release and after PD entry, in uA
proc line_figures {wake sleep} {
    figure line_release_ua [expr {$wake * 1e6}]
    figure line_entry_ua [expr {$sleep * 1e6}]
    figure line_excursion_ua [expr {max($wake, $sleep) * 1e6}]
}

# Phase margin of one opened loop from its two injection runs
proc loop_margin {stem} {
    set voltage [data $stem-v.txt {frequency tv_re tv_im}]
    set current [data $stem-i.txt {frequency ix_re ix_im}]
    set freqs [dict get $voltage frequency]
    if {$freqs ne [dict get $current frequency]} {
        error "$stem: the two runs have different frequencies"
    }
    set gain {}
    foreach tr [dict get $voltage tv_re] ti [dict get $voltage tv_im] \
            ir [dict get $current ix_re] ii [dict get $current ix_im] {
        lappend gain [measure::double_injection [list $tr $ti] [list $ir $ii]]
    }
    return [measure::phase_margin $freqs $gain]
}

# Phase margin of each loop at codes 0 and 31 and vin of -0.2, 0 and +0.2 V, and of
# the line hold free and on the clamp with the line at 0.6, 0.9 and 1.2 V; each
# row takes the least.
proc post_stability {} {
    foreach loop {x zp zn} {
        set least ""
        foreach code {0 31} {
            foreach vin {-0.2 0 0.2} label {neg zero pos} {
                set margin [loop_margin $loop-$code-$vin]
                figure pm_${loop}_code${code}_${label}_deg $margin
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        figure pm_${loop}_deg $least
    }

    # A state whose operating point leaves the hold without loop gain prints no
    # margin, so the hold's row stays unmeasured while the core's rows stand.
    if {[catch post_hold_stability message]} {
        puts stderr "hold loop: $message"
    }
}

proc post_hold_stability {} {
    set least ""
    foreach state {free clamp} ramp {0 0.8} inputs {{0} {-0.2 0 0.2}} {
        set state_least ""
        foreach line {0.6 0.9 1.2} {
            foreach vin $inputs {
                set label [dict get {-0.2 neg 0 zero 0.2 pos} $vin]
                set margin [loop_margin hold-$ramp-$line-$vin]
                figure pm_hold_${state}_${line}_${label}_deg $margin
                if {$state_least eq "" || $margin < $state_least} {
                    set state_least $margin
                }
            }
        }
        figure pm_hold_${state}_deg $state_least
        if {$least eq "" || $state_least < $least} {
            set least $state_least
        }
    }
    figure pm_hold_deg $least
}

# The transfer is read back from the ramp at the 41 points of a 10 mV sweep.
proc post_dc {} {
    set record [data dc.txt {vin iz}]
    set vin [dict get $record vin]
    set iz [dict get $record iz]
    set points {}
    set currents {}
    for {set step -20} {$step <= 20} {incr step} {
        set point [expr {$step * $::full_scale_in / 20}]
        lappend points $point
        lappend currents [measure::value_at $vin $iz $point]
    }
    set parts [measure::inl_parts $points $currents $::full_scale_out]
    figure inl_pct [dict get $parts inl]
    figure inl_even_pct [dict get $parts even]
    figure inl_odd_pct [dict get $parts odd]
    figure slope_us [expr {[dict get $parts slope] * 1e6}]
    figure offset_ua [expr {[measure::value_at $vin $iz 0.0] * 1e6}]
}

# Saturation margins cover every device that the deck lists, over the whole ramp.
# The copies' quiescent current is read at zero input.
proc post_margins {} {
    set path [file join $::folder margins.txt]
    set devices {}
    foreach name [measure::read_header $path] {
        if {[regexp {^@m\.xbench\.xdut\.xmacro\.(.+)\[vds\]$} $name -> device]} {
            lappend devices $device
        }
    }
    if {[llength $devices] == 0} {
        error "$path holds no device records"
    }
    set columns {vin iz iq_p iq_n}
    foreach device $devices {
        lappend columns "@m.xbench.xdut.xmacro.$device\[vds\]" "@m.xbench.xdut.xmacro.$device\[vdsat\]"
    }
    set record [measure::read_columns $path $columns]
    set vin [dict get $record vin]
    foreach name {iq_p iq_n} {
        figure ${name}_ua [expr {abs([measure::value_at $vin [dict get $record $name] 0.0]) * 1e6}]
    }

    set margins [dict create]
    foreach device $devices label [measure::device_labels $devices] {
        set vds [dict get $record "@m.xbench.xdut.xmacro.$device\[vds\]"]
        set vdsat [dict get $record "@m.xbench.xdut.xmacro.$device\[vdsat\]"]
        dict set margins $label [expr {[measure::saturation_margin $vds $vdsat] * 1e3}]
    }
    set pair {}
    foreach label {ma1 ma2 mb1 mb2} {
        if {![dict exists $margins $label]} {
            error "$path has no record of the pair device $label"
        }
        lappend pair [dict get $margins $label]
    }
    figure pair_margin_mv [tcl::mathfunc::min {*}$pair]
    dict for {label margin} $margins {
        figure sat_${label}_mv $margin
    }
    figure sat_margin_mv [tcl::mathfunc::min {*}[dict values $margins]]
}

# Iz where V(Z) itself is 0.6 V and 1.2 V, at each sign of full scale
proc post_zout {} {
    set record [data zout.txt {time iz vz}]
    set worst 0.0
    foreach {vin window} $measure::line_ramps label {pos neg} {
        set change [expr {abs([measure::line_change $record {*}$window 0.6 1.2]) * 1e9}]
        figure diz_${label}_na $change
        set worst [expr {max($worst, $change)}]
    }
    figure diz_na $worst
}

proc post_ac {} {
    set response [data ac.txt {frequency gain}]
    figure gm_ac_us [expr {[lindex [dict get $response gain] 0] * 1e6}]
    figure bw_mhz [expr {[measure::bandwidth [dict get $response frequency] [dict get $response gain]] / 1e6}]
}

# Wake-up: from the PD pin's falling edge until Iz stays within 0.5% of its final
# value, the mean of the last 0.5 us before PD entry, at either sign of full scale.
# A run that also judges the line (it writes the vin = 0 record) gives Iz outside
# its band from 20 ns after each PD edge on, and the charge outside it within
# those 20 ns, at every vin.
proc post_wake {} {
    set band [file exists [file join $::folder wake0.txt]]
    set inputs [expr {$band ? {0.2 0 -0.2} : {0.2 -0.2}}]
    set worst_wake 0.0
    set worst_band 0.0
    set worst_charge 0.0
    foreach vin $inputs {
        set label [dict get {0.2 pos 0 zero -0.2 neg} $vin]
        set wave [data wake$vin.txt {time iz pd}]
        set time [dict get $wave time]
        set iz [dict get $wave iz]
        set pd [dict get $wave pd]
        lassign [pd_edges $time $pd $iz] release entry final

        if {$label ne "zero"} {
            # The switch between the copies and the line opens while the PD pin
            # is still rising, so the wake record ends 50 ns before the edge.
            set last [lsearch -bisect -real $time [expr {$entry - 50e-9}]]
            set settle [measure::settle_time [lrange $time 0 $last] [lrange $iz 0 $last] \
                $release $final [expr {0.005 * abs($final)}]]
            figure wake_${label}_us [expr {$settle * 1e6}]
            set worst_wake [expr {max($worst_wake, $settle * 1e6)}]
        }
        if {!$band} {
            continue
        }

        set line [measure::line_disturbance $time $iz $release $entry [lindex $time end] \
            $final $::band_margin $::blank]
        foreach edge {release entry} {
            set excursion [expr {[dict get $line band_$edge] * 1e6}]
            set charge [expr {[dict get $line charge_$edge] * 1e12}]
            figure band_${edge}_${label}_ua $excursion
            figure charge_${edge}_${label}_pc $charge
            set worst_band [expr {max($worst_band, $excursion)}]
            set worst_charge [expr {max($worst_charge, $charge)}]
        }
    }
    figure wake_us $worst_wake
    if {$band} {
        figure band_excursion_ua $worst_band
        figure edge_charge_pc $worst_charge
    }
}

proc post_supply {} {
    set wave [data supply.txt {time idd iz vz pd xd_offset gp_gn vzi}]
    set time [dict get $wave time]
    foreach {name column from to scale} {
        idd_ua idd 4.5e-6 5.5e-6 1e6
        gp_gn_v gp_gn 4.5e-6 5.5e-6 1
        ipd_na idd 14e-6 15.5e-6 1e9
    } {
        figure $name [expr {[measure::window_mean $time [dict get $wave $column] $from $to] * $scale}]
    }

    # the line and the copies' node ZI in power-down, at V(Z) of 0.9, 0.6 and 1.2 V,
    # and X against VREF
    figure zi_pd_v [measure::window_mean $time [dict get $wave vzi] 14e-6 15.5e-6]
    set worst 0.0
    foreach {label from to} {low 19e-6 19.9e-6 high 23e-6 23.9e-6} {
        figure vz_pd_${label}_v [measure::window_mean $time [dict get $wave vz] $from $to]
        figure zi_pd_${label}_v [measure::window_mean $time [dict get $wave vzi] $from $to]
        set current [expr {abs([measure::window_mean $time [dict get $wave iz] $from $to]) * 1e9}]
        figure iz_pd_${label}_na $current
        set worst [expr {max($worst, $current)}]
    }
    figure iz_pd_na $worst
    figure xd_pd_mv [expr {abs([measure::window_mean $time [dict get $wave xd_offset] 14e-6 15.5e-6]) * 1e3}]

    # the line from PD release, and from PD entry until the termination moves at 16 us
    set iz [dict get $wave iz]
    set pd [dict get $wave pd]
    lassign [pd_edges $time $pd $iz] release entry final
    set line [measure::line_disturbance $time $iz $release $entry 16e-6 $final $::band_margin $::blank]
    line_figures [dict get $line band_release] [dict get $line band_entry]
}

# Time from the supply reaching 99% (or the PD pin's falling edge) until both
# bias lines stay within 0.5% of their final voltages, about 4% of their current.
# The line is judged against its own final value from the supply's half-way point
# on (or from 20 ns after the PD edge). The first half of a ramp is left out:
# while the supply is below the line, the line feeds the macro's supply through
# the P-side devices at Z, which is power sequencing and not a wake-up.
proc post_startup {} {
    set worst 0.0
    set worst_line 0.0
    foreach case {ramp_fast ramp_slow release} {
        set wave [data $case.txt {time vdd_node pd tail_bias fold_bias iz}]
        set time [dict get $wave time]
        set supply [dict get $wave vdd_node]
        if {$case eq "release"} {
            set pd [dict get $wave pd]
            set event [measure::crossing $time $pd [expr {[lindex $pd 0] / 2.0}]]
        } else {
            set event [measure::crossing $time $supply [expr {0.99 * [lindex $supply end]}]]
        }
        set end [lindex $time end]
        set settle 0.0
        foreach line {tail_bias fold_bias} {
            set values [dict get $wave $line]
            set final [measure::window_mean $time $values [expr {$end - 0.5e-6}] $end]
            set settle [expr {max($settle, [measure::settle_time $time $values $event $final [expr {0.005 * $final}]])}]
        }
        figure start_${case}_us [expr {$settle * 1e6}]
        set worst [expr {max($worst, $settle * 1e6)}]

        if {$case eq "release"} {
            set from [expr {$event + $::blank}]
        } else {
            set from [measure::crossing $time $supply [expr {0.5 * [lindex $supply end]}]]
        }
        set iz [dict get $wave iz]
        set final [measure::window_mean $time $iz [expr {$end - 0.5e-6}] $end]
        lassign [measure::line_band $final $::band_margin] lower upper
        set excursion [expr {[measure::band_excursion $time $iz $from $end $lower $upper] * 1e6}]
        figure line_${case}_ua $excursion
        set worst_line [expr {max($worst_line, $excursion)}]
    }
    figure start_us $worst
    figure line_excursion_ua $worst_line
    post_hold_start
}

# The line hold after PD release: the time until H stays within 1 mV of the value
# it holds when the clamp hands ZI to it, and how long before that hand-over it
# settled.
proc post_hold_start {} {
    set wave [data hold.txt {time pd hnode pnode}]
    set time [dict get $wave time]
    set pd [dict get $wave pd]
    set clamp [dict get $wave pnode]
    set release [measure::crossing $time $pd [expr {[lindex $pd 0] / 2.0}]]
    set handover [measure::crossing_after $time $clamp [expr {[tcl::mathfunc::max {*}$clamp] / 2.0}] $release]
    set last [expr {[lsearch -bisect -real $time [expr {$handover - 2e-9}]]}]
    set before [lrange $time 0 $last]
    set hold [lrange [dict get $wave hnode] 0 $last]
    set settle [measure::settle_time $before $hold $release [lindex $hold end] 1e-3]
    figure hold_settle_us [expr {$settle * 1e6}]
    figure hold_lead_us [expr {($handover - $release - $settle) * 1e6}]
}

if {[info procs post_$bench] eq ""} {
    puts stderr "no figures defined for bench $bench"
    exit 2
}
if {[catch {post_$bench} message]} {
    puts stderr "$bench: $message"
    exit 1
}
