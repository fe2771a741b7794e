# Tests for benches/trim_code.tcl, run as: tclsh tests/test_trim_code.tcl

cd [file dirname [file dirname [file normalize [info script]]]]
source benches/trim_code.tcl

source tests/harness.tcl

# Synthetic string with a known best code: Gm = alpha / (R_main + (31 - code) * u)
proc gm_of {code r_main step alpha} {
    return [expr {$alpha / ($r_main + (31 - $code) * $step)}]
}

proc brute_best {r_main step alpha target} {
    set best 0
    set error_best ""
    for {set code 0} {$code < 32} {incr code} {
        set error [expr {abs([gm_of $code $r_main $step $alpha] - $target)}]
        if {$error_best eq "" || $error < $error_best} {
            set best $code
            set error_best $error
        }
    }
    return $best
}

# resistor spreads from res low to res high, and a copy gain below one
foreach {name r_main step alpha} {
    typical 8450 115 1.0
    low 7200 98 1.0
    high 9616 131 0.99
} {
    set expected [brute_best $r_main $step $alpha 100e-6]
    set picked [trim::best_code 4 [gm_of 4 $r_main $step $alpha] 28 [gm_of 28 $r_main $step $alpha] 100e-6]
    check "best_code_$name" [expr {$picked == $expected}] "picked $picked, expected $expected"
    set swapped [trim::best_code 28 [gm_of 28 $r_main $step $alpha] 4 [gm_of 4 $r_main $step $alpha] 100e-6]
    check "best_code_${name}_points_swapped" [expr {$swapped == $expected}] "picked $swapped"
}

# A part with +0.5 uA of offset: the slope between +-0.2 V keeps the right code,
# where one current divided by 0.2 V would read 2.5 uS high and pick low.
set offset 0.5e-6
foreach {name r_main step} {typical 8450 115 low 7200 98 high 9616 131} {
    set expected [brute_best $r_main $step 1.0 100e-6]
    set gms {}
    foreach code {4 28} {
        set gm [gm_of $code $r_main $step 1.0]
        lappend gms [trim::slope -0.2 [expr {-0.2 * $gm + $offset}] 0.2 [expr {0.2 * $gm + $offset}]]
    }
    set picked [trim::best_code 4 [lindex $gms 0] 28 [lindex $gms 1] 100e-6]
    check "offset_ignored_$name" [expr {$picked == $expected}] "picked $picked, expected $expected"
}
set ratio_gm {}
foreach code {4 28} {
    lappend ratio_gm [expr {(0.2 * [gm_of $code 8450 115 1.0] + $offset) / 0.2}]
}
check offset_would_move_ratio [expr {[trim::best_code 4 [lindex $ratio_gm 0] 28 [lindex $ratio_gm 1] 100e-6] != [brute_best 8450 115 1.0 100e-6]}]
check slope_sign [expr {[trim::slope 0.2 20e-6 -0.2 -20e-6] == 1e-4}]
check slope_equal_inputs [fails {trim::slope 0.2 1e-6 0.2 2e-6} "*equal*"]

# ends of the range clamp
check clamp_high [expr {[trim::best_code 4 [gm_of 4 12000 115 1.0] 28 [gm_of 28 12000 115 1.0] 100e-6] == 31}]
check clamp_low [expr {[trim::best_code 4 [gm_of 4 5000 115 1.0] 28 [gm_of 28 5000 115 1.0] 100e-6] == 0}]

# inputs that cannot give a code
check same_code [fails {trim::best_code 4 90e-6 4 95e-6 100e-6} "*share code*"]
check missing_value [fails {trim::best_code 4 "" 28 95e-6 100e-6} "*not a number"]
check garbled_value [fails {trim::best_code 4 9x0e-6 28 95e-6 100e-6} "*not a number"]
check negative_gm [fails {trim::best_code 4 -90e-6 28 95e-6 100e-6} "*positive"]

finish
