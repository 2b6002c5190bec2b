#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sweeps rows.tcl]
cd $root

set samples 2000
set corners {tt ss_cold ff_hot}
set out build/yield
set target 1.620
set spreads_from runs/mismatch.md

# mean and sigma of a figure in one corner's table of the mismatch record
proc spread {text corner figure} {
    if {![regexp "(?w)^## $corner\$(.*?)(^## |\\Z)" $text -> section]} {
        error "no section $corner in the mismatch record"
    }
    foreach line [split $section \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $figure} {
            lassign [lrange $cells 5 6] mean sigma
            if {![string is double -strict $mean] || ![string is double -strict $sigma]} {
                error "$figure at $corner has mean '$mean' and sigma '$sigma'"
            }
            return [list $mean $sigma]
        }
    }
    error "no $figure at $corner in the mismatch record"
}

proc normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
}

# Expected spread between the largest and smallest of 31 unit normal
# steps, found by drawing, to turn the record's step extremes into sigma.
proc step_range {} {
    expr {srand(31)}
    set total 0.0
    set trials 20000
    for {set trial 0} {$trial < $trials} {incr trial} {
        set low Inf
        set high -Inf
        for {set step 0} {$step < 31} {incr step} {
            set value [normal]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set total [expr {$total + $high - $low}]
    }
    return [expr {$total / $trials}]
}

# nominal falling thresholds of a corner's package, from its ratios
proc nominal_thresholds {package} {
    set channel [open $package r]
    set text [read $channel]
    close $channel
    if {![regexp {K_FALL_PPB = \{([^\}]*)\}} $text -> words]} {
        error "no K_FALL_PPB in $package"
    }
    set ratios {}
    foreach word [regexp -all -inline {32'd\d+} $words] {
        lappend ratios [expr {[string range $word 4 end] * 1e-9}]
    }
    if {[llength $ratios] != 32} {
        error "[llength $ratios] ratios in $package"
    }
    if {![regexp {OFFSET_V = (\S+);} $text -> offset]} {
        error "no OFFSET_V in $package"
    }
    return [lmap ratio [lreverse $ratios] {expr {(1.0 + $offset) / $ratio}}]
}

proc run_corner {corner} {
    global out samples spreads_from root
    set folder [file join $out $corner]
    file delete -force $folder
    file mkdir $folder

    # the model's parameters at the corner, from its block runs
    set command [list signoff sim signoff/tafmon.toml model --corner $corner -j 1 --out $folder/model]
    if {[catch {exec {*}$command > $folder/model.log 2>@1} message]} {
        error "$command failed: $message (see $folder/model.log)"
    }
    set package [file join $folder model spec model $corner tafmon_corner.sv]
    if {![file isfile $package]} {
        error "the model bench wrote no $package"
    }

    # spreads of the mismatch record
    set channel [open $spreads_from r]
    set record [read $channel]
    close $channel
    lassign [spread $record $corner comparator.offset_mv] offset_mean offset_sigma_mv
    lassign [spread $record $corner divider.vth16_v] vth16_mean vth16_sigma
    set step_max [lindex [spread $record $corner divider.step_max_mv] 0]
    set step_min [lindex [spread $record $corner divider.step_min_mv] 0]
    set step_sigma_mv [expr {($step_max - $step_min) / [step_range]}]
    set ratio_sigma [expr {$vth16_sigma / $vth16_mean}]

    # draws: an offset, a common ratio error and a walk of step errors
    # away from code 16 for each sample
    set thresholds [nominal_thresholds $package]
    regexp {OFFSET_V = (\S+);} [exec cat $package] -> offset_typical
    expr {srand(2026)}
    set channel [open $folder/draws.txt w]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set offset [expr {$offset_typical + 1e-3 * $offset_sigma_mv * [normal]}]
        set common [expr {$ratio_sigma * [normal]}]
        set steps {}
        for {set step 0} {$step < 31} {incr step} {
            lappend steps [expr {1e-3 * $step_sigma_mv * [normal]}]
        }
        set errors {}
        for {set code 0} {$code < 32} {incr code} {
            set shift 0.0
            for {set step 16} {$step < $code} {incr step} {
                set shift [expr {$shift + [lindex $steps $step]}]
            }
            for {set step $code} {$step < 16} {incr step} {
                set shift [expr {$shift - [lindex $steps $step]}]
            }
            # a ratio higher by e lowers the threshold by about e of itself
            lappend errors [format %.4e [expr {$common - $shift / [lindex $thresholds $code]}]]
        }
        puts $channel "$sample [format %.6e $offset] [join $errors]"
    }
    close $channel

    # the search on the model
    set build [list verilator --binary --timing --threads 1 --build-jobs 1 --timescale 1ns/1ps \
        --top-module tafmon_yield_tb -Mdir $folder/obj $package model/tafmon_model.sv \
        model/tafmon_model_corner.sv benches/model/tafmon_model_logic.sv rtl/tafmon_trim.sv \
        benches/model/tafmon_yield_tb.sv]
    if {[catch {exec {*}$build > $folder/build.log 2>@1} message]} {
        error "verilator failed on $corner (see $folder/build.log)"
    }
    if {[catch {exec $folder/obj/Vtafmon_yield_tb +draws=$folder/draws.txt > $folder/run.log 2>@1} message]} {
        error "the yield bench failed on $corner: $message (see $folder/run.log)"
    }
    set channel [open $folder/spreads.txt w]
    puts $channel [list offset_sigma_mv $offset_sigma_mv ratio_sigma $ratio_sigma step_sigma_mv $step_sigma_mv \
        offset_typical_mv [expr {1e3 * $offset_typical}]]
    close $channel
}

