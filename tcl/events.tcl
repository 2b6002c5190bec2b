package require Tcl 8.6

namespace eval events {
    # lowest falling threshold that trim may leave, and the step below it
    # from which the specification asks for reset
    variable lowest_threshold 1.605
    variable overdrive 0.05
    # an event at that depth must last this long before it must trip
    variable least_hold 1e-6
    # outputs are judged only while the supply is above this
    variable floor 0.8
    # share of the supply below which an output counts as held low
    variable held_share 0.1
    # time allowed for reset and vdd_ok to fall once the supply is below
    # the threshold less the overdrive, and once the reference is gone
    variable assert_budget 5e-6
    variable reference_budget 1e-6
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

# Rises of a share above one half in [from, to) while the supply is above the
# floor. A share that is already high when the supply comes back above the
# floor, after it was low, counts as a rise at that moment. state is the
# share's state before from (1 high). Returns the times of the rises.
proc events::rises {times supply share from to state} {
    variable floor
    set found {}
    set previous {}
    foreach moment $times level $supply value $share {
        if {$moment < $from} {
            continue
        }
        if {$moment >= $to} {
            break
        }
        if {$level <= $floor} {
            set previous {}
            continue
        }
        set high [expr {$value > 0.5}]
        if {$high && !$state} {
            if {$previous eq {}} {
                lappend found $moment
            } else {
                lassign $previous before value_before
                lappend found [expr {$before + ($moment - $before) * (0.5 - $value_before) / ($value - $value_before)}]
            }
        }
        set state $high
        set previous [list $moment $value]
    }
    return $found
}

# Highest share in [from, to] while the supply lies between the floor and
# below, or {} where no point qualifies. lowest overrides the floor.
proc events::highest {times supply share from to below {lowest {}}} {
    variable floor
    set least [expr {$lowest eq {} ? $floor : $lowest}]
    set worst {}
    foreach moment $times level $supply value $share {
        if {$moment < $from || $level <= $least || $level >= $below} {
            continue
        }
        if {$moment > $to} {
            break
        }
        if {$worst eq {} || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Lowest share in [from, to], or {} where no point lies there.
proc events::lowest {times share from to} {
    set least {}
    foreach moment $times value $share {
        if {$moment < $from} {
            continue
        }
        if {$moment > $to} {
            break
        }
        if {$least eq {} || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Window in which reset and vdd_ok must both be held low, as {from to}: for
# a fall of the supply, from the assert budget after it passes the
# threshold less the overdrive until it is back; for a loss of the
# reference, from the reference budget after its fall until it starts to
# return; for a power cycle with the reference held off, from the assert
# budget after the supply falls past the threshold less the overdrive until
# the reference starts to arrive.
proc events::held_window {times supply event threshold} {
    variable overdrive
    variable assert_budget
    variable reference_budget
    set below [expr {$threshold - $overdrive}]
    set kind [dict get $event kind]
    if {$kind ni {fall cycle reference}} {
        error "unknown kind of event: $kind"
    }
    if {$kind eq "reference"} {
        return [list [expr {[dict get $event down] + $reference_budget}] [dict get $event up]]
    }
    set crossed [first_crossing $times $supply $below fall [dict get $event start] [dict get $event back]]
    if {$crossed eq {}} {
        error "the supply never falls below [format %.3f $below] V"
    }
    set to [dict get $event [expr {$kind eq "fall" ? "back" : "up"}]]
    return [list [expr {$crossed + $assert_budget}] $to]
}

# Verdict on one event, as {good detail}. event is a dict with name, kind
# (fall, reference or cycle), start (the disturbance begins), down (the
# supply or the reference has fallen), up (it starts to return), back (it
# is back) and end (the next event starts), and may give a floor of its own
# for the held window. rst and ok are rst_n and vdd_ok as shares of the
# supply. Reset must be released before the event, held with vdd_ok in the
# window above, and released exactly once in the event while the supply is
# above the floor, 0.9 to 1.1 of the full delay after the last rise of
# vdd_ok and no sooner than 0.9 of it after the return.
proc events::judge_hold {times supply rst ok event full_delay threshold} {
    variable held_share
    variable overdrive
    if {$full_delay eq {} || $full_delay <= 0} {
        return [list 0 "no full delay from power-up to compare with"]
    }
    set start [dict get $event start]
    set back [dict get $event back]
    set end [dict get $event end]
    if {[lindex $times end] < $end - 1e-9} {
        return [list 0 "the run stops at [lindex $times end], before the event ends"]
    }
    set before [lowest $times $rst [expr {$start - 2e-6}] $start]
    if {$before eq {} || $before < 0.9} {
        return [list 0 "reset not released before the event"]
    }
    if {[catch {held_window $times $supply $event $threshold} window]} {
        return [list 0 $window]
    }
    lassign $window from to
    set ceiling [expr {[dict get $event kind] eq "fall" ? $threshold - $overdrive : 1e9}]
    set lowest [expr {[dict exists $event floor] ? [dict get $event floor] : {}}]
    set held_reset [highest $times $supply $rst $from $to $ceiling $lowest]
    set held_ok [highest $times $supply $ok $from $to $ceiling $lowest]
    if {$held_reset eq {}} {
        return [list 0 "no point of the held window has the supply above the floor"]
    }
    if {$held_reset >= $held_share} {
        return [list 0 [format "reset at %.3f of the supply in the held window" $held_reset]]
    }
    if {$held_ok >= $held_share} {
        return [list 0 [format "vdd_ok at %.3f of the supply in the held window" $held_ok]]
    }
    set releases [rises $times $supply $rst $start $end 1]
    if {[llength $releases] == 0} {
        return [list 0 "reset not released within the event"]
    }
    if {[llength $releases] > 1} {
        return [list 0 "reset released [llength $releases] times, at [join [lmap moment $releases {format %.3f [expr {1e6 * $moment}]}] {, }] us"]
    }
    set release [lindex $releases 0]
    set trip [last_crossing $times $ok 0.5 rise $start $release]
    if {$trip eq {}} {
        return [list 0 "reset released with no rise of vdd_ok before it"]
    }
    set after_trip [expr {$release - $trip}]
    set good [expr {$after_trip >= 0.9 * $full_delay && $after_trip <= 1.1 * $full_delay + 1e-6 \
        && $release - $back >= 0.9 * $full_delay - 1e-6}]
    return [list $good [format "held below %.3f, released %.1f us after vdd_ok and %.1f us after the return (full %.1f us)" \
        [expr {max($held_reset, $held_ok)}] [expr {1e6 * $after_trip}] [expr {1e6 * ($release - $back)}] [expr {1e6 * $full_delay}]]]
}

# Verdict on a power-up from 0 V up to first, as {good detail full_delay}.
# Reset and vdd_ok must be held low while the supply rises from the floor
# to the threshold less the overdrive, and reset released once; the full
# delay runs from the last rise of vdd_ok before that release.
proc events::judge_power_up {times supply rst ok first threshold} {
    variable held_share
    variable overdrive
    set below [expr {$threshold - $overdrive}]
    set held_reset [highest $times $supply $rst 0 $first $below]
    set held_ok [highest $times $supply $ok 0 $first $below]
    if {$held_reset eq {}} {
        return [list 0 "the supply never lies between the floor and [format %.3f $below] V" {}]
    }
    if {$held_reset >= $held_share} {
        return [list 0 [format "reset at %.3f of the supply on the way up" $held_reset] {}]
    }
    if {$held_ok >= $held_share} {
        return [list 0 [format "vdd_ok at %.3f of the supply on the way up" $held_ok] {}]
    }
    set releases [rises $times $supply $rst 0 $first 0]
    if {[llength $releases] != 1} {
        return [list 0 "reset released [llength $releases] times on power-up" {}]
    }
    set release [lindex $releases 0]
    set trip [last_crossing $times $ok 0.5 rise 0 $release]
    if {$trip eq {}} {
        return [list 0 "reset released with no rise of vdd_ok before it" {}]
    }
    set full_delay [expr {$release - $trip}]
    return [list 1 [format "held below %.3f, released %.1f us after vdd_ok" [expr {max($held_reset, $held_ok)}] [expr {1e6 * $full_delay}]] $full_delay]
}

# Lines of an event list, or an error where the file is missing.
proc events::read_lines {path} {
    if {![file isfile $path]} {
        error "event list $path does not exist"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Events written by a bench's deck, one a line: "threshold V", then
# "event KEY VALUE ..." with name, kind, start, down, up, back and end, and
# "sweep KEY VALUE ..." with name, edge, start and end. An event's floor may
# only lie below the default. Returns {threshold events sweeps}.
proc events::read_events {path} {
    variable floor
    set lines [read_lines $path]
    set threshold {}
    set list {}
    set sweeps {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "threshold" && [llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
            set threshold [lindex $words 1]
            continue
        }
        if {[lindex $words 0] ni {event sweep} || [llength $words] % 2 != 1} {
            error "event list $path has an unreadable line: $line"
        }
        set event [lrange $words 1 end]
        if {[lindex $words 0] eq "sweep"} {
            foreach key {name edge start end} {
                if {![dict exists $event $key]} {
                    error "event list $path has a sweep without $key: $line"
                }
            }
            if {[dict get $event edge] ni {rise fall} || ![string is double -strict [dict get $event start]] \
                    || ![string is double -strict [dict get $event end]]} {
                error "event list $path has a bad sweep: $line"
            }
            lappend sweeps $event
            continue
        }
        foreach key {name kind start down up back end} {
            if {![dict exists $event $key]} {
                error "event list $path has an event without $key: $line"
            }
        }
        foreach key {start down up back end} {
            if {![string is double -strict [dict get $event $key]]} {
                error "event list $path has a bad $key: $line"
            }
        }
        if {[dict exists $event floor] && (![string is double -strict [dict get $event floor]]
                || [dict get $event floor] <= 0 || [dict get $event floor] >= $floor)} {
            error "event list $path has a bad floor: $line"
        }
        if {[dict get $event kind] ni {fall reference cycle}} {
            error "event list $path has an event of unknown kind: $line"
        }
        set order [lmap key {start down up back end} {dict get $event $key}]
        if {$order ne [lsort -real $order]} {
            error "event list $path has an event out of order: $line"
        }
        lappend list $event
    }
    if {$threshold eq {} || $threshold < 1.0 || $threshold > 2.0} {
        error "event list $path gives no falling threshold"
    }
    if {[llength $list] == 0} {
        error "event list $path holds no event"
    }
    return [list $threshold $list $sweeps]
}

# Reference at the moment vdd_ok crosses half the supply on a sweep's edge,
# interpolated between samples.
proc events::sweep_level {times reference ok sweep} {
    set edge [dict get $sweep edge]
    set moment [first_crossing $times $ok 0.5 $edge [dict get $sweep start] [dict get $sweep end]]
    if {$moment eq {}} {
        error "vdd_ok does not $edge in [dict get $sweep name]"
    }
    set index [lsearch -sorted -real -bisect $times $moment]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $reference $index]
    set v1 [lindex $reference $index+1]
    return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}]
}

# Judges a run of a bench that writes NAME.raw with v(vdd), v(rst_n) and
# v(vdd_ok) and NAME_events.txt in folder. Prints a line an event and
# returns the number of events missed, the power-up included.
proc events::judge_run {folder name} {
    lassign [read_events [file join $folder ${name}_events.txt]] threshold list
    set plot [lindex [extract::read_raw [file join $folder $name.raw]] 0]
    return [judge_plot $plot $threshold $list]
}

proc events::judge_plot {plot threshold list} {
    set times [extract::vector $plot time]
    set supply [extract::vector $plot v(vdd)]
    set rst [share [extract::vector $plot v(rst_n)] $supply]
    set ok [share [extract::vector $plot v(vdd_ok)] $supply]

    set missed 0
    lassign [judge_power_up $times $supply $rst $ok [dict get [lindex $list 0] start] $threshold] good detail full_delay
    puts [format "%-24s %s  %s" power_up [expr {$good ? "held  " : "MISSED"}] $detail]
    if {!$good} {
        incr missed
    }
    foreach event $list {
        lassign [judge_hold $times $supply $rst $ok $event $full_delay $threshold] good detail
        puts [format "%-24s %s  %s" [dict get $event name] [expr {$good ? "held  " : "MISSED"}] $detail]
        if {!$good} {
            incr missed
        }
    }
    return [list $missed $full_delay]
}

# Supply band and events written by the ride bench, one a line: "band LOW
# HIGH", then "event name NAME start T end T" in time order. Returns
# {low high events}.
proc events::read_band {path} {
    set lines [read_lines $path]
    set band {}
    set list {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "band" && [llength $words] == 3
                && [string is double -strict [lindex $words 1]] && [string is double -strict [lindex $words 2]]} {
            set band [lrange $words 1 2]
            continue
        }
        if {[lindex $words 0] ne "event" || [llength $words] != 7} {
            error "event list $path has an unreadable line: $line"
        }
        set event [lrange $words 1 end]
        if {[lsort [dict keys $event]] ne {end name start}
                || ![string is double -strict [dict get $event start]] || ![string is double -strict [dict get $event end]]
                || [dict get $event end] <= [dict get $event start]} {
            error "event list $path has a bad event: $line"
        }
        if {[llength $list] && [dict get $event start] < [dict get [lindex $list end] end]} {
            error "event list $path has an event out of order: $line"
        }
        lappend list $event
    }
    if {[llength $band] != 2 || [lindex $band 0] >= [lindex $band 1]} {
        error "event list $path gives no supply band"
    }
    if {[llength $list] == 0} {
        error "event list $path holds no event"
    }
    return [list {*}$band $list]
}

# Falls of a share below one half in [from, to], at interpolated moments. A
# share that is already low at from counts as a fall there.
proc events::falls {times share from to} {
    set found {}
    set previous {}
    foreach moment $times value $share {
        if {$moment < $from} {
            continue
        }
        if {$moment > $to} {
            break
        }
        if {$previous eq {}} {
            if {$value <= 0.5} {
                lappend found $moment
            }
        } else {
            lassign $previous before value_before
            if {$value <= 0.5 && $value_before > 0.5} {
                lappend found [expr {$before + ($moment - $before) * ($value_before - 0.5) / ($value_before - $value)}]
            }
        }
        set previous [list $moment $value]
    }
    return $found
}

# Verdict on a run whose supply stays inside the band from the first event's
# start to the last one's end: every fall of rst_n and of vdd_ok below half
# the supply there is a false reset. Prints a line an event and returns the
# number of falls with the least shares, as {falls least_rst least_ok}.
proc events::judge_band {times supply rst ok low high list} {
    set from [dict get [lindex $list 0] start]
    set to [dict get [lindex $list end] end]
    if {[lindex $times end] < $to - 1e-9} {
        error "the run stops at [lindex $times end] s, before the last event ends"
    }
    if {[lindex $times 0] > $from} {
        error "the run starts after the first event"
    }
    foreach moment $times level $supply {
        if {$moment >= $from && $moment <= $to && ($level < $low || $level > $high)} {
            error [format "the supply is at %.4f V at %.3f us, outside %s to %s V" $level [expr {1e6 * $moment}] $low $high]
        }
    }
    set total 0
    foreach event $list {
        set start [dict get $event start]
        set end [dict get $event end]
        set lines {}
        foreach name {rst_n vdd_ok} values [list $rst $ok] {
            set moments [falls $times $values $start $end]
            incr total [llength $moments]
            if {[llength $moments]} {
                lappend lines "$name fell at [join [lmap moment $moments {format %.3f [expr {1e6 * $moment}]}] {, }] us"
            }
            set least($name) [lowest $times $values $start $end]
        }
        puts [format "%-24s %s  rst_n above %.3f, vdd_ok above %.3f of the supply%s" [dict get $event name] \
            [expr {[llength $lines] ? "FELL  " : "held  "}] $least(rst_n) $least(vdd_ok) \
            [expr {[llength $lines] ? ", [join $lines {, }]" : ""}]]
        lappend least_rst $least(rst_n)
        lappend least_ok $least(vdd_ok)
    }
    return [list $total [tcl::mathfunc::min {*}$least_rst] [tcl::mathfunc::min {*}$least_ok]]
}
