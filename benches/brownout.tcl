#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl events.tcl]

# runs of the bench, each NAME.raw with NAME_events.txt
set runs [expr {$argc ? $argv : "brownout"}]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "[lindex $runs 0]: SIGNOFF_DIR is not set"
    exit 1
}
set missed 0
foreach run $runs {
    if {[catch {events::judge_run $env(SIGNOFF_DIR) $run} result]} {
        puts stderr "$run: $result"
        exit 1
    }
    lassign $result run_missed full_delay
    incr missed $run_missed
    if {$run eq [lindex $runs 0] && $full_delay ne {}} {
        puts "full_delay_us = [format %.3f [expr {1e6 * $full_delay}]]"
    }
}
puts "missed = $missed"
