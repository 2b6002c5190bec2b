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

# Codes from the found code to the best one, the code whose falling
# threshold is nearest the target. thresholds maps code to threshold for the
# found code and its neighbours; a neighbour nearer by no more than
# tolerance may have been found either way.
proc trim_figures::code_error {found thresholds target tolerance} {
    if {![dict exists $thresholds $found]} {
        error "no threshold was measured at the found code $found"
    }
    set distance [expr {abs([dict get $thresholds $found] - $target)}]
    foreach side {-1 1} {
        set neighbour [expr {$found + $side}]
        if {$neighbour < 0 || $neighbour > 31} {
            continue
        }
        if {![dict exists $thresholds $neighbour]} {
            error "no threshold was measured at code $neighbour"
        }
        if {abs([dict get $thresholds $neighbour] - $target) < $distance - $tolerance} {
            return $side
        }
    }
    return 0
}
