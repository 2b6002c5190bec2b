package require Tcl 8.6

namespace eval tester {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {tafmon_bias tafmon_divider tafmon_comparator tafmon_delay}
    # macro pins that the tester drives, and the logic's pins in the order of
    # the co-simulation wrapper's vectors (most significant first)
    variable logic_inputs {clk test_rst_n test_mode vdd_ok fuse4 fuse3 fuse2 fuse1 fuse0}
    variable logic_outputs {trim4 trim3 trim2 trim1 trim0 code4 code3 code2 code1 code0 centre done}
    # the tester's search: the logic's reset released, and the run's end
    variable search_reset 50e-6
    variable search_stop 145e-6
}

# run set-up

# Options of a run from the command line: each option named in defaults
# takes a value, each flag stands alone, and an unknown word stops the run
# with the usage. Where --signoff is a flag, a run that gives it must be
# under signoff, and one that does not ignores a header that signoff left
# in the environment, so that it uses the kit and the xschem netlists.
proc tester::options {program usage defaults arguments {flags {}}} {
    global env
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word in $flags} {
            dict set options $word 1
        } elseif {[dict exists $defaults $word]} {
            dict set options $word [lindex $arguments [incr index]]
        } else {
            puts stderr "usage: $program $usage"
            exit 2
        }
    }
    if {"--signoff" in $flags} {
        if {[dict get $options --signoff] && ![info exists env(SIGNOFF_HEADER)]} {
            puts stderr "[file rootname [file tail $program]]: --signoff needs the environment that signoff sets"
            exit 2
        }
        if {![dict get $options --signoff]} {
            unset -nocomplain env(SIGNOFF_HEADER)
        }
    }
    return $options
}

# Where the models and cells come from. Under signoff the header and the
# cells' netlist are given; by hand the kit's library section is loaded
# and the cells are the xschem netlists.
proc tester::setup {args} {
    variable root
    variable cells
    set options [dict merge {-process tt -dir {}} $args]
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER} {
            if {![info exists env($name)]} {
                error "signoff set SIGNOFF_HEADER but not $name"
            }
        }
        set folder $env(SIGNOFF_DIR)
        set models [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
        set corner [dict create name $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP) \
            seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : {}}]]
        set init {}
    } else {
        set folder [dict get $options -dir]
        if {$folder eq {}} {
            set folder [file join $root build tester [dict get $options -process]]
        }
        set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        if {![file isfile $library]} {
            error "the kit's model library $library is missing"
        }
        set models [list ".lib \"$library\" [dict get $options -process]"]
        foreach cell $cells {
            set netlist [file join $root build xschem $cell.spice]
            if {![file isfile $netlist]} {
                error "$netlist is missing: run make first"
            }
            lappend models ".include \"$netlist\""
        }
        set corner [dict create name [dict get $options -process] vdd 1.8 temp 27 seed {}]
        set init [file join $folder .spiceinit]
    }
    file mkdir $folder
    if {$init ne {}} {
        set channel [open $init w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
        puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
        close $channel
        set env(SPICE_USERINIT_DIR) $folder
    }
    return [dict create folder $folder models $models corner $corner]
}

