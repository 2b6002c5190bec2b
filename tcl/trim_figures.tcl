namespace eval trim_figures {}

# Room left at the nearer end of the trim range, in mV: how far the target
# lies inside the thresholds of code 0 and code 31 of the same sample.
# Offset moves every code together, so the span alone says nothing.
proc trim_figures::spare_mv {vth_code0 vth_code31 target} {
    if {$vth_code0 >= $vth_code31} {
        error "the threshold of code 0 ($vth_code0) is at or above that of code 31 ($vth_code31)"
    }
    return [expr {1000.0 * min($target - $vth_code0, $vth_code31 - $target)}]
}

# Codes between the found code and the best one, the largest code whose
# falling threshold is at or below the target. thresholds maps code to
# threshold for the found code and its neighbours; a threshold within
# tolerance of the target may fall either way.
proc trim_figures::code_error {found thresholds target tolerance} {
    if {![dict exists $thresholds $found]} {
        error "no threshold was measured at the found code $found"
    }
    if {[dict get $thresholds $found] > $target + $tolerance} {
        return -1
    }
    set above [expr {$found + 1}]
    if {[dict exists $thresholds $above] && [dict get $thresholds $above] < $target - $tolerance} {
        return 1
    }
    if {$above <= 31 && ![dict exists $thresholds $above]} {
        error "no threshold was measured at code $above"
    }
    return 0
}
