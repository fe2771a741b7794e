# The committed rx_trim schematic and symbol equal what their generator writes now.

cd [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] generated_test.[pid]]
file mkdir [file join $scratch scripts] [file join $scratch xschem]
file copy scripts/gen_rx_trim.tcl [file join $scratch scripts]
exec [info nameofexecutable] [file join $scratch scripts gen_rx_trim.tcl]

set passed 0
set failed 0
foreach name {rx_trim.sch rx_trim.sym} {
    set channel [open xschem/$name]
    set committed [read $channel]
    close $channel
    set channel [open [file join $scratch xschem $name]]
    set fresh [read $channel]
    close $channel
    if {$committed eq $fresh} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name differs from scripts/gen_rx_trim.tcl's output"
    }
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
