#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl events.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ride: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    lassign [events::read_band [file join $env(SIGNOFF_DIR) ride_events.txt]] low high list
    set plot [lindex [extract::read_raw [file join $env(SIGNOFF_DIR) ride.raw]] 0]
    set supply [extract::vector $plot v(vdd)]
    events::judge_band [extract::vector $plot time] $supply \
        [events::share [extract::vector $plot v(rst_n)] $supply] \
        [events::share [extract::vector $plot v(vdd_ok)] $supply] $low $high $list
} result]} {
    puts stderr "ride: $result"
    exit 1
}
lassign $result falls least_rst least_ok
puts [format "least_rst_share = %.4f" $least_rst]
puts [format "least_ok_share = %.4f" $least_ok]
puts "falls = $falls"
