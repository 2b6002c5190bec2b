#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build reset]
}
file mkdir $folder
set image [file join $folder tafmon_trim_reset.vvp]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

# compile
set sources [list [file join $root rtl tafmon_trim.sv] [file join $root benches reset tafmon_trim_reset.sv]]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s tafmon_trim_reset -o $image {*}$sources 2>@1} log]} {
    fail "iverilog failed:\n$log"
}
if {$log ne ""} {
    puts $log
}

# run
if {[catch {exec vvp -n $image 2>@1} log]} {
    fail "vvp failed:\n$log"
}
puts $log

foreach name {unknown_outputs normal_mode_changes} {
    set counts [regexp -all -line "^$name = \\d+\$" $log]
    if {$counts != 1} {
        fail "expected one line '$name = N' from the testbench, found $counts"
    }
}
