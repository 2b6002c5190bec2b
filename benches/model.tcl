#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tester.tcl]

set options [tester::options "tclsh benches/model.tcl" {[--process tt|ss|ff] [--dir FOLDER] [--package FILE]} \
    {--process tt --dir {} --package {}} $argv]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {tester::setup -process [dict get $options --process] -dir [dict get $options --dir]} run]} {
    fail $run
}
set folder [file normalize [dict get $run folder]]
set corner [dict get $run corner]
set vdd [dict get $corner vdd]
set reference 1.0
set started [clock milliseconds]

# models and cells at the corner; by hand the supply and temperature are given here
# Gear, as in the macro's harness: trapezoidal steps of 20 ns can flip the
# delay's discharge latch while its clear input falls slowly.
set header [concat [dict get $run models] [list ".option method=gear"]]
if {![info exists env(SIGNOFF_HEADER)]} {
    lappend header ".param vdd = $vdd" ".temp [dict get $corner temp]"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_deck {name title body} {
    global folder header
    set deck [file join $folder $name.sp]
    tester::write_deck $deck $title [concat $header [split $body \n]]
    return [tester::simulate $deck [file join $folder $name.log]]
}

# the block bench's own deck, run at this corner
proc block_bench {name} {
    global root
    set lines [split [string trimright [read_text [file join $root benches $name.sp]]] \n]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    if {[string trim [lindex $body end]] ne ".end"} {
        error "benches/$name.sp does not end with .end"
    }
    set body [lrange $body 0 end-1]
    set close [lsearch -exact -all $body .endc]
    if {[llength $close] != 1} {
        error "benches/$name.sp has [llength $close] control blocks, not one"
    }
    set body [lreplace $body $close $close "echo tester: end" .endc]
    return [run_deck $name $title [join $body \n]]
}

# figures of one kind from a log, in order
proc echoed {text pattern count what} {
    set found [regexp -all -inline -line $pattern $text]
    set values {}
    foreach {line value} $found {
        if {![string is double -strict $value]} {
            error "$what '$value' is not a number"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "[llength $values] values of $what where $count were expected"
    }
    return $values
}

# divider ratios at every code
# The divider bench reports each code's trip, where the tap meets 1.000 V,
# falling, rising and centred (test mode with the centring segment in).
if {[catch {
    set text [block_bench divider]
    set k_fall {}
    set k_rise {}
    foreach {line code falling rising} [regexp -all -inline -line \
            {^divider: code (\d+) falling (\S+) rising (\S+) mV from 1.620 V$} $text] {
        if {$code != [llength $k_fall]} {
            error "divider codes out of order at $code"
        }
        foreach value [list $falling $rising] {
            if {![string is double -strict $value]} {
                error "divider trip '$value' at code $code is not a number"
            }
        }
        lappend k_fall [expr {$reference / (1.62 + $falling / 1e3)}]
        lappend k_rise [expr {$reference / (1.62 + $rising / 1e3)}]
    }
    set k_centre {}
    foreach {line code centred} [regexp -all -inline -line \
            {^divider: code (\d+) centred (\S+) mV from 1.620 V$} $text] {
        if {$code != [llength $k_centre]} {
            error "centred divider codes out of order at $code"
        }
        if {![string is double -strict $centred]} {
            error "centred divider trip '$centred' at code $code is not a number"
        }
        lappend k_centre [expr {$reference / (1.62 + $centred / 1e3)}]
    }
    if {[llength $k_fall] != 32 || [llength $k_centre] != 32} {
        error "the divider bench reported [llength $k_fall] codes and [llength $k_centre] centred codes, not 32"
    }
} message]} {
    fail $message
}

# comparator offset
# At 1.62 V, where it decides, with its own bias. The tap is driven
# through the divider's source resistance at mid-code.
set body {
.param vhold = 1.62
vsupply supply 0 dc {vhold}
rsupply supply vdd 1
bref refsource 0 v = min(v(vdd), 1.0)
rref refsource vref 10k
cref vref 0 20f
vtap tapsource 0 dc 1.0
* source resistance at code 16: 1.2 Mohm x 0.62 x 0.38 of string plus the
* tree's gates; the tap's wire as in the top level
rtap tapsource tap 300k
ctap tap 0 12f

xbias vdd 0 nbias pbias 0 tafmon_bias
xcomparator vdd 0 tap vref nbias ok tafmon_comparator

* ok carries the top level's 36 fF of wire and the gates that it drives,
* the vdd_ok gate's input inverter and the divider's NOR input, here two
* inverters of their sizes. nbias holds still while the comparator decides.
xokp1 ok_load1 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn1 ok_load1 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xokp2 ok_load2 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn2 ok_load2 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
cok ok 0 36f
cnbias nbias 0 54f

.control
dc vtap 0.97 1.03 0.05m
meas dc trip_up find v(tapsource) when v(ok)=0.81 rise=1
dc vtap 1.03 0.97 -0.05m
meas dc trip_down find v(tapsource) when v(ok)=0.81 fall=1
let trip = (dc1.trip_up + dc2.trip_down) / 2
let offset = trip - 1.0
echo comparator: offset $&offset
echo tester: end
.endc
}
if {[catch {
    set text [run_deck comparator "comparator offset at 1.62 V" $body]
    set offset [lindex [echoed $text {^comparator: offset (\S+)$} 1 "comparator offset"] 0]
} message]} {
    fail $message
}

# comparator resolve time
# The tap is stepped by the divider itself at code 16, its string on a
# supply of its own, so that each step reaches the comparator through the
# divider's own source impedance and capacitance as in the macro, while
# the comparator and its bias hold at 1.62 V. Each overdrive is stepped to
# from 100 mV on the other side of the trip, where the comparator is
# saturated. ok is held high on the divider, so its ratio stays put.
set overdrives_mv {0.5 1 2 4 8 16 32}
set trip_guess [expr {(1.0 + $offset) / [lindex $k_fall 16]}]
set body [string map [list @OVERDRIVES@ [lmap value $overdrives_mv {expr {$value / 1e3}}] \
        @FROM@ [format %.6f [expr {$trip_guess - 0.004}]] @TO@ [format %.6f [expr {$trip_guess + 0.004}]]] {
.param vhold = 1.62
vsupply supply 0 dc {vhold}
rsupply supply vdd 1
bref refsource 0 v = min(v(vdd), 1.0)
rref refsource vref 10k
cref vref 0 20f
vstring string 0 dc @FROM@ pwl(0 @FROM@ 1 @FROM@)
bhigh high 0 v = v(string)
rtrim4 high trim4 1k
rok_hold high ok_hold 1k

xdivider string 0 0 0 0 0 trim4 ok_hold 0 0 tap tafmon_divider
xbias vdd 0 nbias pbias 0 tafmon_bias
xcomparator vdd 0 tap vref nbias ok tafmon_comparator

* the tap's wire, and ok loaded as in the offset run
ctap tap 0 12f
xokp1 ok_load1 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn1 ok_load1 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xokp2 ok_load2 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn2 ok_load2 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
cok ok 0 36f
cnbias nbias 0 54f

.control
dc vstring @FROM@ @TO@ 0.01m
meas dc trip_up find v(string) when v(ok)=0.81 rise=1
meas dc tap_up find v(tap) when v(ok)=0.81 rise=1
dc vstring @TO@ @FROM@ -0.01m
meas dc trip_down find v(string) when v(ok)=0.81 fall=1
meas dc tap_down find v(tap) when v(ok)=0.81 fall=1
let trip = (dc1.trip_up + dc2.trip_down) / 2
let ratio = (dc1.tap_up + dc2.tap_down) / (dc1.trip_up + dc2.trip_down)
echo resolve: trip $&trip ratio $&ratio
set trip = "$&trip"
set ratio = "$&ratio"
destroy all

* 2 us before each step, because each run starts from the operating point at the sweep's first level
foreach overdrive @OVERDRIVES@
  let low = $trip - 0.1 / $ratio
  let high = $trip + $overdrive / $ratio
  alter @vstring[pwl] = [ 0 $&low 2u $&low 2.001u $&high 42u $&high ]
  tran 10n 42u
  let resolved = -1
  meas tran resolved when v(ok)=0.81 rise=1 from=2u
  let up = resolved - 2.0005u
  set up = "$&up"
  destroy all
  let high = $trip + 0.1 / $ratio
  let low = $trip - $overdrive / $ratio
  alter @vstring[pwl] = [ 0 $&high 2u $&high 2.001u $&low 42u $&low ]
  tran 10n 42u
  let resolved = -1
  meas tran resolved when v(ok)=0.81 fall=1 from=2u
  let down = resolved - 2.0005u
  set down = "$&down"
  destroy all
  echo resolve: overdrive $overdrive up $up down $down
end
echo tester: end
.endc
}]
if {[catch {
    set text [run_deck resolve "comparator resolve time at 1.62 V, stepped by the divider at code 16" $body]
    if {![regexp -line {^resolve: trip (\S+) ratio (\S+)$} $text -> resolve_trip resolve_ratio]} {
        error "the resolve run reported no trip"
    }
    foreach value [list $resolve_trip $resolve_ratio] {
        if {![string is double -strict $value] || $value <= 0} {
            error "resolve figure '$value' is not a positive number"
        }
    }
    set points {}
    foreach {line overdrive up down} [regexp -all -inline -line {^resolve: overdrive (\S+) up (\S+) down (\S+)$} $text] {
        foreach value [list $overdrive $up $down] {
            if {![string is double -strict $value]} {
                error "resolve figure '$value' is not a number"
            }
        }
        if {$up <= 0 || $down <= 0} {
            error "the comparator did not resolve [expr {$overdrive * 1e3}] mV within 40 us"
        }
        lappend points [list $overdrive [expr {max($up, $down)}]]
    }
    if {[llength $points] != [llength $overdrives_mv]} {
        error "resolve times at [llength $points] overdrives, not [llength $overdrives_mv]"
    }
} message]} {
    fail $message
}

set dip_level [expr {1.62 - 0.05}]

# The divider's tap lags the supply through the string's resistance and
# the comparator's input. Its time constant is taken from a step of 20 mV
# down to the level of the dip bench's step, 50 mV below the target, at
# code 16 with ok held high on the divider and the comparator on the tap.
set body [string map [list @START@ [expr {$dip_level + 0.02}] @DIP@ $dip_level] {
vsupply supply 0 pwl(0 0 10u @START@ 30u @START@ 30.001u @DIP@ 40u @DIP@)
rsupply supply vdd 1
bref refsource 0 v = min(v(vdd), 1.0)
rref refsource vref 10k
cref vref 0 20f
bhigh high 0 v = v(vdd)
rtrim4 high trim4 1k
rok_hold high ok_hold 1k

xdivider vdd 0 0 0 0 0 trim4 ok_hold 0 0 tap tafmon_divider
xbias vdd 0 nbias pbias 0 tafmon_bias
xcomparator vdd 0 tap vref nbias ok tafmon_comparator

* the top level's wires on tap and the bias, and ok loaded as in the
* resolve run
ctap tap 0 12f
xokp1 ok_load1 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn1 ok_load1 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xokp2 ok_load2 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn2 ok_load2 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
cok ok 0 36f
cnbias nbias 0 54f
cpbias pbias 0 24f

.control
tran 10n 40u 0 10n
meas tran before find v(tap) at=29.9u
meas tran after find v(tap) at=39.9u
let level = before - 0.632 * (before - after)
let crossed = -1
meas tran crossed when v(tap)=$&level fall=1 from=30u
let tau = crossed - 30.0005u
echo tap: before $&before after $&after tau $&tau
echo tester: end
.endc
}]
if {[catch {
    set text [run_deck tap "divider tap's time constant at [format %.3f $dip_level] V" $body]
    if {![regexp -line {^tap: before (\S+) after (\S+) tau (\S+)$} $text -> tap_before tap_after tap_tau]} {
        error "the tap run reported no time constant"
    }
    foreach value [list $tap_before $tap_after $tap_tau] {
        if {![string is double -strict $value]} {
            error "tap figure '$value' is not a number"
        }
    }
    if {$tap_before - $tap_after < 0.005 || $tap_tau <= 0 || $tap_tau > 2e-6} {
        error "the tap fell from $tap_before to $tap_after V with a time constant of $tap_tau s"
    }
} message]} {
    fail $message
}

# The model's time from a step of the tap, 100 mV above the trip to the
# overdrive below it: the tap's first-order lag feeds the comparator's
# first-order stage, which leaves its clip when the tap passes the swing.
# After that the state is -overdrive + p e^(-t/lag) + q e^(-t/tau).
proc lagged_resolve {tau swing lag overdrive} {
    set start 0.1
    set held [expr {min($swing, $start)}]
    set left [expr {$held + $overdrive}]
    if {$lag <= 0} {
        return [expr {$tau * log($left / $overdrive)}]
    }
    set unclipped [expr {$lag * log(($start + $overdrive) / $left)}]
    if {abs($lag - $tau) < 1e-4 * $tau} {
        set lag [expr {$tau * 1.0001}]
    }
    set p [expr {$left * $lag / ($lag - $tau)}]
    set q [expr {$left - $p}]
    set low 0.0
    set high [expr {$tau * log($left / $overdrive) + 2 * $lag}]
    while {-$overdrive + $p * exp(-$high / $lag) + $q * exp(-$high / $tau) > 0} {
        set high [expr {2 * $high}]
    }
    for {set round 0} {$round < 40} {incr round} {
        set middle [expr {($low + $high) / 2}]
        if {-$overdrive + $p * exp(-$middle / $lag) + $q * exp(-$middle / $tau) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$unclipped + ($low + $high) / 2}]
}

proc worst_fit {tau swing lag points} {
    set worst 0.0
    foreach point $points {
        lassign $point overdrive time
        set fitted [lagged_resolve $tau $swing $lag $overdrive]
        set worst [expr {max($worst, abs($fitted - $time) / $time)}]
    }
    return $worst
}

# tau and swing fitted on the slower direction with the measured tap lag
# in front: for each swing on a grid, tau by golden section on the worst
# relative error, and the pair with the smallest worst error kept
if {[catch {
    set fit_error Inf
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set step 0} {$step <= 300} {incr step} {
        set trial_swing [expr {1e-3 * 10 ** ($step / 100.0)}]
        set low [expr {log(2e-8)}]
        set high [expr {log(2e-5)}]
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        set left_error [worst_fit [expr {exp($left)}] $trial_swing $tap_tau $points]
        set right_error [worst_fit [expr {exp($right)}] $trial_swing $tap_tau $points]
        for {set round 0} {$round < 40} {incr round} {
            if {$left_error < $right_error} {
                set high $right
                set right $left
                set right_error $left_error
                set left [expr {$high - $golden * ($high - $low)}]
                set left_error [worst_fit [expr {exp($left)}] $trial_swing $tap_tau $points]
            } else {
                set low $left
                set left $right
                set left_error $right_error
                set right [expr {$low + $golden * ($high - $low)}]
                set right_error [worst_fit [expr {exp($right)}] $trial_swing $tap_tau $points]
            }
        }
        set trial_tau [expr {exp(($low + $high) / 2)}]
        set worst [worst_fit $trial_tau $trial_swing $tap_tau $points]
        if {$worst < $fit_error} {
            set fit_error $worst
            set tau $trial_tau
            set swing $trial_swing
        }
    }
    if {$fit_error == Inf} {
        error "no resolve fit was found"
    }
} message]} {
    fail $message
}

# supply kick: the comparator's falling decision on the same step, once at a
# steady supply and once with the supply falling from the corner's level to
# the dip's in 100 ns as the step arrives. The mirror's gate lags the fall,
# which hastens the decision; the model's equation turns the time saved into
# volts of input a volt of supply.
set kick_overdrive 0.016
set body [string map [list @VDD@ $vdd @DIP@ $dip_level @HIGH@ [expr {1.0 + $offset + 0.1}] \
        @LOW@ [expr {1.0 + $offset - $kick_overdrive}]] {
vsupply supply 0 dc @VDD@ pwl(0 @VDD@ 10u @VDD@)
rsupply supply vdd 1
bref refsource 0 v = min(v(vdd), 1.0)
rref refsource vref 10k
cref vref 0 20f
vtap tapsource 0 pwl(0 @HIGH@ 5u @HIGH@ 5.001u @LOW@ 10u @LOW@)
rtap tapsource tap 300k
ctap tap 0 12f

xbias vdd 0 nbias pbias 0 tafmon_bias
xcomparator vdd 0 tap vref nbias ok tafmon_comparator
* ok loaded as in the resolve run
xokp1 ok_load1 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn1 ok_load1 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xokp2 ok_load2 ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xokn2 ok_load2 ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
cok ok 0 36f
cnbias nbias 0 54f
cpbias pbias 0 24f

.control
foreach fall 0 1
  if $fall = 1
    alter @vsupply[pwl] = [ 0 @VDD@ 5u @VDD@ 5.1u @DIP@ 10u @DIP@ ]
  end
  tran 2n 10u 0 2n
  let share = v(ok) / (v(vdd) + 1e-3)
  let resolved = -1
  meas tran resolved when share=0.5 fall=1 from=5u
  let time = resolved - 5.0005u
  echo kick: fall $fall time $&time
  destroy all
end
echo tester: end
.endc
}]

# the model's resolve time on the kick run's step, with a supply fall of
# fall volts and a kick of kick volts a volt, in 1 ns steps
proc model_resolve {fall kick} {
    global tau swing kick_overdrive
    set state $swing
    set shift 0.0
    set supply 0.0
    set decay [expr {exp(-1e-9 / $tau)}]
    for {set step 1} {$step <= 20000} {incr step} {
        set level [expr {-$fall * min($step / 100.0, 1.0)}]
        set before [expr {$state + $shift}]
        set state [expr {max(-$swing, min($swing, -$kick_overdrive + ($state + $kick_overdrive) * $decay))}]
        set shift [expr {$shift * $decay + $kick * ($level - $supply)}]
        set supply $level
        set after [expr {$state + $shift}]
        if {$after <= 0} {
            return [expr {($step - 1 + $before / ($before - $after)) * 1e-9}]
        }
    }
    error "the model did not resolve the kick run's step within 20 us"
}

if {[catch {
    set text [run_deck kick "comparator's decision with and without the dip's supply fall" $body]
    set kick_times [echoed $text {^kick: fall \d time (\S+)$} 2 "kick run time"]
    lassign $kick_times kick_steady kick_falling
    if {$kick_steady <= 0 || $kick_falling <= 0} {
        error "the comparator did not resolve the kick run's step (times $kick_steady and $kick_falling s)"
    }
    set kick_fall [expr {$vdd - $dip_level}]
    set kick_saved [expr {$kick_steady - $kick_falling}]

    # bisection on the kick, the model's saving being monotonic in it
    set model_steady [model_resolve 0.0 0.0]
    set low -0.5
    set high 0.5
    foreach bound [list $low $high] {
        lappend savings [expr {$model_steady - [model_resolve $kick_fall $bound]}]
    }
    if {$kick_saved < [lindex $savings 0] || $kick_saved > [lindex $savings 1]} {
        error "a saving of [format %.4g $kick_saved] s lies outside the model's reach of $savings s"
    }
    for {set round 0} {$round < 30} {incr round} {
        set supply_kick [expr {($low + $high) / 2}]
        if {$model_steady - [model_resolve $kick_fall $supply_kick] > $kick_saved} {
            set high $supply_kick
        } else {
            set low $supply_kick
        }
    }
    set supply_kick [expr {($low + $high) / 2}]
} message]} {
    fail $message
}

# reset delay: charging current, capacitance, Schmitt threshold and the
# propagation from a fall of ok to rst_n
# The capacitor's size is read from the delay cell's netlist, and the
# kit's model of it is measured on its own.
if {[catch {
    set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST)
        : [file join $root build xschem tafmon_delay.spice]}]
    if {![regexp {(?w)^\.subckt tafmon_delay .*?^\.ends} [read_text $netlist] cell]} {
        error "no tafmon_delay in $netlist"
    }
    set capacitor {}
    foreach line [split $cell \n] {
        if {[regexp -nocase {^x\S*\s+ramp\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> settings]} {
            lappend capacitor $settings
        }
    }
    if {[llength $capacitor] != 1} {
        error "[llength $capacitor] MIM capacitors on the delay's ramp in $netlist, not one"
    }
    set capacitor [lindex $capacitor 0]
} message]} {
    fail $message
}

