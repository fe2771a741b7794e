# Trim code from two measured points. 1/Gm is linear in the code, because
# R_sense(code) = R_main + (31 - code) * u.

namespace eval trim {}

proc trim::best_code {code_a gm_a code_b gm_b target {lowest 0} {highest 31}} {
    foreach value [list $code_a $gm_a $code_b $gm_b $target] {
        if {![string is double -strict $value]} {
            error "trim input '$value' is not a number"
        }
    }
    if {$code_a == $code_b} {
        error "the two trim points share code $code_a"
    }
    if {$gm_a <= 0 || $gm_b <= 0 || $target <= 0} {
        error "transconductance must be positive"
    }
    set slope [expr {(1.0 / $gm_b - 1.0 / $gm_a) / ($code_b - $code_a)}]
    if {$slope == 0} {
        error "the two trim points have equal transconductance"
    }
    set exact [expr {$code_a + (1.0 / $target - 1.0 / $gm_a) / $slope}]
    set code [expr {int(round($exact))}]
    return [expr {max($lowest, min($highest, $code))}]
}

# Gm as the slope between two inputs, so that an offset current cancels.
proc trim::slope {vin_low iz_low vin_high iz_high} {
    foreach value [list $vin_low $iz_low $vin_high $iz_high] {
        if {![string is double -strict $value]} {
            error "trim input '$value' is not a number"
        }
    }
    if {$vin_high == $vin_low} {
        error "the two inputs are equal"
    }
    return [expr {($iz_high - $iz_low) / ($vin_high - $vin_low)}]
}