proc read_corner {corner} {
    global out samples target
    set folder [file join $out $corner]
    set channel [open $folder/run.log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^yield: end$} $text]} {
        error "the yield run at $corner did not finish (see $folder/run.log)"
    }
    set rows {}
    foreach {line sample code untrimmed trimmed} [regexp -all -inline -line \
            {^sample (\d+) code (\d+) untrimmed (\S+) trimmed (\S+)$} $text] {
        lappend rows [list $code [expr {1e3 * ($untrimmed - $target)}] [expr {1e3 * ($trimmed - $target)}]]
    }
    if {[llength $rows] != $samples} {
        error "[llength $rows] samples at $corner, not $samples"
    }
    set channel [open $folder/spreads.txt r]
    set spreads [read $channel]
    close $channel
    return [list $rows $spreads]
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean [expr {sqrt($square / ($count - 1))}]]
}

# mV with a sign, where a value that rounds to zero shows none
proc millivolts {value} {
    set text [format %+.2f $value]
    if {$text in {-0.00 +0.00}} {
        return 0.00
    }
    return $text
}

proc outside {values limit} {
    set count 0
    foreach value $values {
        if {abs($value) > $limit} { incr count }
    }
    return $count
}

lassign $argv mode corner
switch -- $mode {
    start {
        rows::start $out
    }
    list {
        puts $corners
    }
    run {
        if {[catch {run_corner $corner} message]} {
            puts stderr "yield: $message"
            exit 1
        }
    }
    report {
        set started [rows::started $out yield]
        set lines {}
        lappend lines "# Trim yield on the model" ""
        lappend lines "Generated by sweeps/yield.tcl (\`make yield\`) on commit $started. At each corner the model bench ran first, so that the model's parameters are those of the block runs with the core as signoff/tafmon.toml gives it (extracted comparator and bias). The real-number model then ran the trim logic's search (rtl/tafmon_trim.sv, Verilator), on the centred ratios that the logic selects in test mode, for $samples samples, each with a comparator offset and divider ratio errors drawn from the spreads of the mismatch record (runs/mismatch.md) with a fixed seed. The thresholds are the model's falling thresholds, with the centring segment out, at code 16 (untrimmed) and at the code that the search found (trimmed), against 1.620 V." ""
        lappend lines "Each sample draws the offset from the record's comparator offset sigma about the corner's own offset, a ratio error common to every code from the sigma of the divider's code-16 threshold, and one error for each of the 31 steps, whose sigma is the record's mean spread between the largest and smallest step over the expected range of 31 normal draws. The model has no temperature term: each corner is searched and read at its own temperature (27, -40 and 85 C), and the drift of a code trimmed at 27 C is in runs/temperature.md, on transistors." ""
        lappend lines "## Summary" ""
        lappend lines "| corner | offset sigma (mV) | ratio sigma (ppm) | step sigma (mV) | untrimmed mean | untrimmed sigma | untrimmed outside +-15 mV | outside +-10 mV | trimmed least | trimmed greatest | trimmed outside +-15 mV | outside +-10 mV |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
        set histograms {}
        set problems {}
        foreach corner $corners {
            if {[catch {read_corner $corner} result]} {
                lappend problems "$corner: $result"
                lappend lines "| $corner | failed: $result |||||||||||"
                continue
            }
            lassign $result rows spreads
            set untrimmed [lmap row $rows {lindex $row 1}]
            set trimmed [lmap row $rows {lindex $row 2}]
            lassign [statistics $untrimmed] untrimmed_low untrimmed_high untrimmed_mean untrimmed_sigma
            lassign [statistics $trimmed] trimmed_low trimmed_high trimmed_mean trimmed_sigma
            set share {}
            foreach values [list $untrimmed $trimmed] {
                foreach limit {15 10} {
                    set count [outside $values $limit]
                    lappend share "$count ([format %.2f [expr {100.0 * $count / $samples}]] %)"
                }
            }
            lappend lines [format "| %s | %.2f | %.0f | %.4f | %s mV | %.2f mV | %s | %s | %s mV | %s mV | %s | %s |" $corner \
                [dict get $spreads offset_sigma_mv] [expr {1e6 * [dict get $spreads ratio_sigma]}] [dict get $spreads step_sigma_mv] \
                [millivolts $untrimmed_mean] $untrimmed_sigma {*}[lrange $share 0 1] [millivolts $trimmed_low] [millivolts $trimmed_high] {*}[lrange $share 2 3]]
            dict set histograms $corner [list $untrimmed $trimmed [lmap row $rows {lindex $row 0}]]
        }

        # histograms in 1 mV bins, each bin from its lower edge
        foreach corner [dict keys $histograms] {
            lassign [dict get $histograms $corner] untrimmed trimmed codes
            lappend lines "" "## $corner" "" "| error (mV) | untrimmed | trimmed |" "|---|---|---|"
            set all [concat $untrimmed $trimmed]
            set first [expr {int(floor([tcl::mathfunc::min {*}$all]))}]
            set last [expr {int(floor([tcl::mathfunc::max {*}$all]))}]
            for {set bin $first} {$bin <= $last} {incr bin} {
                set counts {}
                foreach values [list $untrimmed $trimmed] {
                    set count 0
                    foreach value $values {
                        if {$value >= $bin && $value < $bin + 1} { incr count }
                    }
                    lappend counts $count
                }
                lappend lines [format "| %+d to %+d | %d | %d |" $bin [expr {$bin + 1}] {*}$counts]
            }
            set found {}
            foreach code [lsort -integer -unique $codes] {
                lappend found "$code: [llength [lsearch -all -exact $codes $code]]"
            }
            lappend lines "" "Codes found: [join $found {, }]."
        }
        # the model bench's figures and thresholds at every code, from the
        # same runs, for the datasheet
        lappend lines "" "## Model parameters" "" "Printed by the model bench (benches/model.tcl) in the runs above. The comparator and the bias are extracted, the divider and the delay are schematics. The model's falling thresholds at codes 0, 16 and 31, its rising threshold at code 16, its reset delay and its assertion time on the dip bench's step are compared with the transistors'." ""
        set names {vth_error_mv vth0_error_mv vth31_error_mv vth_model_v vth_transistor_v rise_error_mv offset_mv resolve_tau_us resolve_swing_mv resolve_fit_pct charge_current_na capacitance_pf schmitt_v tap_tau_us propagation_us bias_loss_v delay_model_us delay_block_us delay_error_pct assert_model_us assert_transistor_us assert_error_pct}
        lappend lines "| figure | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
        set table [dict create]
        set codes_csv [list "# generated by sweeps/yield.tcl (make yield) on commit $started" "corner,code,falling_v,rising_v"]
        foreach corner $corners {
            if {[catch {
                set channel [open [file join $out $corner model.log] r]
                set output [read $channel]
                close $channel
                dict set table $corner [rows::figures $output model]
                set channel [open [file join $out $corner model spec model $corner divider.log] r]
                set divider [read $channel]
                close $channel
                set offset [expr {1e-3 * [lindex [dict get $table $corner offset_mv] 0]}]
                set count 0
                foreach {line code falling rising} [regexp -all -inline -line \
                        {^divider: code (\d+) falling (\S+) rising (\S+) mV from 1.620 V$} $divider] {
                    lappend codes_csv [format "%s,%d,%.6f,%.6f" $corner $code \
                        [expr {(1.62 + $falling / 1e3) * (1.0 + $offset)}] [expr {(1.62 + $rising / 1e3) * (1.0 + $offset)}]]
                    incr count
                }
                if {$count != 32} {
                    error "$count codes in the divider run at $corner"
                }
            } message]} {
                lappend problems "$corner model figures: $message"
            }
        }
        foreach name $names {
            set cells {}
            foreach corner $corners {
                lappend cells [expr {[dict exists $table $corner $name] ? [lindex [dict get $table $corner $name] 0] : "missing"}]
            }
            lappend lines "| $name | [join $cells { | }] |"
        }
        lappend lines "" "The thresholds of the model at every code and corner, (vref + offset) / k, are in runs/codes.csv, written beside this record."
        set channel [open runs/codes.csv w]
        puts $channel [join $codes_csv \n]
        close $channel

        if {[llength $problems]} {
            lappend lines "" "## Failures" "" {*}[lmap problem $problems {string cat "- " $problem}]
        }
        set channel [open runs/yield.md w]
        puts $channel [join $lines \n]
        close $channel
        puts "runs/yield.md written"
        if {[llength $problems]} {
            exit 1
        }
    }
    default {
        puts stderr "usage: tclsh sweeps/yield.tcl start|list|run CORNER|report"
        exit 2
    }
}
