# model: the Verilog-A model with this corner's parameters against the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches lib gm_run.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREF SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)
set temperature $::env(SIGNOFF_TEMP)

set codes {0 17 31}
set nominal 17
set line_ends {0.6 1.2}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Figures of one of the deck benches, computed by benches/post.tcl from a record
# written into a folder of its own
proc post {bench subfolder} {
    global root
    set output [exec env SIGNOFF_DIR=$subfolder tclsh [file join $root benches post.tcl] $bench]
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![measure::is_number $value]} {
            error "unreadable line from post.tcl $bench: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# One figure of a deck bench, from a run in a folder of its own under the
# bench's name, with that bench's record read by benches/post.tcl
proc bench_figure {kind dut prelude bench sources control name} {
    global folder nominal temperature
    set subfolder [file join $folder ${bench}_$kind]
    file mkdir $subfolder
    gm_run::run $subfolder $bench $nominal $temperature $dut $prelude $sources $control
    return [dict get [post $bench $subfolder] $name]
}

# vin ramped over +-0.2 V in 2 ms, as the dc bench does it
proc transfer {kind dut prelude} {
    return [bench_figure $kind $dut $prelude dc \
        {"Vpd PD_LEVEL 0 0" "Vvin VIN 0 PWL(0 -0.2 10u -0.2 2.01m 0.2)" "Vterm ZTERM 0 0.9"} \
        {"save i(Vsense) v(VIN)" "tran 10u 2.02m" "let iz = i(Vsense)" "let vin = v(VIN)" "wrdata dc.txt vin iz"} \
        inl_pct]
}

proc response {kind dut prelude} {
    return [bench_figure $kind $dut $prelude ac \
        {"Vpd PD_LEVEL 0 0" "Vvin VIN 0 dc 0 ac 1" "Vterm ZTERM 0 0.9"} \
        {"save i(Vsense)" "ac dec 40 10k 1G" "let gain = abs(i(Vsense))" "wrdata ac.txt gain"} \
        bw_mhz]
}

# Iz at full scale of each sign while the termination ramps V(Z) across the
# line's range, +0.2 V in the first millisecond and -0.2 V in the second. A dc
# sweep costs seconds a point here. The load capacitor's current at the ramp's
# rate is the same at both ends of one ramp, so it drops out of the change.
proc output_change {kind dut prelude} {
    global folder nominal temperature line_ends
    gm_run::run $folder ${kind}_zout $nominal $temperature $dut $prelude \
        {"Vpd PD_LEVEL 0 0" "Vvin VIN 0 PWL(0 0.2 1m 0.2 1.001m -0.2)"
         "Vterm ZTERM 0 PWL(0 0.5 10u 0.5 0.99m 1.3 1.01m 1.3 1.99m 0.5)"} \
        [list "save i(Vsense) v(ZPIN)" "tran 10u 2m" "let iz = i(Vsense)" "let vz = v(ZPIN)" \
            "wrdata ${kind}_zout.txt iz vz"]
    set record [measure::read_columns [file join $folder ${kind}_zout.txt] {time iz vz}]

    lassign $line_ends low high
    set worst 0.0
    foreach {vin window} $measure::line_ramps {
        set change [measure::line_change $record {*}$window $low $high]
        set worst [expr {max($worst, abs($change))}]
    }
    return [expr {$worst * 1e9}]
}

if {[catch {
    set transistors [list [gm_run::transistors] {}]
    set model [gm_run::model $::env(SIGNOFF_CORNER)]

    # transconductance at the ends and middle of the code range
    set worst 0.0
    foreach code $codes {
        foreach kind {transistors model} {
            lassign [set $kind] dut prelude
            set run [gm_run::measure $folder ${kind}_code$code $code $temperature $dut $prelude]
            set gm($kind) [dict get $run gm]
        }
        set error [expr {abs($gm(model) / $gm(transistors) - 1.0) * 100}]
        figure gm_transistors_code${code}_us [expr {$gm(transistors) * 1e6}]
        figure gm_model_code${code}_us [expr {$gm(model) * 1e6}]
        set worst [expr {max($worst, $error)}]
    }

    # the second-order figures, side by side
    foreach kind {transistors model} {
        lassign [set $kind] dut prelude
        set inl($kind) [transfer $kind $dut $prelude]
        set bandwidth($kind) [response $kind $dut $prelude]
        set change($kind) [output_change $kind $dut $prelude]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

foreach kind {transistors model} {
    figure ${kind}_inl_pct $inl($kind)
    figure ${kind}_diz_na $change($kind)
    figure ${kind}_bw_mhz $bandwidth($kind)
}
figure gm_error_pct $worst
