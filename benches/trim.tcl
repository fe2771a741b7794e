# trim: two-point trim on the transistors, then the chosen code at 27, -20 and 85 C

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches trim_code.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists ::env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)

# Gm is the slope between the two full-scale inputs, so offset never enters it.
set target_gm 100e-6
set full_scale 0.2
set trim_points {4 28}
set drift_temperatures {-20 85}

# One deck a run: the macro at a code and temperature, vin at -0.2 V and +0.2 V.
proc measure_gm {label code temperature} {
    global root folder full_scale
    set deck [file join $folder $label.sp]
    set channel [open $deck w]
    puts $channel "* trim run $label: code $code, $temperature C
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.param vref=$::env(SIGNOFF_VREF)
.param code=$code
.include $root/benches/lib/drive.spice
.include $root/spice/chorus_node.spice
.param code=$code
.temp $temperature

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Vvin VIN 0 0
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5
Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL bench_macro
Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vsense) v(VIN) v(xbench.vref) v(xbench.xdut.xmacro.xrx.t$code)
dc Vvin -$full_scale $full_scale [expr {2 * $full_scale}]
let iz = i(Vsense)
let vin = v(VIN)
let switch_drop = v(xbench.xdut.xmacro.xrx.t$code) - v(xbench.vref)
wrdata [file join $folder $label.txt] vin iz switch_drop
.endc
.end"
    close $channel

    set log [file join $folder $label.log]
    if {[catch {exec ngspice -b $deck >& $log} message] || [catch {exec grep -qi "error" $log}] == 0} {
        error "ngspice failed on $label, see $log"
    }
    set data [measure::read_columns [file join $folder $label.txt] {vin iz switch_drop}]
    lassign [dict get $data vin] low high
    lassign [dict get $data iz] iz_low iz_high
    if {abs($low + $full_scale) > 1e-9 || abs($high - $full_scale) > 1e-9} {
        error "$label did not sweep to +-$full_scale V"
    }
    return [list [trim::slope $low $iz_low $high $iz_high] [lindex [dict get $data switch_drop] end]]
}

if {[catch {
    set temperature [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27}]
    lassign $trim_points code_a code_b
    set gm_a [lindex [measure_gm point_a $code_a $temperature] 0]
    set gm_b [lindex [measure_gm point_b $code_b $temperature] 0]
    set code [trim::best_code $code_a $gm_a $code_b $gm_b $target_gm]
    lassign [measure_gm chosen $code $temperature] gm drop

    set drift 0.0
    foreach other $drift_temperatures {
        set gm_other [lindex [measure_gm chosen_$other $code $other] 0]
        set drift [expr {max($drift, abs($gm_other / $gm - 1.0) * 100)}]
    }
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "code = $code"
puts [format "gm_us = %.6g" [expr {$gm * 1e6}]]
puts [format "gm_error_pct = %.6g" [expr {abs($gm / $target_gm - 1.0) * 100}]]
puts [format "gm_drift_pct = %.6g" $drift]
puts [format "switch_drop_mv = %.6g" [expr {abs($drop) * 1e3}]]
