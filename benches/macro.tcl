#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl tester.tcl]
source [file join $root tcl events.tcl]

set target 1.620
set options [tester::options "tclsh benches/macro.tcl" {[--process tt|ss|ff] [--dir FOLDER]} \
    {--process tt --dir {}} $argv]

proc fail {message} {
    puts stderr "macro: $message"
    exit 1
}

if {[catch {tester::setup -process [dict get $options --process] -dir [dict get $options --dir]} run]} {
    fail $run
}
set folder [file normalize [dict get $run folder]]
set vdd [dict get $run corner vdd]

# search at 27 C
# The tester trims at 27 C: power-up, test mode, the supply held at the
# target, then the search. The fuse word it ends with is applied on the fuse
# pins for the second run, at the corner's temperature.
set trim_temperature 27
set temperature [dict get $run corner temp]
set trim_start 180e-6
set reset_release 190e-6
set search_stop 285e-6
set search_supply [list 0 0 100e-6 $vdd 185e-6 $vdd 186e-6 $target $search_stop $target]
set pins [tester::search_pins $trim_start $reset_release [expr {$trim_start + 6e-6}] [expr {$search_stop - 5e-6}]]

# events: {name level fall hold rise}; dips to 1.50 V and collapses of the supply
set events {
    {dip_20us     1.50 100e-9 20e-6  100e-9}
    {dip_0.3us    1.50 100e-9 0.3e-6 100e-9}
    {dip_1us      1.50 100e-9 1e-6   100e-9}
    {dip_3us      1.50 100e-9 3e-6   100e-9}
    {collapse_0.9 0.9  100e-9 20e-6  1e-6}
    {collapse_0.5 0.5  100e-9 20e-6  1e-6}
    {collapse_0   0.0  100e-9 20e-6  1e-6}
}
set slot 130e-6
set time 200e-6
set supply [list 0 0 100e-6 $vdd]
set timeline {}
foreach event $events {
    lassign $event name low fall hold rise
    set down [expr {$time + $fall}]
    set up [expr {$down + $hold}]
    set back [expr {$up + $rise}]
    lappend supply $time $vdd $down $low $up $low $back $vdd
    lappend timeline [dict create name $name start $time back $back end [expr {$time + $slot}] \
        level $low hold $hold collapse [string match collapse* $name]]
    set time [expr {$time + $slot}]
}
set stop $time
lappend supply $stop $vdd

# The search and the events are two ngspice runs: d_cosim keeps the logic's
# state from one analysis to the next within a run, and sends no output
# that has not changed, so a second transient would see the logic's outputs
# low (failure log).
set lines [tester::run_lines $run $trim_temperature $search_supply $pins $search_stop $folder/search.raw {v(vdd) v(vdd_ok)}]
lappend lines "echo tester: end" ".endc"
set deck [file join $folder search.sp]
tester::write_deck $deck "tafmon trim search at [dict get $run corner name], $trim_temperature C" $lines
set started [clock milliseconds]
if {[catch {tester::simulate $deck [file join $folder search.log]} search_text]} {
    fail $search_text
}
if {[catch {set search [lindex [extract::read_raw $folder/search.raw] 0]} message]} {
    fail $message
}
set search_times [extract::vector $search time]
set search_end [lindex $search_times end]
set done [events::at $search_times [extract::vector $search v(logic_done)] $search_end]
set code 0
set fuse 0
foreach bit {4 3 2 1 0} {
    set code [expr {$code | (([events::at $search_times [extract::vector $search v(logic_trim$bit)] $search_end] > 0.5) << $bit)}]
    set fuse [expr {$fuse | (([events::at $search_times [extract::vector $search v(logic_code$bit)] $search_end] > 0.5) << $bit)}]
}

