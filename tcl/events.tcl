package require Tcl 8.6

namespace eval events {
    # lowest falling threshold that trim may leave, and the step below it
    # from which the specification asks for reset
    variable lowest_threshold 1.605
    variable overdrive 0.05
    # an event at that depth must last this long before it must trip
    variable least_hold 1e-6
}

# Value of a sampled signal at a moment, taken from the sample at or before it.
proc events::at {times values moment} {
    set index [lsearch -sorted -real -bisect $times $moment]
    return [lindex $values [expr {max($index, 0)}]]
}

proc events::first_crossing {times values level edge from to} {
    if {[catch {extract::crossing $times $values $level $edge -after $from -before $to} crossing]} {
        return {}
    }
    return $crossing
}

# Time of the last crossing in (from, to], or {} if none.
proc events::last_crossing {times values level edge from to} {
    set found {}
    set moment $from
    while {![catch {extract::crossing $times $values $level $edge -after $moment -before $to} crossing]} {
        set found $crossing
        set moment [expr {$crossing + 1e-12}]
    }
    return $found
}

# Each node as a share of the supply.
proc events::share {volts supply} {
    return [lmap value $volts level $supply {expr {$value / ($level + 1e-3)}}]
}

# Whether an event must assert reset: a collapse always, and a dip when it
# reaches 50 mV below the lowest trimmed threshold and stays there long
# enough for the comparator. A shorter or shallower dip may trip or not, but
# a trip must then assert reset and wait the full delay.
proc events::must_assert {level hold collapse} {
    variable lowest_threshold
    variable overdrive
    variable least_hold
    if {$collapse} {
        return 1
    }
    return [expr {$level <= $lowest_threshold - $overdrive && $hold >= $least_hold}]
}

# Verdict on one event of a run. event is a dict with name, start (the
# supply starts to fall), back (the supply is back), end (the next event
# starts), level, hold and collapse; ok and rst are shares of the supply.
# Returns {good detail}.
proc events::judge {times ok rst event full_delay} {
    dict with event {}
    if {$full_delay eq {} || $full_delay <= 0} {
        return [list 0 "no full delay from power-up to compare with"]
    }
    set must [must_assert $level $hold $collapse]
    set ok_fell [first_crossing $times $ok 0.5 fall $start [expr {$back + 5e-6}]]
    set asserted [first_crossing $times $rst 0.5 fall $start [expr {$back + 5e-6}]]
    # a collapse takes the supply away, so rst_n's share is read once it is back
    if {$asserted eq {} && [at $times $rst [expr {$back + 0.5e-6}]] < 0.5} {
        set asserted $back
    }
    set release [first_crossing $times $rst 0.5 rise [expr {$asserted eq {} ? $start : $asserted}] $end]

    if {$asserted eq {}} {
        if {$must} {
            return [list 0 [expr {$ok_fell eq {} ? "comparator did not trip, reset not asserted" : "comparator tripped, reset not asserted"}]]
        }
        if {$ok_fell ne {}} {
            return [list 0 "comparator tripped, reset not asserted"]
        }
        if {$release ne {}} {
            return [list 0 "reset rose again without a fall"]
        }
        return [list 1 "too short to trip, comparator and reset untouched"]
    }
    if {$release eq {}} {
        return [list 0 "reset not released within the slot"]
    }
    set last_rise [last_crossing $times $ok 0.5 rise $start $release]
    if {$last_rise eq {}} {
        return [list 0 "reset released with no rise of the comparator before it"]
    }
    set after_ok [expr {$release - $last_rise}]
    set after_supply [expr {$release - $back}]
    set good [expr {$after_ok >= 0.9 * $full_delay && $after_ok <= 1.1 * $full_delay + 1e-6 \
        && $after_supply >= 0.9 * $full_delay - 1e-6}]
    return [list $good [format "asserted %.2f us after the start, released %.1f us after the trip (full %.1f us)" \
        [expr {1e6 * ($asserted - $start)}] [expr {1e6 * $after_ok}] [expr {1e6 * $full_delay}]]]
}
