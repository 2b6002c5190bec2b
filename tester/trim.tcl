#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl trim_figures.tcl]
source [file join $root tcl tester.tcl]

set target 1.620
set trim_temperature 27
set temperatures {-40 27 85}
# thresholds within this of the target may fall to either side in the search
set resolution 0.0003

set options [tester::options "tclsh tester/trim.tcl" {[--process tt|ss|ff] [--dir FOLDER] [--signoff]} \
    {--process tt --dir {}} $argv --signoff]

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

if {[catch {tester::setup -process [dict get $options --process] -dir [dict get $options --dir]} run]} {
    fail $run
}
set folder [file normalize [dict get $run folder]]

# tester program at 27 C
set lines [tester::search_lines $run $trim_temperature $target $folder/search.raw]

# thresholds over temperature at the found code and at code 16
foreach temperature $temperatures {
    lappend lines "option temp=$temperature"
    lappend lines {*}[tester::force_vector {$code}]
    lappend lines {*}[tester::threshold_lines trimmed_$temperature]
    lappend lines {*}[tester::force_code 16]
    lappend lines {*}[tester::falling_lines untrimmed_$temperature]
}

# codes 0 and 31 and the found code's neighbours at 27 C
lappend lines "option temp=$trim_temperature"
foreach fixed {0 31} {
    lappend lines {*}[tester::force_code $fixed]
    lappend lines {*}[tester::falling_lines code$fixed]
}
lappend lines "let neighbour = \$code - 1" "if neighbour < 0" "let neighbour = 0" "end" "set neighbour = \"\$&neighbour\""
lappend lines {*}[tester::force_vector {$neighbour}]
lappend lines {*}[tester::falling_lines below]
lappend lines "let neighbour = \$code + 1" "if neighbour > 31" "let neighbour = 31" "end" "set neighbour = \"\$&neighbour\""
lappend lines {*}[tester::force_vector {$neighbour}]
lappend lines {*}[tester::falling_lines above]
lappend lines "echo tester: end" ".endc"

set deck [file join $folder trim.sp]
tester::write_deck $deck "tafmon trim at [dict get $run corner name]" $lines
set started [clock milliseconds]
if {[catch {tester::simulate $deck [file join $folder trim.log]} text]} {
    fail $text
}

# the search
if {[catch {tester::search_result $folder/search.raw} search]} {
    fail $search
}
dict with search {}

# the thresholds
if {[catch {
    set temperatures_seen [lmap {line value} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {expr {double($value)}}]
    if {[lindex $temperatures_seen 0] != $trim_temperature} {
        error "the search ran at [lindex $temperatures_seen 0] C, not $trim_temperature C"
    }
    foreach temperature $temperatures {
        if {$temperature ni $temperatures_seen && double($temperature) ni $temperatures_seen} {
            error "no analysis ran at $temperature C"
        }
    }
    set reported [tester::reported $text]
    set names [concat [lmap temperature $temperatures {string cat trimmed_ $temperature}] \
        [lmap temperature $temperatures {string cat untrimmed_ $temperature}] code0 code31 below above]
    foreach name $names {
        if {![dict exists $reported $name]} {
            error "no threshold was reported for $name"
        }
    }
    foreach temperature $temperatures {
        lassign [dict get $reported trimmed_$temperature] fall rise
        dict set falling $temperature $fall
        dict set rising $temperature $rise
        dict set untrimmed $temperature [lindex [dict get $reported untrimmed_$temperature] 0]
    }
    foreach name {code0 code31 below above} {
        dict set single $name [lindex [dict get $reported $name] 0]
    }
    set neighbours [dict create $code [dict get $falling $trim_temperature]]
    if {$code > 0} { dict set neighbours [expr {$code - 1}] [dict get $single below] }
    if {$code < 31} { dict set neighbours [expr {$code + 1}] [dict get $single above] }
    set code_error [trim_figures::code_error $code $neighbours $target $resolution]
    set spare [trim_figures::spare_mv [dict get $single code0] [dict get $single code31] $target]
} message]} {
    fail $message
}

# figures
puts "trim at [dict get $run corner name], sample [dict get $run corner seed], in $folder"
puts "search: code $code, fuse_code $fuse, done after [format %.1f $search_us] us"
foreach temperature $temperatures {
    puts [format "%4d C: falling %.4f V, rising %.4f V, error %+.1f mV, untrimmed %+.1f mV" $temperature \
        [dict get $falling $temperature] [dict get $rising $temperature] \
        [expr {1000 * ([dict get $falling $temperature] - $target)}] \
        [expr {1000 * ([dict get $untrimmed $temperature] - $target)}]]
}
tester::figure code $code
tester::figure code_error $code_error
tester::figure search_us $search_us
tester::figure vth_code0_v [dict get $single code0]
tester::figure vth_code31_v [dict get $single code31]
foreach temperature $temperatures {
    tester::figure vth_fall_v [dict get $falling $temperature]
}
foreach temperature $temperatures {
    tester::figure vth_rise_v [dict get $rising $temperature]
}
foreach temperature $temperatures {
    tester::figure untrimmed_error_mv [expr {1000 * ([dict get $untrimmed $temperature] - $target)}]
}
foreach temperature $temperatures {
    tester::figure trimmed_error_mv [expr {1000 * ([dict get $falling $temperature] - $target)}]
}
tester::figure spare_mv $spare
tester::figure run_s [expr {([clock milliseconds] - $started) / 1000.0}]
