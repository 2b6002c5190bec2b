set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/extract.tcl
source $root/tcl/trim_figures.tcl
source $root/tcl/events.tcl
source $root/tcl/tester.tcl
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

foreach miss $misses {
    puts "listed miss: $miss"
}
finish