# The propagation is taken at the dip bench's level after a slow fall,
# which leaves the collapse guard idle.
set body [string map [list @VDD@ $vdd @CAPACITOR@ $capacitor @DIP@ $dip_level] {
vsupply supply 0 pwl(0 0 10u @VDD@ 150u @VDD@ 170u @DIP@)
rsupply supply vdd 1
bref refsource 0 v = min(v(vdd), 1.0)
rref refsource vref 10k
cref vref 0 20f
vok_pattern ok_pattern 0 pwl(0 0 60u 0 60.001u 1 180u 1 180.001u 0)
bok ok_drive 0 v = v(vdd) * v(ok_pattern)
rok ok_drive ok 1k
cok ok 0 5f

xbias vdd 0 nbias pbias 0 tafmon_bias
* the comparator on nbias, held low, as the bias's other load
vtap tap 0 dc 0.9
xcomparator vdd 0 tap vref nbias ok_comparator tafmon_comparator
cok_comparator ok_comparator 0 88f
xdelay vdd 0 ok nbias pbias vref rst_n vdd_ok tafmon_delay
breference reference 0 v = min(v(vdd), 1.0)
rreference reference vref 10k
cvdd_ok vdd_ok 0 52f
cnbias nbias 0 54f
cpbias pbias 0 24f
crst_n rst_n 0 0.5p

* the ramp's capacitor alone, measured by ac
xcapacitor plate 0 sky130_fd_pr__cap_mim_m3_1 @CAPACITOR@
vplate plate 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let capacitance = abs(imag(i(vplate))) / (2 * pi * 100k)
echo delay: capacitance $&capacitance
destroy all

tran 20n 200u
let share = v(rst_n) / (v(vdd) + 1e-3)
let released = -1
meas tran released when share=0.5 rise=1 from=60u
meas tran schmitt find v(xdelay.ramp) at=$&released
let lower = 0.25 * schmitt
let upper = 0.75 * schmitt
meas tran at_lower when v(xdelay.ramp)=$&lower rise=1 from=60u
meas tran at_upper when v(xdelay.ramp)=$&upper rise=1 from=60u
let slope = (upper - lower) / (at_upper - at_lower)
let delay = released - 60.001u
echo delay: schmitt $&schmitt slope $&slope delay $&delay
let ok_share = v(ok) / (v(vdd) + 1e-3)
let held = -1
meas tran held find share at=179.9u
let ok_fell = -1
meas tran ok_fell when ok_share=0.5 fall=1 from=170u
let asserted = -1
meas tran asserted when share=0.5 fall=1 from=170u
let propagation = asserted - ok_fell
echo delay: held $&held ok_fell $&ok_fell propagation $&propagation
destroy all

* level below which the bias-loss detector trips, supply falling slowly
alter @vsupply[pwl] = [ 0 0 10u @VDD@ 60u @VDD@ 1060u 0 ]
alter @vok_pattern[pwl] = [ 0 0 20u 0 20.001u 1 ]
tran 100n 1060u
let lost_share = v(xdelay.lost) / (v(vdd) + 1e-3)
let lost_at = -1
meas tran lost_at when lost_share=0.5 rise=1 from=60u
let lost_v = -1
meas tran lost_v find v(vdd) at=$&lost_at
echo delay: bias_loss $&lost_v
echo tester: end
.endc
}]
if {[catch {
    set text [run_deck delay "reset delay and bias-loss level at the corner supply" $body]
    set capacitance [lindex [echoed $text {^delay: capacitance (\S+)$} 1 "capacitance"] 0]
    if {![regexp -line {^delay: schmitt (\S+) slope (\S+) delay (\S+)$} $text -> schmitt slope delay_transistor]} {
        error "the delay run reported no Schmitt threshold"
    }
    foreach value [list $schmitt $slope $delay_transistor] {
        if {![string is double -strict $value] || $value <= 0} {
            error "delay figure '$value' is not a positive number"
        }
    }
    set charge_current [expr {$capacitance * $slope}]
    if {![regexp -line {^delay: held (\S+) ok_fell (\S+) propagation (\S+)$} $text -> held ok_fell propagation]} {
        error "the delay run reported no propagation"
    }
    foreach value [list $held $ok_fell $propagation] {
        if {![string is double -strict $value]} {
            error "delay figure '$value' is not a number"
        }
    }
    if {$held < 0.9} {
        error "reset was not released at [format %.3f $dip_level] V before ok fell"
    }
    if {$ok_fell < 170e-6 || $propagation <= 0} {
        error "reset did not follow the fall of ok at [format %.3f $dip_level] V"
    }
    set bias_loss [lindex [echoed $text {^delay: bias_loss (\S+)$} 1 "bias-loss level"] 0]
    if {$bias_loss <= 0} {
        error "the bias-loss detector did not trip on a slow fall of the supply"
    }
} message]} {
    fail $message
}

