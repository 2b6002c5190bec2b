#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extract.tcl]
source [file join $root tcl tester.tcl]

set target 1.620
set options [dict create --process tt --dir {}]
for {set index 0} {$index < $argc} {incr index} {
    set word [lindex $argv $index]
    if {$word ni {--process --dir}} {
        puts stderr "usage: tclsh benches/macro.tcl \[--process tt|ss|ff\] \[--dir FOLDER\]"
        exit 2
    }
    dict set options $word [lindex $argv [incr index]]
}

proc fail {message} {
    puts stderr "macro: $message"
    exit 1
}

if {[catch {tester::setup -process [dict get $options --process] -dir [dict get $options --dir]} run]} {
    fail $run
}
set folder [file normalize [dict get $run folder]]
set vdd [dict get $run corner vdd]

# program
set edge 1e-9
set period 1e-6
set trim_start 180e-6
set reset_release 190e-6
set burn 285e-6
set trim_end 290e-6
set supply [list 0 0 100e-6 $vdd 185e-6 $vdd 186e-6 $target 295e-6 $target 296e-6 $vdd]
set program [list \
    [list $trim_start test_mode 1] \
    [list $reset_release test_rst_n 1] \
    [list $burn burn 1] \
    [list [expr {$burn + 2e-6}] burn 0] \
    [list $trim_end test_mode 0] \
    [list 0 trim_select 1]]

# events: {name start low fall hold rise}; dips to 1.50 V and collapses of the supply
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
set time 400e-6
set timeline {}
foreach event $events {
    lassign $event name low fall hold rise
    set down [expr {$time + $fall}]
    set up [expr {$down + $hold}]
    set back [expr {$up + $rise}]
    lappend supply $time $vdd $down $low $up $low $back $vdd
    lappend timeline [list $name $time $back [expr {$time + $slot}] [string match collapse* $name]]
    set time [expr {$time + $slot}]
}
set stop $time
lappend supply $stop $vdd

set pins [dict create]
foreach pin {test_mode test_rst_n trim_select burn} {
    dict set pins $pin [tester::pattern $program $pin $edge]
}
dict set pins clk [tester::clock_pattern [expr {$trim_start + 6e-6}] [expr {$burn - 5e-6}] $period $edge]

set lines [dict get $run models]
lappend lines ".include \"[file join $root spice tafmon.spice]\"" ""
lappend lines [tester::macro_bench $supply $pins 1 latched]
lappend lines "" ".control"
lappend lines "tran 100n [format %g $stop] 0 100n"
set outputs [lmap pin $tester::logic_outputs {string cat v(logic_ $pin )}]
lappend lines "write $folder/macro.raw v(vdd) v(vdd_ok) v(rst_n) [join $outputs] v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)"
lappend lines "echo tester: end" ".endc"
set deck [file join $folder macro.sp]
tester::write_deck $deck "tafmon macro at [dict get $run corner name]" $lines
set started [clock milliseconds]
if {[catch {tester::simulate $deck [file join $folder macro.log]} text]} {
    fail $text
}

if {[catch {set plot [lindex [extract::read_raw $folder/macro.raw] 0]} message]} {
    fail $message
}
set times [extract::vector $plot time]
set supply_volts [extract::vector $plot v(vdd)]
foreach name {vdd_ok rst_n} {
    set share($name) [lmap volts [extract::vector $plot v($name)] supply $supply_volts {
        expr {$volts / ($supply + 1e-3)}
    }]
}

proc at {times values moment} {
    set index [lsearch -sorted -real -bisect $times $moment]
    return [lindex $values [expr {max($index, 0)}]]
}

# Time of the last crossing of a share in [from, to], or {} if none.
proc last_crossing {times values level edge from to} {
    set found {}
    set moment $from
    while {![catch {extract::crossing $times $values $level $edge -after $moment -before $to} crossing]} {
        set found $crossing
        set moment [expr {$crossing + 1e-12}]
    }
    return $found
}

