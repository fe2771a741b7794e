#!/usr/bin/env tclsh
# Datasheet plots from the benches: "run" makes the runs in build/plots, "draw" writes doc/*.png with gnuplot.

cd [file dirname [file dirname [file normalize [info script]]]]
source scripts/plot_data.tcl
source benches/lib/gm_run.tcl

set top build/plots
set extracted $top/extracted
set corners {tt ss_cold ff_hot ss_lowres}
set colours {tt #1f5fbf ss_cold #2a9d3a ff_hot #d0342c ss_lowres #8a5ac2}
set full_scale_in 0.2
set full_scale_out 20e-6

set benches {dc ac zout wake}
set extracted_command [list signoff sim signoff/chorus_node.toml {*}$benches \
    --corner [join $corners ,] --samples 0 -j 2 --out $extracted]
set extracted_source "ddcc_core extracted from its layout, the other blocks on their schematics, code 17"

# Long sweeps run on the Verilog-A model at 1.8 V, the trim rows' supply. The
# kit is only there for the inverters that drive the logic pins.
set model_top $top/model
set model_supply 1.8
set kit_sections {tt tt ss_cold ss ff_hot ff ss_lowres ss}
set codes {}
for {set code 0} {$code <= 31} {incr code} {
    lappend codes $code
}
set temperatures {27}
for {set celsius -20} {$celsius <= 85} {incr celsius 5} {
    lappend temperatures $celsius
}
set temperatures [lsort -integer $temperatures]
set trim_codes {4 28}

# signoff sim exits 1 when a row is missed, which is a result and not a failed
# run; anything else that looks like trouble stops the plots.
proc run_signoff {command log} {
    file mkdir [file dirname $log]
    puts "running: $command"
    set failed [catch {exec {*}$command >& $log}]
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$failed} {
        set missed [regexp -line {^row \S+, missed } $output]
        set trouble [regexp -nocase {error|fail|void|crash|time-out|timed out} $output]
        if {!$missed || $trouble} {
            error "signoff sim failed, see $log"
        }
    }
}

# gm_run builds the same bench around the model as the model bench does, and
# takes the kit and the cells from signoff's variables. Here they point at a
# header of our own with the kit's process section for the drivers.
proc model_deck {corner label code sources control} {
    set folder [file normalize [file join $::model_top $corner]]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* kit for the logic drivers at $corner
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $::kit_sections $corner]
.param vdd=$::model_supply"
    close $channel
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set ::env(SIGNOFF_VREF) 1.0

    lassign [gm_run::model $corner] dut prelude
    puts "running: ngspice on [file join $folder $label.sp]"
    gm_run::run $folder $label $code 27 $dut $prelude $sources $control
}

# one two-point dc run for each value of a control variable
proc model_loop {variable values set_line prefix} {
    return [list "foreach $variable $values" {*}$set_line \
        "  dc Vvin -0.2 0.2 0.4" "  let iz = i(Vsense)" "  let vin = v(VIN)" \
        "  wrdata $prefix{\$$variable}.txt vin iz" "end"]
}

proc model_gm {corner name} {
    set record [measure::read_columns [file join $::model_top $corner $name.txt] {vin iz}]
    return [plots::slope [dict get $record vin] [dict get $record iz] $::full_scale_in]
}

# every code at 27 C, then the code that the production trim picks from the
# model's codes 4 and 28, held over temperature
proc run_model {corner} {
    file delete -force [file join $::model_top $corner]
    set sources {"Vpd PD_LEVEL 0 0" "Vvin VIN 0 0" "Vterm ZTERM 0 0.9"}
    model_deck $corner codes 17 $sources \
        [model_loop code $::codes {"  alterparam code=$code" "  reset"} code]

    set measured [file join $::model_top $corner trim_measured.txt]
    set channel [open $measured w]
    puts $channel "# code  vin_V  iz_uA, from the model's code sweep at $corner, 27 C"
    foreach code $::trim_codes {
        set record [measure::read_columns [file join $::model_top $corner code$code.txt] {vin iz}]
        foreach vin [dict get $record vin] iz [dict get $record iz] {
            puts $channel [format "%d %+.1f %.6f" $code $vin [expr {$iz * 1e6}]]
        }
    }
    close $channel
    set output [exec tclsh trim/chorus_trim.tcl $measured]
    set channel [open [file join $::model_top $corner trim.txt] w]
    puts $channel $output
    close $channel
    set held [plots::trim_code $output]

    model_deck $corner held $held $sources \
        [model_loop celsius $::temperatures {"  option temp=$celsius"} temperature]
    set at_27 [model_gm $corner temperature27]
    set swept [model_gm $corner code$held]
    if {abs($at_27 / $swept - 1.0) > 1e-6} {
        error "$corner: Gm at code $held and 27 C differs between the two decks"
    }
}

