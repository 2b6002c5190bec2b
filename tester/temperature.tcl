#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl tester.tcl]
source [file join $root tcl events.tcl]

set target 1.620
set trim_temperature 27
set temperatures {-40 -25 -10 5 20 35 50 65 80 85}

# reset delay: a power-up to the low level, held, then a step to the corner supply
set low_level 1.50
set step_at 60e-6
set delay_stop 200e-6

set options [tester::options "tclsh tester/temperature.tcl" {[--process tt|ss|ff] [--dir FOLDER] [--temperatures LIST] [--signoff]} \
    [list --process tt --dir {} --temperatures $temperatures] $argv --signoff]
set temperatures [dict get $options --temperatures]

proc fail {message} {
    puts stderr "temperature: $message"
    exit 1
}

if {[catch {tester::setup -process [dict get $options --process] -dir [dict get $options --dir]} run]} {
    fail $run
}
set folder [file normalize [dict get $run folder]]
set vdd [dict get $run corner vdd]

# search at 27 C, the code then held
set lines [tester::search_lines $run $trim_temperature $target $folder/search.raw]

# thresholds at the found code and at code 16, and the reset delay at the
# found code, at each temperature
set supply [list 0 0 20e-6 $low_level $step_at $low_level [expr {$step_at + 100e-9}] $vdd $delay_stop $vdd]
foreach temperature $temperatures {
    lappend lines "option temp=$temperature"
    lappend lines {*}[tester::force_vector {$code}]
    lappend lines {*}[tester::threshold_lines trimmed_$temperature]
    lappend lines {*}[tester::force_code 16]
    lappend lines {*}[tester::threshold_lines untrimmed_$temperature]
    lappend lines {*}[tester::force_vector {$code}]
    lappend lines "alter @vsupply\[pwl\] = \[ [lmap value $supply {format %.6g $value}] \]"
    lappend lines "tran 100n [format %g $delay_stop] 0 100n"
    lappend lines "write $folder/delay_$temperature.raw v(vdd) v(vdd_ok) v(rst_n)"
    lappend lines "destroy all"
}
lappend lines "echo tester: end" ".endc"

set deck [file join $folder temperature.sp]
tester::write_deck $deck "tafmon temperature sweep at [dict get $run corner name]" $lines
set started [clock milliseconds]
if {[catch {tester::simulate $deck [file join $folder temperature.log]} text]} {
    fail $text
}

if {[catch {tester::search_result $folder/search.raw} search]} {
    fail $search
}
set code [dict get $search code]

# the run's temperatures, the search's first
set seen [lmap {line value} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {expr {double($value)}}]
if {[lindex $seen 0] != $trim_temperature} {
    fail "the search ran at [lindex $seen 0] C, not $trim_temperature C"
}
foreach temperature $temperatures {
    if {double($temperature) ni $seen} {
        fail "no analysis ran at $temperature C"
    }
}
if {[catch {tester::reported $text} reported]} {
    fail $reported
}

# Reset delay from the comparator's rising trip after the step to the
# release. Returns {delay_us {}} or {{} problem}.
proc reset_delay {raw step_at} {
    set plot [lindex [extract::read_raw $raw] 0]
    set times [extract::vector $plot time]
    set supply [extract::vector $plot v(vdd)]
    set ok [events::share [extract::vector $plot v(vdd_ok)] $supply]
    set rst [events::share [extract::vector $plot v(rst_n)] $supply]
    set before [expr {$step_at - 1e-6}]
    if {[events::at $times $ok $before] > 0.5} {
        return [list {} "vdd_ok is high before the step"]
    }
    if {[events::at $times $rst $before] > 0.5} {
        return [list {} "reset is released before the step"]
    }
    set released [events::first_crossing $times $rst 0.5 rise $step_at [lindex $times end]]
    if {$released eq {}} {
        return [list {} "reset is not released by the end of the run"]
    }
    set tripped [events::last_crossing $times $ok 0.5 rise $step_at $released]
    if {$tripped eq {}} {
        return [list {} "reset is released without a trip of vdd_ok"]
    }
    return [list [expr {1e6 * ($released - $tripped)}] {}]
}

# figures, one block a temperature
puts "temperature sweep at [dict get $run corner name], sample [dict get $run corner seed], in $folder"
puts "search at $trim_temperature C: code $code, fuse_code [dict get $search fuse]"
tester::figure code $code
set problems {}
foreach temperature $temperatures {
    tester::figure temperature_c $temperature
    foreach name {trimmed untrimmed} {
        if {![dict exists $reported ${name}_$temperature]} {
            lappend problems "no thresholds were reported at code $name, $temperature C"
            continue
        }
        lassign [dict get $reported ${name}_$temperature] falling rising
        tester::figure ${name}_fall_v $falling
        tester::figure ${name}_rise_v $rising
        tester::figure ${name}_error_mv [expr {1000 * ($falling - $target)}]
        tester::figure ${name}_hysteresis_mv [expr {1000 * ($rising - $falling)}]
    }
    if {[catch {reset_delay $folder/delay_$temperature.raw $step_at} outcome]} {
        lappend problems "reset delay at $temperature C: $outcome"
    } elseif {[lindex $outcome 0] eq {}} {
        lappend problems "reset delay at $temperature C: [lindex $outcome 1]"
    } else {
        tester::figure delay_us [lindex $outcome 0]
    }
}
tester::figure run_s [expr {([clock milliseconds] - $started) / 1000.0}]
foreach problem $problems {
    puts stderr "temperature: $problem"
}
exit [expr {$problems ne {}}]