# Runs a deck in batch mode and fails on any error that ngspice reports.
proc tester::simulate {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        if {![file exists $log]} {
            error "ngspice did not run: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    tester::judge_log $text [file tail $deck] $log
    return $text
}

# Fails on an ngspice error or a d_cosim message in a run's log, with two
# exceptions that are understood (failure log).
proc tester::judge_log {text deck log} {
    foreach pattern {
        {^\s*(Error|ERROR|Fatal|FATAL)\M.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*Timestep too small.*$}
        {^.*[Cc]ould not find a valid modelname.*$}
        {^.*no such vector.*$}
    } {
        if {[regexp -line $pattern $text line]} {
            error "ngspice failed on $deck: [string trim $line] (see $log)"
        }
    }

    # d_cosim hands the logic's time-zero outputs over at the first step past
    # its 1 ns delay, 2 ps late, and warns; any later warning is a real one
    foreach {line late} [regexp -all -inline -line {^.*impossible delay \(\S+\) at (\S+)/.*$} $text] {
        if {![string is double -strict $late] || $late > 10e-9} {
            error "ngspice failed on $deck: [string trim $line] (see $log)"
        }
    }

    # The logic cannot step back when ngspice rejects a step, so it can run
    # ahead of the accepted time (59 ps seen at ss_cold). Ahead by less than
    # the 1 ns output delay that d_cosim gives the logic, against a 1 us
    # clock, it changes no decision; more is a real loss of step.
    set behind {XSPICE time is behind vtime:\s*\nXSPICE\s+(\S+)\s*\nCosim\s+(\S+)}
    foreach {block analog logic} [regexp -all -inline $behind $text] {
        if {![string is double -strict $analog] || ![string is double -strict $logic] || $logic - $analog > 1e-9} {
            error "ngspice failed on $deck: the logic ran ahead of the analog time, [string map {\n { }} [string trim $block]] (see $log)"
        }
    }

    foreach {line message} [regexp -all -inline -line {^.*Message: (.*)$} $text] {
        if {![string match "WARNING: output scheduled with impossible delay*" $message]
            && ![string match "XSPICE time is behind vtime:*" $message]} {
            error "ngspice failed on $deck: [string trim $line] (see $log)"
        }
    }
    if {![regexp -line {^\s*tester: end\s*$} $text]} {
        error "ngspice stopped before the end of $deck (see $log)"
    }
}

# The tester's search: test mode at mode_at, the logic's reset released at
# reset_at, and a 1 MHz clock from clock_from to clock_to. Returns the pins'
# patterns for macro_bench.
proc tester::search_pins {mode_at reset_at clock_from clock_to} {
    set edge 1e-9
    set program [list [list $mode_at test_mode 1] [list $reset_at test_rst_n 1] [list 0 trim_select 1]]
    set pins [dict create]
    foreach pin {test_mode test_rst_n trim_select} {
        dict set pins $pin [tester::pattern $program $pin $edge]
    }
    dict set pins clk [tester::clock_pattern $clock_from $clock_to 1e-6 $edge]
    return $pins
}

# Deck lines of a run of the macro with the logic, at temperature (or the
# corner's, if empty), up to writing raw with the given vectors and the
# logic's outputs; the caller closes the control block.
proc tester::run_lines {run temperature supply pins stop raw vectors} {
    variable root
    variable logic_outputs
    set lines [dict get $run models]
    lappend lines ".include \"[file join $root spice tafmon.spice]\""
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    lappend lines "" [tester::macro_bench $supply $pins 1]
    lappend lines "" ".control"
    lappend lines "tran 100n [format %g $stop] 0 100n"
    set outputs [lmap pin $logic_outputs {string cat v(logic_ $pin )}]
    lappend lines "write $raw [join $vectors] [join $outputs]"
    return $lines
}

# Deck lines of the tester's search at temperature: power-up at 1.8 V, test
# mode, the supply settled at target, then the logic's reset released from
# the test pin and the search clocked. The found code is left in $code, and
# the tester's patterns are held low so that later runs see the forced code
# in normal mode.
proc tester::search_lines {run temperature target raw} {
    variable search_reset
    variable search_stop
    set supply [list 0 0 20e-6 1.8 40e-6 1.8 41e-6 $target $search_stop $target]
    set pins [tester::search_pins 30e-6 $search_reset 45e-6 $search_stop]
    set lines [tester::run_lines $run $temperature $supply $pins $search_stop $raw \
        {v(vdd) v(vdd_ok) v(test_mode) v(test_rst_n)}]
    lappend lines "let last = length(v(vdd)) - 1"
    lappend lines "let code = 16*v(logic_trim4)\[last\] + 8*v(logic_trim3)\[last\] + 4*v(logic_trim2)\[last\] + 2*v(logic_trim1)\[last\] + v(logic_trim0)\[last\]"
    lappend lines "let code = floor(code + 0.5)"
    lappend lines "set code = \"\$&code\""
    lappend lines {*}[tester::hold_patterns {trim_select test_mode test_rst_n clk}]
    return $lines
}

# The outcome of search_lines' run, read from its raw file, as a dict of
# code, fuse and search_us (from the reset's release to done).
proc tester::search_result {raw} {
    variable search_reset
    set search [lindex [extract::read_raw $raw] 0]
    if {![tester::final_level $search v(logic_done)]} {
        error "the search ended without done"
    }
    set code 0
    set fuse 0
    foreach bit {4 3 2 1 0} {
        set code [expr {$code | ([tester::final_level $search v(logic_trim$bit)] << $bit)}]
        set fuse [expr {$fuse | ([tester::final_level $search v(logic_code$bit)] << $bit)}]
    }
    if {$fuse != ($code ^ 16)} {
        error "fuse_code $fuse does not match the applied code $code"
    }
    set done [extract::crossing [extract::vector $search time] [extract::vector $search v(logic_done)] 0.5 rise]
    return [dict create code $code fuse $fuse search_us [expr {1e6 * ($done - $search_reset)}]]
}

proc tester::final_level {plot name} {
    set value [lindex [extract::vector $plot $name] end]
    if {$value > 0.9} { return 1 }
    if {$value < 0.1} { return 0 }
    error "$name ends at $value, neither low nor high"
}

# tester program

# A program is a list of {time pin level} events, levels as a share of the
# supply (0 or 1). Each pin becomes a piecewise-linear pattern with edges
# of the given rise time.
proc tester::pattern {program pin edge} {
    set points {0 0}
    set level 0
    set started 0
    foreach event [lsort -real -index 0 $program] {
        lassign $event time name value
        if {$name ne $pin} {
            continue
        }
        if {!$started && $time == 0} {
            set points [list 0 $value]
            set level $value
            set started 1
            continue
        }
        set started 1
        if {$value != $level} {
            lappend points $time $level [expr {$time + $edge}] $value
            set level $value
        }
    }
    return $points
}

# A free-running clock from start to stop, as pattern points.
proc tester::clock_pattern {start stop period edge} {
    set points [list 0 0 $start 0]
    set half [expr {$period / 2.0}]
    for {set time $start} {$time + $period <= $stop} {set time [expr {$time + $period}]} {
        lappend points [expr {$time + $edge}] 1 [expr {$time + $half}] 1 [expr {$time + $half + $edge}] 0 [expr {$time + $period}] 0
    }
    return $points
}

proc tester::pwl {points} {
    set text {}
    foreach {time value} $points {
        append text " [format %.6g $time] [format %.6g $value]"
    }
    return "pwl([string trim $text])"
}

# bench netlist

# The macro with its loads and sources. supply is the pattern of the supply
# source in volts; pins maps each driven pin to its pattern as a share of
# the supply. The logic is co-simulated when cosim is set; trim pins are
# then driven by it while v(trim_select) is high, else by the forced bits.
proc tester::macro_bench {supply pins cosim} {
    variable root
    variable logic_inputs
    variable logic_outputs
    set lines {}
    lappend lines "* Gear integration: trapezoidal rings on the small nodes of the delay's"
    lappend lines "* discharge latch at 100 ns steps and once flipped it (failure log)."
    lappend lines ".option method=gear"
    lappend lines "xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 test_mode centre rst_n vdd_ok 0 tafmon"
    lappend lines "" "* supply and reference"
    lappend lines "vsupply supply 0 [pwl $supply]"
    lappend lines "rsupply supply vdd 1"
    lappend lines "breference reference 0 v = min(v(vdd), 1.0)"
    lappend lines "rreference reference vref 10k"
    lappend lines "" "* loads: rst_n's next stage, one flip-flop input and 50 fF on vdd_ok"
    lappend lines "crst_n rst_n 0 0.5p"
    lappend lines "cvdd_ok vdd_ok 0 52f"

    lappend lines "" "* tester pins at the supply's level, 1 kohm and 1 ns edges"
    foreach pin {test_mode test_rst_n clk fuse4 fuse3 fuse2 fuse1 fuse0 force4 force3 force2 force1 force0 trim_select} {
        if {[dict exists $pins $pin]} {
            lappend lines "v${pin}_pattern ${pin}_pattern 0 [pwl [dict get $pins $pin]]"
        } else {
            lappend lines "v${pin}_pattern ${pin}_pattern 0 dc 0"
        }
        lappend lines "b${pin}_drive ${pin}_drive 0 v = v(vdd) * v(${pin}_pattern)"
        lappend lines "r${pin} ${pin}_drive $pin 1k"
        lappend lines "c${pin} $pin 0 5f"
    }

    if {$cosim} {
        set library [file join $root build cosim tafmon_trim_cosim.so]
        if {![file isfile $library]} {
            error "$library is missing: run make first"
        }
        lappend lines "" "* trim logic, co-simulated; inputs read as a share of the supply"
        set digital {}
        foreach pin $logic_inputs {
            lappend lines "b${pin}_share ${pin}_share 0 v = v($pin) / max(v(vdd), 0.2)"
            lappend digital d_$pin
        }
        set shares [lmap pin $logic_inputs {string cat $pin _share}]
        lappend lines "alogic_in \[$shares\] \[$digital\] logic_input"
        lappend lines ".model logic_input adc_bridge in_low=0.5 in_high=0.5"
        set outputs [lmap pin $logic_outputs {string cat d_ $pin}]
        lappend lines "alogic \[$digital\] \[$outputs\] trim_logic"
        lappend lines ".model trim_logic d_cosim simulation=\"$library\""
        set levels [lmap pin $logic_outputs {string cat logic_ $pin}]
        lappend lines "alogic_out \[$outputs\] \[$levels\] logic_output"
        lappend lines ".model logic_output dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n"
        foreach bit {4 3 2 1 0} {
            lappend lines "rlogic_trim$bit logic_trim$bit 0 1meg"
        }
        set source {v(trim_select_pattern) > 0.5 ? v(logic_trim$bit) : v(force${bit}_pattern)}
        set centre {v(trim_select_pattern) > 0.5 ? v(logic_centre) : 0}
    } else {
        set source {v(force${bit}_pattern)}
        set centre 0
    }
    lappend lines "" "* centring segment, from the logic in test mode, else out"
    lappend lines "bcentre_drive centre_drive 0 v = v(vdd) * ($centre)"
    lappend lines "rcentre centre_drive centre 1k"
    lappend lines "ccentre centre 0 5f"
    lappend lines "" "* trim pins, from the logic or forced"
    foreach bit {4 3 2 1 0} {
        lappend lines "btrim${bit}_drive trim${bit}_drive 0 v = v(vdd) * ([subst $source])"
        lappend lines "rtrim$bit trim${bit}_drive trim$bit 1k"
        lappend lines "ctrim$bit trim$bit 0 5f"
    }
    return [join $lines \n]
}

proc tester::write_deck {path title lines} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel
}