proc first_crossing {times values level edge from to} {
    if {[catch {extract::crossing $times $values $level $edge -after $from -before $to} crossing]} {
        return {}
    }
    return $crossing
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

# power-up
# the last release before the trim, and the last trip before it; outputs
# follow the supply for a while at the start of the ramp
set released [last_crossing $times $share(rst_n) 0.5 rise 0 $trim_start]
set tripped [expr {$released eq {} ? {} : [last_crossing $times $share(vdd_ok) 0.5 rise 0 $released]}]
set held_from {}
for {set index 0} {$index < [llength $times]} {incr index} {
    set moment [lindex $times $index]
    if {$tripped eq {} || $moment >= $tripped} { break }
    if {[lindex $supply_volts $index] >= 0.5 && [lindex $share(rst_n) $index] > 0.1} {
        set held_from {}
    } elseif {[lindex $supply_volts $index] >= 0.5 && $held_from eq {}} {
        set held_from [lindex $supply_volts $index]
    }
}
step power_up_held [expr {$held_from ne {} && $held_from <= 0.9}] "reset held from [expr {$held_from eq {} ? "never" : [format %.3f $held_from]}] V"
if {$tripped eq {} || $released eq {}} {
    step power_up_release 0 "no trip or no release before the trim"
    set full_delay {}
} else {
    set full_delay [expr {$released - $tripped}]
    step power_up_release [expr {$full_delay >= 15e-6 && $full_delay <= 60e-6}] [format "released %.1f us after the trip" [expr {1e6 * $full_delay}]]
}

# trim
set done [at $times [extract::vector $plot v(logic_done)] [expr {$burn - 1e-6}]]
set code 0
set fuse 0
set applied 0
foreach bit {4 3 2 1 0} {
    set code [expr {$code | (([at $times [extract::vector $plot v(logic_trim$bit)] [expr {$burn - 1e-6}]] > 0.5) << $bit)}]
    set fuse [expr {$fuse | (([at $times [extract::vector $plot v(logic_code$bit)] [expr {$burn - 1e-6}]] > 0.5) << $bit)}]
    set pin [at $times [extract::vector $plot v(trim$bit)] [expr {[lindex $timeline 0 1] - 1e-6}]]
    set applied [expr {$applied | (($pin > $vdd / 2) << $bit)}]
}
step trim_done [expr {$done > 0.5}] "search done by the burn pulse"
step trim_fuse_code [expr {$fuse == ($code ^ 16)}] "code $code, fuse_code $fuse"
step trim_applied [expr {$applied == $code}] "trim pins at code $applied in normal mode"
set released [first_crossing $times $share(rst_n) 0.5 rise $trim_end [lindex $timeline 0 1]]
step released_after_trim [expr {[at $times $share(rst_n) [expr {[lindex $timeline 0 1] - 1e-6}]] > 0.9}] "reset released before the first event"

# events
# Every recovery must wait the full delay after the comparator's last rise
# and after the supply is back. A dip too short to trip the comparator must
# leave reset alone.
foreach event $timeline {
    lassign $event name start back end collapse
    set counter [expr {$collapse ? "collapse_missed" : "missed"}]
    if {$full_delay eq {}} {
        step $name 0 "no full delay from power-up to compare with" $counter
        continue
    }
    set ok_fell [first_crossing $times $share(vdd_ok) 0.5 fall $start $back]
    set asserted [first_crossing $times $share(rst_n) 0.5 fall $start [expr {$back + 5e-6}]]
    if {$asserted eq {} && [at $times $share(rst_n) [expr {$back + 0.5e-6}]] < 0.5} {
        set asserted $back
    }
    set release [first_crossing $times $share(rst_n) 0.5 rise [expr {$asserted eq {} ? $start : $asserted}] $end]
    if {$asserted eq {}} {
        set glitch [expr {$ok_fell eq {} && $release eq {}}]
        step $name [expr {!$collapse && $glitch}] [expr {$ok_fell eq {} ? "comparator did not trip, reset untouched" : "comparator tripped, reset not asserted"}] $counter
        continue
    }
    if {$release eq {}} {
        step $name 0 "reset not released within the slot" $counter
        continue
    }
    set last_rise [last_crossing $times $share(vdd_ok) 0.5 rise $start $release]
    set after_ok [expr {$last_rise eq {} ? 0 : $release - $last_rise}]
    set after_supply [expr {$release - $back}]
    set good [expr {$last_rise ne {} && $after_ok >= 0.9 * $full_delay && $after_ok <= 1.1 * $full_delay + 1e-6 && $after_supply >= 0.9 * $full_delay - 1e-6}]
    step $name $good [format "asserted %.2f us after the start, released %.1f us after the trip (full %.1f us)" \
        [expr {1e6 * ($asserted - $start)}] [expr {1e6 * $after_ok}] [expr {1e6 * $full_delay}]] $counter
}
step released_at_end [expr {[lindex $share(rst_n) end] > 0.9}] "reset released at the end"

puts "macro at [dict get $run corner name] in $folder"
tester::figure code $code
if {$full_delay ne {}} {
    tester::figure delay_us [expr {1e6 * $full_delay}]
}
tester::figure missed_steps $missed
tester::figure collapse_missed $collapse_missed
tester::figure run_s [expr {([clock milliseconds] - $started) / 1000.0}]