# the model's parameters at this corner
proc ppb_words {ratios} {
    set words {}
    foreach ratio [lreverse $ratios] {
        lappend words "32'd[expr {round($ratio * 1e9)}]"
    }
    set lines {}
    for {set index 0} {$index < 32} {incr index 4} {
        lappend lines "        [join [lrange $words $index [expr {$index + 3}]] {, }]"
    }
    return "\{\n[join $lines ,\n]\n    \}"
}

set package [file join $folder tafmon_corner.sv]
set channel [open $package w]
puts $channel "// Generated by benches/model.tcl from block runs at [dict get $corner name]\
    ([format %g $vdd] V, [dict get $corner temp] C), core as signoff gives it; do not edit."
puts $channel "// Ratios in parts per billion, code 31 first."
puts $channel "package tafmon_corner;"
puts $channel "    localparam string CORNER = \"[dict get $corner name]\";"
puts $channel "    localparam real SUPPLY_V = [format %.6g $vdd];"
puts $channel "    localparam logic \[32*32-1:0\] K_FALL_PPB = [ppb_words $k_fall];"
puts $channel "    localparam logic \[32*32-1:0\] K_RISE_PPB = [ppb_words $k_rise];"
puts $channel "    localparam logic \[32*32-1:0\] K_CENTRE_PPB = [ppb_words $k_centre];"
foreach {name value} [list OFFSET_V $offset RESOLVE_TAU_S $tau RESOLVE_SWING_V $swing SUPPLY_KICK $supply_kick \
        CHARGE_CURRENT_A $charge_current CAPACITANCE_F $capacitance SCHMITT_V $schmitt \
        TAP_TAU_S $tap_tau PROPAGATION_S $propagation BIAS_LOSS_V $bias_loss] {
    puts $channel "    localparam real $name = [format %.6e $value];"
}
puts $channel "endpackage"
close $channel
if {[dict get $options --package] ne {}} {
    file copy -force $package [dict get $options --package]
}

