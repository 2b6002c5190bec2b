package require Tcl 8.6

namespace eval release {
    # reset must be held from this supply on, and each edge is judged above it
    variable watched_from 0.9
}

# Rising and falling crossings of half the supply by a share, interpolated
# linearly, over the points where the supply is at or above the watched
# level. Returns a list of {time edge} pairs in order.
proc release::edges {times supply share} {
    variable watched_from
    set edges {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set previous [expr {$index - 1}]
        if {[lindex $supply $previous] < $watched_from || [lindex $supply $index] < $watched_from} {
            continue
        }
        set y0 [expr {[lindex $share $previous] - 0.5}]
        set y1 [expr {[lindex $share $index] - 0.5}]
        if {$y0 < 0 && $y1 >= 0} {
            set edge rise
        } elseif {$y0 >= 0 && $y1 < 0} {
            set edge fall
        } else {
            continue
        }
        set t0 [lindex $times $previous]
        set t1 [lindex $times $index]
        lappend edges [list [expr {$t0 + ($t1 - $t0) * $y0 / ($y0 - $y1)}] $edge]
    }
    return $edges
}

# Rising trip and release of reset in one power-up record:
# rst_n must be held when the supply reaches the watched level, rise through
# half the supply exactly once above it and stay released to the end, and
# vdd_ok must be high at the release and never fall after the trip. The trip
# is the last rise of vdd_ok before the release. ok and rst are shares of the
# supply.
proc release::moments {times supply ok rst} {
    variable watched_from
    if {[llength $times] < 2 || [llength $supply] != [llength $times]
            || [llength $ok] != [llength $times] || [llength $rst] != [llength $times]} {
        error "the record needs equal vectors of two points or more"
    }
    set first [lsearch -exact [lmap level $supply {expr {$level >= $watched_from ? 1 : 0}}] 1]
    if {$first < 0} {
        error "the supply never reaches $watched_from V"
    }
    if {[lindex $rst $first] >= 0.5} {
        error "reset is not held when the supply reaches $watched_from V"
    }

    set rises {}
    foreach edge [edges $times $supply $rst] {
        lassign $edge moment kind
        if {$kind eq "rise"} {
            lappend rises $moment
        }
    }
    if {[llength $rises] == 0} {
        error "reset is never released"
    }
    if {[llength $rises] > 1} {
        error "reset is released [llength $rises] times, at [join [lmap moment $rises {format %.3f [expr {$moment * 1e6}]}] {, }] us"
    }
    if {[lindex $rst end] < 0.5} {
        error "reset is asserted again after its release and held to the end"
    }
    set released [lindex $rises 0]

    set tripped {}
    foreach edge [edges $times $supply $ok] {
        lassign $edge moment kind
        if {$kind eq "rise" && $moment <= $released} {
            set tripped $moment
        }
    }
    if {$tripped eq {}} {
        error "reset is released with no rise of vdd_ok before it"
    }
    set index [lsearch -sorted -real -bisect $times $released]
    set next [expr {min($index + 1, [llength $times] - 1)}]
    if {max([lindex $ok $index], [lindex $ok $next]) < 0.5} {
        error "reset is released while vdd_ok is low"
    }
    foreach edge [edges $times $supply $ok] {
        lassign $edge moment kind
        if {$kind eq "fall" && $moment > $tripped} {
            error [format "vdd_ok falls at %.3f us, after the trip" [expr {$moment * 1e6}]]
        }
    }
    return [list $tripped $released]
}
