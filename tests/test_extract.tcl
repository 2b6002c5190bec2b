set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/extract.tcl
source $root/tcl/trim_figures.tcl
source $root/tcl/events.tcl
source $root/tcl/tester.tcl
source $root/tcl/release.tcl
set cases $root/tests/cases

source $root/tests/check.tcl
set misses {}

proc first_plot {path} {
    return [lindex [extract::read_raw $path] 0]
}

# known crossing
foreach kind {rawbin rawtext} {
    set ramp [first_plot $cases/ramp.$kind]
    set time [extract::vector $ramp time]
    set volts [extract::vector $ramp v(a)]
    check "ramp $kind crosses 1 V at 1 us" {extract::crossing $time $volts 1.0 rise} 1e-6 1e-12
    check "ramp $kind crosses 0.25 V at 0.25 us" {extract::crossing $time $volts 0.25 rise} 0.25e-6 1e-12
    check_error "ramp $kind has no falling edge" {extract::crossing $time $volts 1.0 fall} "no fall crossing*"
    check_error "ramp $kind never reaches -1 V" {extract::crossing $time $volts -1.0 rise} "no rise crossing*"
}

# rising and falling edges, delays
set triangle [first_plot $cases/triangle.rawbin]
set time [extract::vector $triangle time]
set volts [extract::vector $triangle v(a)]
check "triangle rises through 0.5 V at 0.5 us" {extract::crossing $time $volts 0.5 rise} 0.5e-6 1e-12
check "triangle falls through 0.5 V at 3.5 us" {extract::crossing $time $volts 0.5 fall} 3.5e-6 1e-12
check "triangle falls through 1.5 V at 2.5 us" {extract::crossing $time $volts 1.5 fall} 2.5e-6 1e-12
check "delay from the 1.9 V rise to the answer" {extract::delay $triangle {v(a) 1.9 rise} {v(b) 0.9 rise}} 0.6e-6 1e-12
check "delay from the 1.9 V fall to the answer" {extract::delay $triangle {v(a) 1.9 fall} {v(b) 0.9 rise}} 0.4e-6 1e-12
check_error "answer that arrives late" {extract::delay $triangle {v(a) 1.9 rise} {v(b) 0.9 rise} -before 2.4e-6} "*arrives late*"
check_error "answer that never arrives" {extract::delay $triangle {v(a) 1.9 rise} {v(b) 0.9 fall}} "no fall crossing*"
check_error "answer before its trigger is not taken" {extract::delay $triangle {v(a) 0.5 fall} {v(b) 0.9 rise}} "no rise crossing*"

# supply thresholds by bisection, on an ideal comparator with a known
# falling and rising trip and a 1 us lag; a low bias stands for an operating
# point that failed, and the transient runs bring it up by 0.5 us
proc threshold_deck {path falling rising bias after} {
    set channel [open $path w]
    puts $channel [join [list \
        "thresholds of an ideal comparator" \
        "vsupply supply 0 dc 1.8 pwl(0 1.8 1u 1.8)" \
        "rsupply supply vdd 1" \
        "vreference vref 0 dc 1.0" \
        ".subckt bias_stand_in" "vbias nbias 0 dc $bias pwl(0 $bias 0.5u $after)" "rbias nbias 0 1meg" ".ends" "xdut bias_stand_in" \
        "vtest_mode_pattern test_mode_pattern 0 dc 0" \
        "bshare share 0 v = min(max(v(vdd_ok) / v(vdd), 0), 1)" \
        "bratio ratio 0 v = 1 / $rising + (1 / $falling - 1 / $rising) * max(v(share), v(test_mode_pattern))" \
        "bdecision decision 0 v = v(vdd) * 0.5 * (1 + tanh(100000 * (v(vdd) * v(ratio) - 1.0)))" \
        "rlag decision vdd_ok 1meg" \
        "clag vdd_ok 0 1p" \
        ".control" \
        "source benches/thresholds/falling.ngs" \
        "source benches/thresholds/rising.ngs" \
        "echo \"result: \$falling_v \$rising_v\"" \
        ".endc" \
        ".end"] \n]
    close $channel
}

proc run_thresholds {falling rising {bias 0.5} {after 0.5}} {
    global root
    set folder [file join $root build tests]
    file mkdir $folder
    set channel [open $folder/.spiceinit w]
    puts $channel "set ngbehavior=hsa\nset num_threads=1\nsetcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
    set deck $folder/thresholds_${falling}_${bias}_$after.sp
    threshold_deck $deck $falling $rising $bias $after
    set ::env(SPICE_USERINIT_DIR) $folder
    catch {exec ngspice -b $deck 2>@1} text
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $text line]} {
        error $line
    }
    if {![regexp -line {^result: (\S+) (\S+)$} $text -> low high]} {
        error "no result line"
    }
    return [list $low $high]
}

