#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl release.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "release: SIGNOFF_DIR is not set"
    exit 1
}

# one record a case, as the deck names them
set cases $argv
if {$cases eq {}} {
    puts stderr "release: no cases named"
    exit 1
}
set failed 0
foreach case $cases {
    set path [file join $env(SIGNOFF_DIR) release_$case.raw]
    if {[catch {
        set plot [lindex [extract::read_raw $path] 0]
        set times [extract::vector $plot time]
        set supply [extract::vector $plot v(vdd)]
        set ok [lmap value [extract::vector $plot v(vdd_ok)] level $supply {expr {$value / ($level + 1e-3)}}]
        set rst [lmap value [extract::vector $plot v(rst_n)] level $supply {expr {$value / ($level + 1e-3)}}]
        release::moments $times $supply $ok $rst
    } moments]} {
        puts stderr "release: $case: $moments"
        incr failed
        continue
    }
    lassign $moments tripped released
    set delay [expr {$released - $tripped}]
    puts [format "release: %s, tripped at %.3f us, released at %.3f us" $case [expr {$tripped * 1e6}] [expr {$released * 1e6}]]
    puts [format "release_us = %.4f" [expr {$delay * 1e6}]]
    puts [format "%s_us = %.4f" [string map {. v} $case] [expr {$delay * 1e6}]]
}
exit [expr {$failed > 0}]
