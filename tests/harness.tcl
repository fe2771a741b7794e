# Pass and fail counting for the project's Tcl tests

set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name"
        if {$detail ne ""} {
            puts "     $detail"
        }
    }
}

# True when the script raises an error whose message matches the pattern.
proc fails {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