set thresholds [run_thresholds 1.620 1.665]
check "falling threshold found by bisection" {lindex $thresholds 0} 1.620 0.0002
check "rising threshold found by bisection" {lindex $thresholds 1} 1.665 0.0002
set thresholds [run_thresholds 1.620 1.665 0.1]
check "falling threshold from held levels where operating points fail their checks" {lindex $thresholds 0} 1.620 0.0002
check_error "held level whose bias stays dead" {run_thresholds 1.620 1.665 0.1 0.1} "*nbias is at 0.1 V at the start of a trial*"
check_error "threshold above the top level" {run_thresholds 2.05 2.10} "*vdd_ok is low at 1.98 V, so no falling threshold was found*"
check_error "threshold below the bottom level" {run_thresholds 1.40 1.44} "*stays high at 1.45 V, so no falling threshold was found*"

# worst over seeds, in both orders
check "largest of two seeds" {extract::worst {1 1.612 2 1.631} max} {1.631 2}
check "largest of two seeds, reversed" {extract::worst {1 1.631 2 1.612} max} {1.631 1}
check "smallest of two seeds" {extract::worst {1 1.612 2 1.631} min} {1.612 1}
check "smallest of two seeds, reversed" {extract::worst {1 1.631 2 1.612} min} {1.612 2}
check "farthest from target" {extract::worst {1 1.612 2 1.625} farthest -target 1.620} {1.612 1}
check "farthest from target, reversed" {extract::worst {1 1.625 2 1.612} farthest -target 1.620} {1.612 2}
check_error "seed with no value" {extract::worst {1 1.612 2 {}} max} "seed 2 has no numeric value*"

# trim spare, with a large offset of each sign
check "spare with +50 mV of offset" {trim_figures::spare_mv 1.609 1.731 1.620} 11.0 1e-9
check "spare with -50 mV of offset" {trim_figures::spare_mv 1.509 1.631 1.620} 11.0 1e-9
check "spare when centred" {trim_figures::spare_mv 1.559 1.681 1.620} 61.0 1e-9
check "spare outside the range is negative" {trim_figures::spare_mv 1.630 1.750 1.620} -10.0 1e-9
check "found code is the best" {trim_figures::code_error 16 {15 1.6161 16 1.6195 17 1.6234} 1.620 0.0003} 0
check "found code is one low" {trim_figures::code_error 15 {14 1.6122 15 1.6161 16 1.6195} 1.620 0.0003} 1
check "found code is one high" {trim_figures::code_error 17 {16 1.6195 17 1.6234 18 1.6273} 1.620 0.0003} -1
check "code 31 has no neighbour above" {trim_figures::code_error 31 {30 1.6161 31 1.6195} 1.620 0.0003} 0
check_error "neighbour not measured" {trim_figures::code_error 16 {15 1.6161 16 1.6195} 1.620 0.0003} "*code 17*"
check_error "neighbour below not measured" {trim_figures::code_error 16 {16 1.6195 17 1.6234} 1.620 0.0003} "*code 15*"
check "nearest code above the target is the best" {trim_figures::code_error 17 {16 1.6180 17 1.6215 18 1.6254} 1.620 0.0003} 0
check "largest code below the target is one low when the next is nearer" {trim_figures::code_error 16 {15 1.6141 16 1.6180 17 1.6215} 1.620 0.0003} 1
check "code 0 with its neighbour nearer is one low" {trim_figures::code_error 0 {0 1.6140 1 1.6179} 1.620 0.0003} 1
check "neighbour nearer by less than the resolution" {trim_figures::code_error 16 {15 1.6141 16 1.6180 17 1.6218} 1.620 0.0003} 0
check "neighbour nearer by twice the resolution" {trim_figures::code_error 16 {15 1.6141 16 1.6178 17 1.6216} 1.620 0.0003} 1
check "neighbour below nearer by twice the resolution" {trim_figures::code_error 16 {15 1.6184 16 1.6222 17 1.6261} 1.620 0.0003} -1
check_error "spare with ends swapped" {trim_figures::spare_mv 1.731 1.609 1.620} "*code 0*above*code 31*"