# transistor thresholds on the whole macro, falling at codes 0, 16 and 31
# and rising at code 16, then the dip bench's step at code 16: from the
# corner's supply to 50 mV below the falling threshold in 100 ns
# The dip runs at steps of at most 5 ns, because at 50 ns the assertion
# reads 2 % early at tt.
set dip_from 150e-6
set lines $header
lappend lines ".include \"[file join $root spice tafmon.spice]\""
lappend lines "" [tester::macro_bench {0 1.98} [dict create test_mode {0 1}] 0]
lappend lines "" ".control"
foreach code {0 31} {
    lappend lines {*}[tester::force_code $code] {*}[tester::falling_lines code$code]
}
lappend lines {*}[tester::force_code 16]
lappend lines "source benches/thresholds/falling.ngs"
lappend lines {*}[tester::hold_patterns test_mode]
lappend lines "source benches/thresholds/rising.ngs"
lappend lines "echo \"tester: code16 falling \$falling_v rising \$rising_v\""
lappend lines \
    "let dip_low = \$falling_v - 0.05" \
    "set dip_low = \"\$&dip_low\"" \
    "alter @vsupply\[pwl\] = \[ 0 0 20e-6 $vdd [format %g $dip_from] $vdd [format %g [expr {$dip_from + 100e-9}]] \$dip_low 170e-6 \$dip_low \]" \
    "tran 5n 170u 0 5n" \
    "let share = v(rst_n) / (v(vdd) + 1e-3)" \
    "let released = -1" \
    "meas tran released find share at=[format %g [expr {$dip_from - 100e-9}]]" \
    "let asserted = -1" \
    "meas tran asserted when share=0.5 fall=1 from=[format %g $dip_from]" \
    "echo \"dip: low \$dip_low released \$&released asserted \$&asserted\"" \
    "destroy all"
