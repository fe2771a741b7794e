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

proc post_top {} {
    set wave [data top.txt {time iz vin}]
    set time [dict get $wave time]
    set iz [dict get $wave iz]
    set positive [measure::window_mean $time $iz 7e-6 8e-6]
    set negative [measure::window_mean $time $iz 11e-6 12e-6]
    figure gm_us [expr {($positive - $negative) / (2 * $::full_scale_in) * 1e6}]
    figure iz_pd_na [expr {abs([measure::window_mean $time $iz 13.5e-6 14e-6]) * 1e9}]
}

# Phase margin of each loop at codes 0 and 31 and vin of -0.2, 0 and +0.2 V; the
# row takes the least.
proc post_stability {} {
    foreach loop {x zp zn} {
        set least ""
        foreach code {0 31} {
            foreach vin {-0.2 0 0.2} label {neg zero pos} {
                set voltage [data $loop-$code-$vin-v.txt {frequency tv_re tv_im}]
                set current [data $loop-$code-$vin-i.txt {frequency ix_re ix_im}]
                set freqs [dict get $voltage frequency]
                if {$freqs ne [dict get $current frequency]} {
                    error "$loop at code $code, vin $vin: the two runs have different frequencies"
                }
                set gain {}
                foreach tr [dict get $voltage tv_re] ti [dict get $voltage tv_im] \
                        ir [dict get $current ix_re] ii [dict get $current ix_im] {
                    lappend gain [measure::double_injection [list $tr $ti] [list $ir $ii]]
                }
                set margin [measure::phase_margin $freqs $gain]
                figure pm_${loop}_code${code}_${label}_deg $margin
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        figure pm_${loop}_deg $least
    }
}

proc post_dc {} {
    set sweep [data dc.txt {vin iz margin_a1 margin_a2 margin_b1 margin_b2}]
    set parts [measure::inl_parts [dict get $sweep vin] [dict get $sweep iz] $::full_scale_out]
    figure inl_pct [dict get $parts inl]
    figure inl_even_pct [dict get $parts even]
    figure inl_odd_pct [dict get $parts odd]
    figure slope_us [expr {[dict get $parts slope] * 1e6}]
    set least ""
    foreach device {a1 a2 b1 b2} {
        foreach value [dict get $sweep margin_$device] {
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    figure pair_margin_mv [expr {$least * 1e3}]
}

# Iz where V(Z) itself is 0.6 V and 1.2 V, at each sign of full scale
proc post_zout {} {
    set worst 0.0
    foreach vin {0.2 -0.2} label {pos neg} {
        set sweep [data zout$vin-low.txt {iz vz}]
        set low [measure::value_at [dict get $sweep vz] [dict get $sweep iz] 0.6]
        set sweep [data zout$vin-high.txt {iz vz}]
        set high [measure::value_at [dict get $sweep vz] [dict get $sweep iz] 1.2]
        set change [expr {abs($high - $low) * 1e9}]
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

# From the PD pin's falling edge until Iz stays within 0.5% of its final value,
# taken as the mean of the last 0.5 us
proc post_wake {} {
    set worst 0.0
    foreach vin {0.2 -0.2} label {pos neg} {
        set wave [data wake$vin.txt {time iz pd}]
        set time [dict get $wave time]
        set iz [dict get $wave iz]
        set pd [dict get $wave pd]
        set release [measure::crossing $time $pd [expr {[lindex $pd 0] / 2.0}]]
        set end [lindex $time end]
        set final [measure::window_mean $time $iz [expr {$end - 0.5e-6}] $end]
        set settle [measure::settle_time $time $iz $release $final [expr {0.005 * abs($final)}]]
        figure wake_${label}_us [expr {$settle * 1e6}]
        set worst [expr {max($worst, $settle * 1e6)}]
    }
    figure wake_us $worst
}

proc post_supply {} {
    set wave [data supply.txt {time idd iz vz xd_offset gp_gn iq_p iq_n}]
    set time [dict get $wave time]
    foreach {name column from to scale} {
        idd_ua idd 4.5e-6 5.5e-6 1e6
        iq_p_ua iq_p 4.5e-6 5.5e-6 1e6
        iq_n_ua iq_n 4.5e-6 5.5e-6 1e6
        gp_gn_v gp_gn 4.5e-6 5.5e-6 1
        ipd_na idd 14e-6 15.5e-6 1e9
    } {
        figure $name [expr {[measure::window_mean $time [dict get $wave $column] $from $to] * $scale}]
    }

    # the line in power-down, at V(Z) of 0.6 V and 1.2 V, and X against VREF
    set worst 0.0
    foreach {label from to} {low 19e-6 19.9e-6 high 23e-6 23.9e-6} {
        figure vz_pd_${label}_v [measure::window_mean $time [dict get $wave vz] $from $to]
        set current [expr {abs([measure::window_mean $time [dict get $wave iz] $from $to]) * 1e9}]
        figure iz_pd_${label}_na $current
        set worst [expr {max($worst, $current)}]
    }
    figure iz_pd_na $worst
    figure xd_pd_mv [expr {abs([measure::window_mean $time [dict get $wave xd_offset] 14e-6 15.5e-6]) * 1e3}]
}

# Time from the supply reaching 99% (or the PD pin's falling edge) until both
# bias lines stay within 0.5% of their final voltages, about 4% of their current
proc post_startup {} {
    set worst 0.0
    foreach case {ramp_fast ramp_slow release} {
        set wave [data $case.txt {time vdd_node pd tail_bias fold_bias}]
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
    }
    figure start_us $worst
}

if {[info procs post_$bench] eq ""} {
    puts stderr "no figures defined for bench $bench"
    exit 2
}
if {[catch {post_$bench} message]} {
    puts stderr "$bench: $message"
    exit 1
}