# macro events on a synthetic run with a full delay of 30 us
set events_plot [first_plot $cases/macro_events.rawbin]
set times [extract::vector $events_plot time]
set supply [extract::vector $events_plot v(vdd)]
set ok [events::share [extract::vector $events_plot v(vdd_ok)] $supply]
set reset [events::share [extract::vector $events_plot v(rst_n)] $supply]
proc dip {start hold} {
    set back [expr {$start + 0.2e-6 + $hold}]
    return [dict create name dip start $start back $back end [expr {$start + 60e-6}] level 1.5 hold $hold collapse 0]
}
check "dip that asserts and waits the full delay" {lindex [events::judge $times $ok $reset [dip 20e-6 20e-6] 30e-6] 0} 1
check "dip to 1.50 V for 20 us that trips nothing is a miss" {lindex [events::judge $times $ok $reset [dip 80e-6 20e-6] 30e-6] 0} 0
check "dip released 10 us after the comparator is a miss" {lindex [events::judge $times $ok $reset [dip 140e-6 20e-6] 30e-6] 0} 0
check "0.3 us dip that trips nothing passes" {lindex [events::judge $times $ok $reset [dip 200e-6 0.3e-6] 30e-6] 0} 1
check "0.3 us dip that trips the comparator but not reset is a miss" {lindex [events::judge $times $ok $reset [dip 260e-6 0.3e-6] 30e-6] 0} 0
check "dip judged with no full delay is a miss" {lindex [events::judge $times $ok $reset [dip 20e-6 20e-6] {}] 0} 0
check "dip judged against a full delay twice as long is a miss" {lindex [events::judge $times $ok $reset [dip 20e-6 20e-6] 60e-6] 0} 0
check "dip of 1 us to 1.50 V must assert" {events::must_assert 1.50 1e-6 0} 1
check "dip of 0.3 us to 1.50 V need not" {events::must_assert 1.50 0.3e-6 0} 0
check "dip to 1.56 V need not" {events::must_assert 1.56 20e-6 0} 0
check "collapse must assert" {events::must_assert 0.9 0.3e-6 1} 1