lappend lines "echo tester: end" ".endc"
set deck [file join $folder macro.sp]
tester::write_deck $deck "tafmon thresholds at codes 0, 16 and 31 and the dip, [dict get $corner name]" $lines
if {[catch {
    set text [tester::simulate $deck [file join $folder macro.log]]
    set reported [tester::reported $text]
    foreach code {0 16 31} {
        if {![dict exists $reported code$code]} {
            error "no threshold was reported at code $code"
        }
    }
    set falling0 [lindex [dict get $reported code0] 0]
    set falling31 [lindex [dict get $reported code31] 0]
    lassign [dict get $reported code16] falling rising
    if {![regexp -line {^dip: low (\S+) released (\S+) asserted (\S+)$} $text -> dip_low released asserted]} {
        error "the dip reported nothing"
    }
    foreach value [list $dip_low $released $asserted] {
        if {![string is double -strict $value]} {
            error "dip figure '$value' is not a number"
        }
    }
    if {$released < 0.9} {
        error "reset was not released before the dip"
    }
    if {$asserted <= $dip_from} {
        error "reset was not asserted in the dip"
    }
    set assert_transistor [expr {$asserted - $dip_from}]
} message]} {
    fail "macro run: $message"
}

# the model's thresholds, delay and dip
# The model plays the same supply pattern as the transistors' dip.
if {[catch {
    set dip [file join $folder dip_supply.txt]
    set channel [open $dip w]
    foreach {time level} [list 0 0 20e-6 $vdd $dip_from $vdd [expr {$dip_from + 100e-9}] $dip_low 170e-6 $dip_low] {
        puts $channel "[format %.9g $time] [format %.9g $level]"
    }
    close $channel
    set image [file join $folder threshold.vvp]
    exec iverilog -g2012 -o $image $package [file join $root model tafmon_model.sv] \
        [file join $root model tafmon_model_corner.sv] [file join $root benches model tafmon_threshold_tb.sv] 2>@1
    set text [exec vvp -n $image +dip=$dip +dip_from_ns=[expr {round($dip_from * 1e9)}] 2>@1]
    set channel [open [file join $folder threshold.log] w]
    puts $channel $text
    close $channel
    foreach {name pattern} {
        model_falling0 {^model: falling code 0 (\S+)$}
        model_falling16 {^model: falling code 16 (\S+)$}
        model_falling31 {^model: falling code 31 (\S+)$}
        model_rising {^model: rising code 16 (\S+)$}
        model_delay_us {^model: delay_us (\S+)$}
        model_assert_us {^model: assert_us (\S+)$}
    } {
        set value [lindex [echoed $text $pattern 1 $name] 0]
        if {$value <= 0} {
            error "$name is $value (see $folder/threshold.log)"
        }
        set $name $value
    }
} message]} {
    fail "model run: $message"
}

