# The committed rx_trim schematic and symbol equal what their generator writes now.

cd [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] generated_test.[pid]]
file mkdir [file join $scratch scripts] [file join $scratch xschem]
file copy scripts/gen_rx_trim.tcl [file join $scratch scripts]
exec [info nameofexecutable] [file join $scratch scripts gen_rx_trim.tcl]

source tests/harness.tcl

foreach name {rx_trim.sch rx_trim.sym} {
    set channel [open xschem/$name]
    set committed [read $channel]
    close $channel
    set channel [open [file join $scratch xschem $name]]
    set fresh [read $channel]
    close $channel
    check $name [expr {$committed eq $fresh}] "differs from the output of scripts/gen_rx_trim.tcl"
}
file delete -force $scratch
finish
