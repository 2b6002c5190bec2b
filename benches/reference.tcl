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
    set plot [lindex [extract::read_raw [file join $folder reference.raw]] 0]
    lassign [events::judge_plot $plot $threshold $list] missed full_delay
    if {[llength $sweeps] != 2} {
        error "expected two sweeps of the reference, found [llength $sweeps]"
    }
    set times [extract::vector $plot time]
    set ok [events::share [extract::vector $plot v(vdd_ok)] [extract::vector $plot v(vdd)]]
    set levels [lmap sweep $sweeps {events::sweep_level $times [extract::vector $plot v(vref)] $ok $sweep}]
} message]} {
    fail $message
}
puts "full_delay_us = [format %.3f [expr {1e6 * $full_delay}]]"
foreach sweep $sweeps level $levels {
    puts "[dict get $sweep name]: vdd_ok [dict get $sweep edge]s with the reference at [format %.4f $level] V"
    puts "level_v = [format %.4f $level]"
}
puts "missed = $missed"