# event verdicts on sampled signals at 20 ns, full delay 30 us, falling
# threshold 1.62 V; each output is a share of the supply given by its edges
proc samples {from to step} {
    set count [expr {round(($to - $from) / $step)}]
    set list {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend list [expr {$from + $index * $step}]
    }
    return $list
}
proc pwl {times points} {
    set values {}
    set index 0
    foreach moment $times {
        while {$index < [llength $points] - 4 && $moment > [lindex $points $index+2]} {
            incr index 2
        }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$moment <= $t0} {
            lappend values $v0
        } elseif {$moment >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}
# share starting at first and changing at each moment, with 10 ns edges
proc edges {times first changes} {
    set points [list 0 $first]
    set level $first
    foreach moment [lsort -real $changes] {
        set level [expr {1 - $level}]
        lappend points $moment [expr {1 - $level}] [expr {$moment + 10e-9}] $level
    }
    lappend points 1 $level
    return [pwl $times $points]
}
proc event {kind start down up back end} {
    return [dict create name $kind kind $kind start $start down $down up $up back $back end $end]
}
set grid [samples 0 200e-6 20e-9]
set supply_fall [pwl $grid {0 0 10e-6 1.8 60e-6 1.8 60.4e-6 0.9 80.4e-6 0.9 81.4e-6 1.8 1 1.8}]
set supply_collapse [pwl $grid {0 0 10e-6 1.8 60e-6 1.8 60.4e-6 0.5 80.4e-6 0.5 81.4e-6 1.8 1 1.8}]
set fall [event fall 60e-6 60.4e-6 80.4e-6 81.4e-6 160e-6]
set ok_fall [edges $grid 0 {9.3e-6 60.15e-6 81.35e-6}]
set rst_fall [edges $grid 0 {39.3e-6 60.15e-6 111.35e-6}]
proc hold {supply rst ok event {full 30e-6} {times {}}} {
    global grid
    if {$times eq {}} {
        set times $grid
    }
    return [lindex [events::judge_hold $times $supply $rst $ok $event $full 1.62] 0]
}
check "fall asserted and released once after the full delay" {hold $supply_fall $rst_fall $ok_fall $fall} 1
check "fall with a runt of 0.15 us during the fall is a miss" {
    hold $supply_fall [edges $grid 0 {39.3e-6 60.15e-6 60.5e-6 60.65e-6 111.35e-6}] $ok_fall $fall
} 0
check "fall released 20 us after vdd_ok is a miss" {hold $supply_fall [edges $grid 0 {39.3e-6 60.15e-6 101.35e-6}] $ok_fall $fall} 0
check "fall released 40 us after vdd_ok is a miss" {hold $supply_fall [edges $grid 0 {39.3e-6 60.15e-6 121.35e-6}] $ok_fall $fall} 0
check "fall that never asserts reset is a miss" {hold $supply_fall [edges $grid 0 {39.3e-6}] $ok_fall $fall} 0
check "fall with vdd_ok left high while reset is held is a miss" {hold $supply_fall $rst_fall [edges $grid 0 {9.3e-6}] $fall} 0
check "fall with vdd_ok high for 1 us in the held window is a miss" {
    hold $supply_fall $rst_fall [edges $grid 0 {9.3e-6 60.15e-6 70e-6 71e-6 81.35e-6}] $fall
} 0
check "fall with reset low for 0.5 us just before the event is a miss" {hold $supply_fall [edges $grid 0 {39.3e-6 59e-6 59.5e-6 60.15e-6 111.35e-6}] $ok_fall $fall} 0
check "fall never released is a miss" {hold $supply_fall [edges $grid 0 {39.3e-6 60.15e-6}] $ok_fall $fall} 0
check "fall judged on a run that stops early is a miss" {
    set cut [lsearch -sorted -real -bisect $grid 150e-6]
    hold [lrange $supply_fall 0 $cut] [lrange $rst_fall 0 $cut] [lrange $ok_fall 0 $cut] $fall 30e-6 [lrange $grid 0 $cut]
} 0
check "fall judged with no full delay is a miss" {hold $supply_fall $rst_fall $ok_fall $fall {}} 0
check "fall judged against a full delay twice as long is a miss" {hold $supply_fall $rst_fall $ok_fall $fall 60e-6} 0
check "fall that stays above the threshold is a miss" {
    hold [pwl $grid {0 0 10e-6 1.8 1 1.8}] $rst_fall $ok_fall $fall
} 0
check "collapse with reset high only below 0.8 V passes" {
    hold $supply_collapse [edges $grid 0 {39.3e-6 60.15e-6 70e-6 80e-6 111.35e-6}] $ok_fall $fall
} 1
check "collapse with reset still high as the supply passes 0.8 V is a miss" {
    hold $supply_collapse [edges $grid 0 {39.3e-6 60.15e-6 70e-6 81e-6 111.35e-6}] $ok_fall $fall
} 0
set supply_sag [pwl $grid {0 0 10e-6 1.8 60e-6 1.8 61.6e-6 0.8 81.6e-6 0.8 82.6e-6 1.8 1 1.8}]
set sag [dict merge [event fall 60e-6 61.6e-6 81.6e-6 82.6e-6 160e-6] {floor 0.75}]
check "fall to 0.80 V held on the plateau passes with a floor of 0.75 V" {
    hold $supply_sag [edges $grid 0 {39.3e-6 60.5e-6 112.55e-6}] [edges $grid 0 {9.3e-6 60.5e-6 82.55e-6}] $sag
} 1
check "fall to 0.80 V with reset high for 1 us on the plateau is a miss with a floor of 0.75 V" {
    hold $supply_sag [edges $grid 0 {39.3e-6 60.5e-6 75e-6 76e-6 112.55e-6}] [edges $grid 0 {9.3e-6 60.5e-6 82.55e-6}] $sag
} 0
check "fall to 0.80 V with vdd_ok high from 66 us is a miss with a floor of 0.75 V" {
    hold $supply_sag [edges $grid 0 {39.3e-6 60.5e-6 112.55e-6}] [edges $grid 0 {9.3e-6 60.5e-6 66e-6}] $sag
} 0
check "plateau at 0.80 V is not judged at the default floor" {
    hold $supply_sag [edges $grid 0 {39.3e-6 60.5e-6 75e-6 76e-6 112.55e-6}] [edges $grid 0 {9.3e-6 60.5e-6 82.55e-6}] [dict remove $sag floor]
} 1
check "share already high as the supply passes 0.8 V counts as a rise there" {
    events::rises $grid $supply_collapse [edges $grid 0 {39.3e-6 60.15e-6 70e-6 81e-6}] 60e-6 160e-6 1
} 80.64e-6 0.02e-6
check "share high only while the supply is below 0.8 V is no rise" {
    events::rises $grid $supply_collapse [edges $grid 0 {39.3e-6 60.15e-6 70e-6 80e-6}] 60e-6 160e-6 1
} {}
check "release counted at the interpolated crossing" {
    lindex [events::rises $grid $supply_fall [pwl $grid {0 0 100e-6 0 101e-6 1 1 1}] 90e-6 120e-6 0] 0
} 100.5e-6 1e-12
check "rises of a share in both directions" {
    llength [events::rises $grid $supply_fall [edges $grid 0 {100e-6 101e-6 102e-6 103e-6}] 90e-6 120e-6 0]
} 2

# the reference lost with the supply up, and power cycles with it held off
set supply_up [pwl $grid {0 0 10e-6 1.8 1 1.8}]
set lost [event reference 60e-6 61e-6 81e-6 82e-6 160e-6]
check "reference lost asserts and waits the full delay" {
    hold $supply_up [edges $grid 0 {39.3e-6 61.2e-6 111.6e-6}] [edges $grid 0 {9.3e-6 61.2e-6 81.6e-6}] $lost
} 1
check "reference lost with reset left released is a miss" {
    hold $supply_up [edges $grid 0 {39.3e-6}] [edges $grid 0 {9.3e-6 61.2e-6 81.6e-6}] $lost
} 0
check "reference lost with vdd_ok left high is a miss" {
    hold $supply_up [edges $grid 0 {39.3e-6 61.2e-6 111.6e-6}] [edges $grid 0 {9.3e-6}] $lost
} 0
set supply_cycle [pwl $grid {0 0 10e-6 1.8 60e-6 1.8 70e-6 0 100e-6 0 120e-6 1.8 1 1.8}]
set cycle [event cycle 60e-6 70e-6 125e-6 126e-6 200e-6]
check "power cycle released the full delay after the reference arrives" {
    hold $supply_cycle [edges $grid 0 {39.3e-6 61.3e-6 155.6e-6}] [edges $grid 0 {9.3e-6 61.3e-6 125.6e-6}] $cycle
} 1
check "power cycle with vdd_ok high before the reference arrives is a miss" {
    hold $supply_cycle [edges $grid 0 {39.3e-6 61.3e-6 148.7e-6}] [edges $grid 0 {9.3e-6 61.3e-6 118.7e-6}] $cycle
} 0
check "power cycle released 23 us after the reference arrives is a miss" {
    hold $supply_cycle [edges $grid 0 {39.3e-6 61.3e-6 148.7e-6}] [edges $grid 0 {9.3e-6 61.3e-6 125.6e-6}] $cycle
} 0
check "power cycle released while the reference is absent is a miss" {
    hold $supply_cycle [edges $grid 0 {39.3e-6 61.3e-6 122e-6}] [edges $grid 0 {9.3e-6 61.3e-6 125.6e-6}] $cycle
} 0
check_error "event of an unknown kind" {events::held_window $grid $supply_up [event drift 60e-6 61e-6 81e-6 82e-6 160e-6] 1.62} "*unknown kind*"

# power-up
check "power-up held and released once" {lindex [events::judge_power_up $grid $supply_fall $rst_fall $ok_fall 60e-6 1.62] 0} 1
check "power-up full delay from the last rise of vdd_ok" {lindex [events::judge_power_up $grid $supply_fall $rst_fall $ok_fall 60e-6 1.62] 2} 30e-6 1e-9
check "power-up with vdd_ok high at 1.07 to 1.20 V is a miss" {
    lindex [events::judge_power_up $grid $supply_fall $rst_fall [edges $grid 0 {5.94e-6 6.67e-6 9.3e-6}] 60e-6 1.62] 0
} 0
check "power-up with a reset runt at 1.0 V is a miss" {
    lindex [events::judge_power_up $grid $supply_fall [edges $grid 0 {5.5e-6 5.7e-6 39.3e-6}] $ok_fall 60e-6 1.62] 0
} 0
check "power-up with reset high from the start is a miss" {
    lindex [events::judge_power_up $grid $supply_fall [edges $grid 1 {}] $ok_fall 60e-6 1.62] 0
} 0
check "power-up never released is a miss" {
    lindex [events::judge_power_up $grid $supply_fall [edges $grid 0 {}] $ok_fall 60e-6 1.62] 0
} 0

# presence level on a reference swept down from 1.0 V to 0 in 100 us
set sweep_reference [pwl $grid {0 1.0 100e-6 0 1 0}]
check "presence level where vdd_ok falls" {
    events::sweep_level $grid $sweep_reference [edges $grid 1 {42e-6}] {name down edge fall start 0 end 100e-6}
} 0.57995 1e-4
check_error "sweep in which vdd_ok never falls" {
    events::sweep_level $grid $sweep_reference [edges $grid 1 {}] {name down edge fall start 0 end 100e-6}
} "*does not fall*"

# event lists
set folder [file join $root build tests]
file mkdir $folder
proc event_list {lines} {
    global folder
    set path [file join $folder events.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
set good_line "event name a kind fall start 1e-4 down 1.1e-4 up 1.3e-4 back 1.31e-4 end 2e-4"
check "event list read" {llength [lindex [events::read_events [event_list [list "threshold 1.62" $good_line]]] 1]} 1
check_error "event list missing" {events::read_events [file join $folder none.txt]} "*does not exist*"
check_error "event list without a threshold" {events::read_events [event_list [list $good_line]]} "*no falling threshold*"
check_error "event list without events" {events::read_events [event_list [list "threshold 1.62"]]} "*no event*"
check_error "event without up" {
    events::read_events [event_list [list "threshold 1.62" "event name a kind fall start 1e-4 down 1.1e-4 back 1.31e-4 end 2e-4"]]
} "*without up*"
check_error "event out of order" {
    events::read_events [event_list [list "threshold 1.62" "event name a kind fall start 1e-4 down 1.1e-4 up 1.4e-4 back 1.31e-4 end 2e-4"]]
} "*out of order*"
check_error "event with a garbled time" {
    events::read_events [event_list [list "threshold 1.62" "event name a kind fall start 1e-4 down x up 1.3e-4 back 1.31e-4 end 2e-4"]]
} "*bad down*"
check "event with a floor of its own read" {
    dict get [lindex [events::read_events [event_list [list "threshold 1.62" "$good_line floor 0.75"]]] 1 0] floor
} 0.75
check_error "event with a floor at the default" {events::read_events [event_list [list "threshold 1.62" "$good_line floor 0.8"]]} "*bad floor*"
check_error "event with a garbled floor" {events::read_events [event_list [list "threshold 1.62" "$good_line floor low"]]} "*bad floor*"
check_error "unreadable line in an event list" {events::read_events [event_list [list "threshold 1.62" $good_line "vth 1.62"]]} "*unreadable line*"

# supply moves inside 1.71 to 1.98 V: the supply is up at 10 us, falls to
# 1.71 V at 60 us in 0.1 us and returns at 90 us; rst_n and vdd_ok are
# released at 40 and 9 us unless a case moves them
set band_supply [pwl $grid {0 0 10e-6 1.98 60e-6 1.98 60.1e-6 1.71 90e-6 1.71 90.1e-6 1.98 1 1.98}]
set band_events [list [dict create name fall start 50e-6 end 120e-6] [dict create name quiet start 120e-6 end 200e-6]]
set band_rst [edges $grid 0 {39.3e-6}]
set band_ok [edges $grid 0 {9.3e-6}]
proc band {rst ok {supply {}} {times {}} {list {}}} {
    global grid band_supply band_events
    foreach name {supply times list} default [list $band_supply $grid $band_events] {
        if {[set $name] eq {}} {
            set $name $default
        }
    }
    return [lindex [events::judge_band $times $supply $rst $ok 1.705 1.985 $list] 0]
}
check "moves inside the band with reset and vdd_ok released" {band $band_rst $band_ok} 0
check "rst_n runt of 0.1 us at the fall is a false reset" {band [edges $grid 0 {39.3e-6 60.2e-6 60.3e-6}] $band_ok} 1
check "vdd_ok runt of 0.1 us at the return is a false reset" {band $band_rst [edges $grid 0 {9.3e-6 90.2e-6 90.3e-6}]} 1
check "rst_n held for the full delay after the fall is one false reset" {band [edges $grid 0 {39.3e-6 60.2e-6 90.2e-6}] $band_ok} 1
check "falls of both outputs, vdd_ok first" {band [edges $grid 0 {39.3e-6 60.4e-6 91e-6}] [edges $grid 0 {9.3e-6 60.2e-6 61e-6}]} 2
check "falls of both outputs, rst_n first" {band [edges $grid 0 {39.3e-6 60.2e-6 61e-6}] [edges $grid 0 {9.3e-6 60.4e-6 91e-6}]} 2
check "two runts of rst_n in different events" {band [edges $grid 0 {39.3e-6 60.2e-6 60.3e-6 150e-6 150.1e-6}] $band_ok} 2
check "reset never released is a false reset in each event" {band [edges $grid 0 {}] $band_ok} 2
check "reset released after the first event starts is a false reset" {band [edges $grid 0 {55e-6}] $band_ok} 1
check "vdd_ok low at the start of the first event is a false reset" {band $band_rst [edges $grid 1 {49e-6 52e-6}]} 1
check "reset low only before the first event is no false reset" {band [edges $grid 0 {30e-6 35e-6 39.3e-6}] $band_ok} 0
check "fall moment interpolated between samples" {
    events::falls $grid [pwl $grid {0 1 100e-6 1 101e-6 0 1 0}] 90e-6 120e-6
} 100.5e-6 1e-12
check "share low at the window's start counts there" {events::falls $grid [edges $grid 1 {50e-6}] 60e-6 120e-6} 60e-6 1e-12
check "a fall and its return are one fall, between the samples of the falling edge" {events::falls $grid [edges $grid 1 {100e-6 105e-6}] 90e-6 120e-6} 100.01e-6 1e-12
check_error "supply below the band inside the events" {
    band $band_rst $band_ok [pwl $grid {0 0 10e-6 1.98 60e-6 1.98 60.1e-6 1.5 90e-6 1.5 90.1e-6 1.98 1 1.98}]
} "*outside 1.705 to 1.985 V*"
check_error "supply above the band inside the events" {
    band $band_rst $band_ok [pwl $grid {0 0 10e-6 1.98 60e-6 1.98 60.1e-6 2.1 90e-6 2.1 90.1e-6 1.98 1 1.98}]
} "*outside 1.705 to 1.985 V*"
check_error "run that stops before the last event ends" {
    set cut [lsearch -sorted -real -bisect $grid 150e-6]
    band [lrange $band_rst 0 $cut] [lrange $band_ok 0 $cut] [lrange $band_supply 0 $cut] [lrange $grid 0 $cut]
} "*before the last event ends*"
set band_line "event name fall start 1e-4 end 1.5e-4"
check "band list read" {lrange [events::read_band [event_list [list "band 1.705 1.985" $band_line]]] 0 1} {1.705 1.985}
check_error "band list without a band" {events::read_band [event_list [list $band_line]]} "*no supply band*"
check_error "band list with the band reversed" {events::read_band [event_list [list "band 1.985 1.705" $band_line]]} "*no supply band*"
check_error "band list without events" {events::read_band [event_list [list "band 1.705 1.985"]]} "*no event*"
check_error "band event without an end" {
    events::read_band [event_list [list "band 1.705 1.985" "event name fall start 1e-4 stop 1.5e-4"]]
} "*bad event*"
check_error "band event that ends before it starts" {
    events::read_band [event_list [list "band 1.705 1.985" "event name fall start 1.5e-4 end 1e-4"]]
} "*bad event*"
check_error "band events that overlap" {
    events::read_band [event_list [list "band 1.705 1.985" $band_line "event name next start 1.4e-4 end 2e-4"]]
} "*out of order*"
check_error "band event with a garbled time" {
    events::read_band [event_list [list "band 1.705 1.985" "event name fall start x end 1.5e-4"]]
} "*bad event*"
check_error "band list missing" {events::read_band [file join $folder none.txt]} "*does not exist*"

# damaged files
check_error "truncated binary file" {extract::read_raw $cases/truncated.rawbin} "*truncated*"
check_error "truncated text file" {extract::read_raw $cases/truncated.rawtext} "*truncated*"
check_error "garbled header" {extract::read_raw $cases/garbled_header.rawtext} "*unreadable header line*"
check_error "garbled value" {extract::read_raw $cases/garbled_value.rawtext} "*garbled*"
check_error "missing file" {extract::read_raw $cases/none.rawbin} "*does not exist*"

# a file written by ngspice itself
set folder [file join $root build tests]
file mkdir $folder
set deck [file join $folder rc.sp]
set channel [open $deck w]
puts $channel "rc step\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 1n\n.control\nset num_threads=1\ntran 10n 5u\nwrite $folder/rc.raw v(out) v(in)\n.endc\n.end"
close $channel
check "ngspice RC reaches 1-1/e at one time constant" {
    exec ngspice -b $deck >& $folder/rc.log
    set plot [first_plot $folder/rc.raw]
    expr {[extract::crossing [extract::vector $plot time] [extract::vector $plot v(out)] [expr {1 - exp(-1)}] rise] - 0.5e-9}
} 1e-6 2e-9

# co-simulation logs, judged as the tester judges them
set clean "Doing analysis at TEMP = 27.000000\ntester: end\n"
set zero_delay "Instance: alogic   Message: WARNING: output scheduled with impossible delay (-2e-12) at 1.002e-09/0.\n"
set late_delay "Instance: alogic   Message: WARNING: output scheduled with impossible delay (-2e-12) at 2.5e-06/0.\n"
set rounding "Instance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 0.0009800957077013089\nCosim  0.000980095766685767\n"
set ahead "Instance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 0.00098009\nCosim  0.00098010\n"
set other "Instance: alogic   Message: something else\n"
check "clean co-simulation log" {tester::judge_log $clean deck log} {}
check "impossible delay at time zero" {tester::judge_log $zero_delay$clean deck log} {}
check_error "impossible delay later in the run" {tester::judge_log $late_delay$clean deck log} "*impossible delay*"
check "logic 59 ps ahead after a rejected step" {tester::judge_log $rounding$clean deck log} {}
check_error "logic 10 ns ahead of the analog time" {tester::judge_log $ahead$clean deck log} "*logic ran ahead*"
check_error "any other d_cosim message" {tester::judge_log $other$clean deck log} "*something else*"
check_error "log that stops before the end" {tester::judge_log "Doing analysis\n" deck log} "*stopped before the end*"
check_error "ngspice error line" {tester::judge_log "Error: no such thing\n$clean" deck log} "*Error: no such thing*"

# release after power-up, on records at 0.5 us steps: the supply ramps to
# 1.8 V in 10 us, vdd_ok rises at 9 us and rst_n at 40 us unless a case
# moves them; each level is a share of the supply, and changes are in us
proc release_record {changes} {
    set times {}
    set supply {}
    set ok {}
    set rst {}
    for {set step 0} {$step <= 200} {incr step} {
        set moment [expr {$step * 0.5}]
        lappend times [expr {$moment * 1e-6}]
        lappend supply [expr {min(1.8, 0.18 * $moment)}]
        lappend ok [expr {$moment >= 9 ? 1.0 : 0.0}]
        lappend rst [expr {$moment >= 40 ? 1.0 : 0.0}]
    }
    foreach {signal from to level} $changes {
        for {set step 0} {$step <= 200} {incr step} {
            set moment [expr {$step * 0.5}]
            if {$moment >= $from && $moment < $to} {
                lset $signal $step $level
            }
        }
    }
    return [list $times $supply $ok $rst]
}
proc release_delay {changes} {
    lassign [release::moments {*}[release_record $changes]] tripped released
    return [expr {($released - $tripped) * 1e6}]
}
check "release 31 us after the trip" {release_delay {}} 31.0 1e-9
check "release 65 us after the trip reads 65 us, outside the window" {release_delay {rst 40 74 0.0}} 65.0 1e-9
check "rst_n high below 0.9 V is not judged" {release_delay {rst 2 4 1.0}} 31.0 1e-9
check "trip taken from the last rise of vdd_ok" {release_delay {ok 12 14 0.0}} 26.0 1e-9
check_error "rst_n high when the supply reaches 0.9 V" {release_delay {rst 4 6 1.0}} "*not held*"
check_error "reset runt before the release" {release_delay {rst 20 21 1.0}} "*released 2 times*"
check_error "reset never released" {release_delay {rst 40 101 0.0}} "*never released*"
check_error "reset asserted again after its release" {release_delay {rst 80 101 0.0}} "*asserted again*"
check_error "release with no rise of vdd_ok" {release_delay {ok 0 101 0.0}} "*no rise of vdd_ok*"
check_error "release while vdd_ok is low" {release_delay {ok 30 101 0.0}} "*vdd_ok is low*"
check_error "vdd_ok glitch after the release" {release_delay {ok 60 61 0.0}} "*vdd_ok falls*"
check_error "supply that never reaches 0.9 V" {
    lassign [release_record {}] times supply ok rst
    release::moments $times [lmap level $supply {expr {$level / 2.5}}] $ok $rst
} "*never reaches*"

# The start-up benches read the injector's current on a replica of MP4 held
# at its gate and drain voltages, because the extracted netlist renumbers
# devices; the replica must be the schematic's device.
proc device_size {text pattern} {
    set text [string map {"\n+" " "} $text]
    if {![regexp -line -nocase "^$pattern .*$" $text line]} {
        error "no line matching '$pattern'"
    }
    if {![regexp -nocase {\mW=(\S+)} $line -> w] || ![regexp -nocase {\mL=(\S+)} $line -> l]} {
        error "no W and L in: $line"
    }
    return [list $w $l]
}
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
foreach bench {startup bias} {
    check "$bench bench replica of the injector MP4" {
        set injector [device_size [read_text $root/build/xschem/tafmon_bias.spice] {XMP4 nbias sense vdd vdd}]
        set replica [device_size [read_text $root/benches/$bench.sp] {xinject inject_meter inject_gate vdd vdd}]
        expr {$injector eq $replica ? "same" : "injector $injector, replica $replica"}
    } same
}

# The model's defaults are the typical corner's package, so that the model
# alone behaves like the macro at tt.
proc model_values {text kind} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line "$kind real (\\w+) = (\[^,;\]+)\[,;\]?\$" $text] {
        dict set values $name [string trim $value]
    }
    foreach {line name words} [regexp -all -inline "$kind logic \\\[32\\*32-1:0\\\] (\\w+) = \\{(\[^\}\]*)\\}" $text] {
        dict set values $name [regexp -all -inline {32'd\d+} $words]
    }
    return $values
}
proc model_default_differences {model package} {
    set defaults [model_values $model parameter]
    set typical [model_values $package localparam]
    set differences {}
    foreach name [dict keys $typical] {
        if {$name in {CORNER SUPPLY_V}} {
            continue
        }
        if {![dict exists $defaults $name]} {
            lappend differences "$name missing"
        } elseif {[llength [dict get $typical $name]] > 1} {
            if {[dict get $typical $name] ne [dict get $defaults $name]} {
                lappend differences $name
            }
        } elseif {[dict get $typical $name] != [dict get $defaults $name]} {
            lappend differences $name
        }
    }
    return [expr {[llength $differences] ? $differences : "none"}]
}
set model_text [read_text $root/model/tafmon_model.sv]
set package_text [read_text $root/model/tafmon_corner_tt.sv]
check "model defaults are the typical package" {model_default_differences $model_text $package_text} none
check "model default off the typical package" {
    model_default_differences [string map {"SCHMITT_V = " "SCHMITT_V = 0.5 + "} $model_text] $package_text
} SCHMITT_V
check "model ratio off the typical package" {
    set words [lindex [dict get [model_values $package_text localparam] K_CENTRE_PPB] 0]
    model_default_differences [string map [list $words "32'd1"] $model_text] $package_text
} K_CENTRE_PPB
check "model without the supply kick" {
    model_default_differences [regsub {\n\s*parameter real SUPPLY_KICK = [^\n]*} $model_text {}] $package_text
} {{SUPPLY_KICK missing}}

foreach miss $misses {
    puts "listed miss: $miss"
}
finish