proc run {parts} {
    if {"extracted" in $parts} {
        run_signoff $::extracted_command $::top/extracted.log
    }
    if {"model" in $parts} {
        foreach corner $::corners {
            run_model $corner
        }
    }
}

# gnuplot
proc gnuplot {name title caption xlabel ylabel series {settings {}}} {
    set script [file join $::top $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font 'sans,9'
set termoption noenhanced
set output 'doc/$name.png'
set title [quoted $title]
set xlabel [quoted $xlabel]
set ylabel [quoted $ylabel]
set grid
set key top left
set bmargin 6
set label 1 [quoted [lindex $caption 0]] at screen 0.01, screen 0.05 font 'sans,7'
set label 2 [quoted [lindex $caption 1]] at screen 0.01, screen 0.02 font 'sans,7'
$settings"
    set plots {}
    foreach item $series {
        lassign $item path label style
        lappend plots "[quoted $path] using 1:2 $style title [quoted $label]"
    }
    puts $channel "plot [join $plots ", \\\n    "]"
    close $channel
    file delete doc/$name.png
    exec gnuplot $script
    if {![file exists doc/$name.png] || [file size doc/$name.png] == 0} {
        error "gnuplot wrote no doc/$name.png"
    }
    puts "wrote doc/$name.png"
}

proc extracted_caption {} {
    return [list $::extracted_source [join $::extracted_command]]
}

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc lines {corner {kind lines}} {
    return "with $kind lw 1.5 lc rgb '[dict get $::colours $corner]'"
}

proc data_file {name} {
    file mkdir [file join $::top data]
    return [file join $::top data $name.dat]
}

# dc: Iz and INL against vin
proc draw_dc {} {
    set transfer {}
    set inl {}
    foreach corner $::corners {
        set record [plots::record $::extracted dc $corner dc.txt {vin iz}]
        set vin [dict get $record vin]
        set iz [dict get $record iz]
        set pairs {}
        foreach v $vin i $iz {
            lappend pairs [list $v $i]
        }
        plots::write_curves [data_file dc-iz-$corner] [list $pairs] 1 1e6
        lappend transfer [list [data_file dc-iz-$corner] $corner [lines $corner]]
        set curve [plots::inl_curve $vin $iz $::full_scale_in $::full_scale_out]
        plots::write_curves [data_file dc-inl-$corner] [list $curve]
        lappend inl [list [data_file dc-inl-$corner] $corner "[lines $corner linespoints] pt 7 ps 0.5"]
    }
    set caption [extracted_caption]
    gnuplot iz_vin "Iz against vin" $caption "vin (V)" "Iz (uA)" $transfer
    gnuplot inl "INL against vin, deviation from the least-squares line" $caption \
        "vin (V)" "INL (% of 20 uA)" $inl
}

# ac: |Iz/vin| into the Z load
proc draw_ac {} {
    set series {}
    foreach corner $::corners {
        set record [plots::record $::extracted ac $corner ac.txt {frequency gain}]
        set pairs {}
        foreach f [dict get $record frequency] g [dict get $record gain] {
            lappend pairs [list $f $g]
        }
        plots::write_curves [data_file ac-$corner] [list $pairs] 1 1e6
        lappend series [list [data_file ac-$corner] $corner [lines $corner]]
    }
    gnuplot ac "|Iz/vin| into 2 pF and 1 kOhm" \
        [extracted_caption] "frequency (Hz)" "|Iz/vin| (uS)" $series \
        "set logscale xy\nset format x '%.0s%c'\nset key bottom left"
}

# zout: change of Iz at full scale as the termination moves V(Z)
proc draw_zout {} {
    set series {}
    foreach corner $::corners {
        set ramps [plots::record $::extracted zout $corner zout.txt {time vz iz}]
        foreach {vin window} $measure::line_ramps style {"" "dt 2"} {
            set ramp [measure::inside $ramps {*}$window]
            set name zout-$corner-$vin
            plots::write_curves [data_file $name] \
                [plots::change_from 0.6 [list [list [dict get $ramp vz] [dict get $ramp iz]]]] 1 1e9
            lappend series [list [data_file $name] "$corner, vin $vin V" "[lines $corner] $style"]
        }
    }
    gnuplot zout "Change of Iz from its value at V(Z) = 0.6 V, vin = +-0.2 V" \
        [extracted_caption] "V(Z) (V)" "change of Iz (nA)" $series \
        "set key bottom left font 'sans,8'\nset xrange \[0.55:1.25\]"
}

# wake: Iz on the pin from PD release
proc draw_wake {} {
    set series {}
    foreach corner $::corners {
        foreach vin {0.2 0 -0.2} style {"" "dt 2" "dt 3"} {
            set record [plots::record $::extracted wake ${corner}_band_1_vterm_0.9 wake$vin.txt {time iz pd}]
            set time [dict get $record time]
            set release [plots::release $time [dict get $record pd]]
            set curve [plots::around $time [dict get $record iz] $release 0.2e-6 3e-6]
            set name wake-$corner-$vin
            plots::write_curves [data_file $name] [list $curve] 1e6 1e6
            lappend series [list [data_file $name] "$corner, vin $vin V" "[lines $corner] $style"]
        }
    }
    gnuplot wake "Iz on the Z pin from PD release, line at 0.9 V (y axis clipped at +-40 uA)" \
        [extracted_caption] \
        "time from PD release (us)" "Iz (uA)" $series \
        "set key outside right font 'sans,8'\nset yrange \[-40:40\]\nset xrange \[-0.2:3\]"
}

# Gm of the model against the code at 27 C
proc draw_code {} {
    set series {}
    foreach corner $::corners {
        set curve {}
        foreach code $::codes {
            lappend curve [list $code [model_gm $corner code$code]]
        }
        plots::write_curves [data_file code-$corner] [list $curve] 1 1e6
        lappend series [list [data_file code-$corner] $corner "[lines $corner linespoints] pt 7 ps 0.5"]
    }
    gnuplot gm_code "Gm against the trim code, 27 C" \
        [list "Verilog-A model (model/chorus_node.va, model/CORNER.inc), 1.8 V, 27 C" \
            "tclsh scripts/plots.tcl run model: ngspice on build/plots/model/CORNER/codes.sp"] \
        "code" "Gm (uS)" $series \
        "set xrange \[0:31\]\nset arrow from graph 0, first 100 to graph 1, first 100 nohead dt 3"
}

# Gm of the model over temperature, at the code trimmed at 27 C
proc draw_temperature {} {
    set series {}
    foreach corner $::corners {
        set channel [open [file join $::model_top $corner trim.txt]]
        set held [plots::trim_code [read $channel]]
        close $channel
        set curve {}
        foreach celsius $::temperatures {
            lappend curve [list $celsius [model_gm $corner temperature$celsius]]
        }
        plots::write_curves [data_file temperature-$corner] [list $curve] 1 1e6
        lappend series [list [data_file temperature-$corner] "$corner, code $held" \
            "[lines $corner linespoints] pt 7 ps 0.5"]
    }
    gnuplot gm_temperature "Gm against temperature, code trimmed at 27 C held" \
        [list "Verilog-A model (model/chorus_node.va, model/CORNER.inc), 1.8 V, code by trim/chorus_trim.tcl from codes 4 and 28" \
            "tclsh scripts/plots.tcl run model: ngspice on build/plots/model/CORNER/held.sp"] \
        "temperature (C)" "Gm (uS)" $series \
        "set xrange \[-20:85\]\nset key top right"
}

set action [lindex $argv 0]
if {[catch {
    switch -- $action {
        run {
            set parts [lrange $argv 1 end]
            if {[llength $parts] == 0} {
                set parts {extracted model}
            }
            run $parts
        }
        draw {
            set plots [lrange $argv 1 end]
            if {[llength $plots] == 0} {
                set plots {dc ac zout wake code temperature}
            }
            foreach plot $plots {
                draw_$plot
            }
        }
        default {
            error "usage: tclsh scripts/plots.tcl run \[extracted model\] | draw \[dc ac zout wake code temperature\]"
        }
    }
} message]} {
    puts stderr "plots: $message"
    exit 1
}
