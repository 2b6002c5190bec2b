#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl events.tcl]

proc fail {message} {
    puts stderr "reference: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
if {[catch {
    lassign [events::read_events [file join $folder reference_events.txt]] threshold list sweeps
    if {[llength $sweeps] != 2} {
        error "expected two sweeps of the reference, found [llength $sweeps]"
    }
    set plot [lindex [extract::read_raw [file join $folder reference.raw]] 0]
    set times [extract::vector $plot time]
    set reference [extract::vector $plot v(vref)]
    set ok [events::share [extract::vector $plot v(vdd_ok)] [extract::vector $plot v(vdd)]]
} message]} {
    fail $message
}

# events
lassign [events::judge_plot $plot $threshold $list] missed full_delay
if {$full_delay ne {}} {
    puts "full_delay_us = [format %.3f [expr {1e6 * $full_delay}]]"
}
puts "missed = $missed"

# Both sweeps must give a level, or none is printed and the level's row
# finds no value, while the events above are still counted.
set levels {}
foreach sweep $sweeps {
    if {[catch {events::sweep_level $times $reference $ok $sweep} level]} {
        puts "[dict get $sweep name]: no level, $level"
        continue
    }
    puts "[dict get $sweep name]: vdd_ok [dict get $sweep edge]s with the reference at [format %.4f $level] V"
    lappend levels $level
}
if {[llength $levels] == [llength $sweeps]} {
    foreach level $levels {
        puts "level_v = [format %.4f $level]"
    }
}