# events at the corner's temperature, in normal mode with the fuse word
set program [list [list 0 trim_select 1]]
foreach bit {4 3 2 1 0} {
    lappend program [list 0 fuse$bit [expr {($fuse >> $bit) & 1}]]
}
set pins [dict create]
foreach pin {trim_select fuse4 fuse3 fuse2 fuse1 fuse0} {
    dict set pins $pin [tester::pattern $program $pin 1e-9]
}
set lines [tester::run_lines $run {} $supply $pins $stop $folder/macro.raw \
    {v(vdd) v(vdd_ok) v(rst_n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}]
lappend lines "echo tester: end" ".endc"
set deck [file join $folder macro.sp]
tester::write_deck $deck "tafmon macro at [dict get $run corner name]" $lines
if {[catch {tester::simulate $deck [file join $folder macro.log]} text]} {
    fail $text
}

set missed 0
set collapse_missed 0
proc step {name good detail {count missed}} {
    upvar #0 $count counter
    puts [format "%-28s %s  %s" $name [expr {$good ? "ok    " : "MISSED"}] $detail]
    if {!$good} {
        incr counter
    }
}

# the search
set seen [lmap {line value} [regexp -all -inline {Doing analysis at TEMP = (\S+)} "$search_text\n$text"] {expr {double($value)}}]
step search_temperature [expr {[llength $seen] == 2 && [lindex $seen 0] == $trim_temperature && [lindex $seen 1] == $temperature}] \
    "runs at [join $seen { and }] C, for $trim_temperature and $temperature C"
step trim_done [expr {$done > 0.5}] "search done at $trim_temperature C"
step trim_fuse_code [expr {$fuse == ($code ^ 16)}] "code $code, fuse_code $fuse"

if {[catch {set plot [lindex [extract::read_raw $folder/macro.raw] 0]} message]} {
    fail $message
}
set times [extract::vector $plot time]
set supply_volts [extract::vector $plot v(vdd)]
set ok [events::share [extract::vector $plot v(vdd_ok)] $supply_volts]
set rst [events::share [extract::vector $plot v(rst_n)] $supply_volts]
set first_event [dict get [lindex $timeline 0] start]

# power-up
# the last release before the first event, and the last trip before it;
# outputs follow the supply for a while at the start of the ramp
set released [events::last_crossing $times $rst 0.5 rise 0 $first_event]
set tripped [expr {$released eq {} ? {} : [events::last_crossing $times $ok 0.5 rise 0 $released]}]
set held_from {}
for {set index 0} {$index < [llength $times]} {incr index} {
    set moment [lindex $times $index]
    if {$tripped eq {} || $moment >= $tripped} { break }
    if {[lindex $supply_volts $index] >= 0.5 && [lindex $rst $index] > 0.1} {
        set held_from {}
    } elseif {[lindex $supply_volts $index] >= 0.5 && $held_from eq {}} {
        set held_from [lindex $supply_volts $index]
    }
}
step power_up_held [expr {$held_from ne {} && $held_from <= 0.9}] "reset held from [expr {$held_from eq {} ? "never" : [format %.3f $held_from]}] V"
if {$tripped eq {} || $released eq {}} {
    step power_up_release 0 "no trip or no release before the first event"
    set full_delay {}
} else {
    set full_delay [expr {$released - $tripped}]
    step power_up_release [expr {$full_delay >= 15e-6 && $full_delay <= 60e-6}] [format "released %.1f us after the trip" [expr {1e6 * $full_delay}]]
}
set applied 0
foreach bit {4 3 2 1 0} {
    set pin [events::at $times [extract::vector $plot v(trim$bit)] [expr {$first_event - 1e-6}]]
    set applied [expr {$applied | (($pin > $vdd / 2) << $bit)}]
}
step trim_applied [expr {$applied == $code}] "trim pins at code $applied in normal mode"
step released_before_events [expr {[events::at $times $rst [expr {$first_event - 1e-6}]] > 0.9}] "reset released before the first event"

# events
foreach event $timeline {
    lassign [events::judge $times $ok $rst $event $full_delay] good detail
    step [dict get $event name] $good $detail [expr {[dict get $event collapse] ? "collapse_missed" : "missed"}]
}
step released_at_end [expr {[lindex $rst end] > 0.9}] "reset released at the end"

puts "macro at [dict get $run corner name] in $folder"
tester::figure code $code
if {$full_delay ne {}} {
    tester::figure delay_us [expr {1e6 * $full_delay}]
}
tester::figure missed_steps $missed
tester::figure collapse_missed $collapse_missed
tester::figure run_s [expr {([clock milliseconds] - $started) / 1000.0}]