# Control lines that force the trim pins to a code, as a .control fragment.
proc tester::force_code {code} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines "alter vforce${bit}_pattern dc = [expr {($code >> $bit) & 1}]"
    }
    return $lines
}

# Control lines that force the trim pins to the code held in vector name.
proc tester::force_vector {name} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines "let force_bit = floor($name / [expr {1 << $bit}]) - 2 * floor($name / [expr {2 << $bit}])"
        lappend lines "alter vforce${bit}_pattern dc = \$&force_bit"
    }
    return $lines
}

# Control lines that hold the tester's patterns low, so that later runs
# see the forced code in normal mode.
proc tester::hold_patterns {pins} {
    set lines {}
    foreach pin $pins {
        lappend lines "alter @v${pin}_pattern\[pwl\] = \[ 0 0 1 0 \]" "alter v${pin}_pattern dc = 0"
    }
    return $lines
}

# Control lines that measure both thresholds at the current code and
# temperature, and report them on a line of their own.
proc tester::threshold_lines {name} {
    return [list \
        "source benches/thresholds/falling.ngs" \
        "source benches/thresholds/rising.ngs" \
        "echo \"tester: $name falling \$falling_v rising \$rising_v\""]
}

proc tester::falling_lines {name} {
    return [list \
        "source benches/thresholds/falling.ngs" \
        "echo \"tester: $name falling \$falling_v\""]
}

# Thresholds reported by threshold_lines or falling_lines, as a dict of
# name to {falling rising}.
proc tester::reported {text} {
    set found [dict create]
    foreach {line name falling rising} [regexp -all -inline -line {^tester: (\S+) falling (\S+)(?: rising (\S+))?$} $text] {
        foreach value [list $falling {*}[expr {$rising eq {} ? {} : [list $rising]}]] {
            if {![string is double -strict $value]} {
                error "threshold '$value' of $name is not a number"
            }
        }
        dict set found $name [list $falling $rising]
    }
    return $found
}

proc tester::figure {name value} {
    puts "$name = [format %.6g $value]"
}
