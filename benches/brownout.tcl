#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl events.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "brownout: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {events::judge_run $env(SIGNOFF_DIR) brownout} result]} {
    puts stderr "brownout: $result"
    exit 1
}
lassign $result missed full_delay
if {$full_delay ne {}} {
    puts "full_delay_us = [format %.3f [expr {1e6 * $full_delay}]]"
}
puts "missed = $missed"