# figures
puts "model at [dict get $corner name], in $folder; parameters in $package"
foreach {code model transistor} [list 0 $model_falling0 $falling0 16 $model_falling16 $falling 31 $model_falling31 $falling31] {
    puts [format "falling threshold at code %d: model %.5f V, transistors %.5f V" $code $model $transistor]
}
puts [format "rising threshold at code 16: model %.5f V, transistors %.5f V" $model_rising $rising]
puts [format "resolve time behind the tap's %.3f us lag: %.3f us * ln(1 + %.1f mV / overdrive) from an ideal step, worst fit error %.1f %%" [expr {$tap_tau * 1e6}] [expr {$tau * 1e6}] [expr {$swing * 1e3}] [expr {100 * $fit_error}]]
foreach point $points {
    lassign $point overdrive time
    puts [format "  %5.1f mV: %.3f us, fitted %.3f us" [expr {$overdrive * 1e3}] [expr {$time * 1e6}] [expr {[lagged_resolve $tau $swing $tap_tau $overdrive] * 1e6}]]
}
puts [format "dip to %.4f V: reset asserted after %.3f us on transistors, %.3f us on the model" $dip_low [expr {1e6 * $assert_transistor}] $model_assert_us]
tester::figure vth_error_mv [expr {1e3 * abs($model_falling16 - $falling)}]
tester::figure vth_model_v $model_falling16
tester::figure vth_transistor_v $falling
tester::figure vth0_error_mv [expr {1e3 * abs($model_falling0 - $falling0)}]
tester::figure vth31_error_mv [expr {1e3 * abs($model_falling31 - $falling31)}]
tester::figure rise_error_mv [expr {1e3 * abs($model_rising - $rising)}]
tester::figure offset_mv [expr {1e3 * $offset}]
tester::figure resolve_tau_us [expr {1e6 * $tau}]
tester::figure resolve_swing_mv [expr {1e3 * $swing}]
tester::figure resolve_fit_pct [expr {100 * $fit_error}]
tester::figure charge_current_na [expr {1e9 * $charge_current}]
tester::figure capacitance_pf [expr {1e12 * $capacitance}]
tester::figure schmitt_v $schmitt
tester::figure tap_tau_us [expr {1e6 * $tap_tau}]
tester::figure supply_kick_mv_per_v [expr {1e3 * $supply_kick}]
tester::figure kick_steady_us [expr {1e6 * $kick_steady}]
tester::figure kick_falling_us [expr {1e6 * $kick_falling}]
tester::figure propagation_us [expr {1e6 * $propagation}]
tester::figure bias_loss_v $bias_loss
tester::figure delay_model_us $model_delay_us
tester::figure delay_block_us [expr {1e6 * $delay_transistor}]
tester::figure delay_error_pct [expr {100 * abs($model_delay_us - 1e6 * $delay_transistor) / (1e6 * $delay_transistor)}]
tester::figure assert_model_us $model_assert_us
tester::figure assert_transistor_us [expr {1e6 * $assert_transistor}]
tester::figure assert_error_pct [expr {100 * abs($model_assert_us - 1e6 * $assert_transistor) / (1e6 * $assert_transistor)}]
tester::figure run_s [expr {([clock milliseconds] - $started) / 1000.0}]
