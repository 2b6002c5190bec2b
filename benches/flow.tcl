#!/usr/bin/env tclsh

namespace eval flow {
    variable design tafmon_trim
    variable platform sky130hd
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one step's metrics: a flat JSON object of names and numbers or strings
proc flow::metrics {path} {
    set text [string trim [read_text $path]]
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "$path is not a JSON object"
    }
    set pair {\s*"([^"\\]*)"\s*:\s*("[^"\\]*"|[^\s,"{}\[\]]+)\s*}
    set metrics [dict create]
    if {[string trim $body] eq ""} {
        return $metrics
    }
    foreach entry [split $body ,] {
        if {![regexp "^$pair\$" $entry -> name value]} {
            error "$path: unreadable entry '[string trim $entry]'"
        }
        dict set metrics $name [string trim $value \"]
    }
    return $metrics
}

proc flow::number {metrics name path} {
    if {![dict exists $metrics $name]} {
        error "$path has no $name"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        error "$path: $name is '$value', not a number"
    }
    return $value
}

# OpenSTA gives 1e30 where no path was timed
proc flow::slack {metrics name path} {
    set value [number $metrics $name $path]
    if {abs($value) >= 1e29} {
        error "$path: $name is $value, so no path was timed"
    }
    return $value
}

# The slacks are OpenSTA's worst over every corner that the last step read,
# so that step must have read both and timed the derated SDC.
proc flow::check_setup {report_log sdc} {
    set log [read_text $report_log]
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib\$" $log]} {
            error "$report_log: no $corner Liberty was read"
        }
    }
    set constraints [read_text $sdc]
    foreach {side factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$side (\\S+)\$" $constraints -> value]
            || ![string is double -strict $value] || $value != $factor} {
            error "$sdc: no $side derate of $factor"
        }
    }
}

proc flow::figures {route_metrics report_metrics report_log sdc} {
    check_setup $report_log $sdc

    set violations [number [metrics $route_metrics] detailedroute__route__drc_errors $route_metrics]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "$route_metrics: $violations is not a count of violations"
    }

    set report [metrics $report_metrics]
    return [dict create \
        route_violations $violations \
        setup_slack_ns [slack $report finish__timing__setup__ws $report_metrics] \
        hold_slack_ns [slack $report finish__timing__hold__ws $report_metrics]]
}

proc flow::run {root folder} {
    variable design
    variable platform
    global env

    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work

    # abc hangs with a long TMPDIR
    set env(TMPDIR) /tmp
    set log [file join $folder flow.log]
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish]
    if {[catch {exec {*}$command >& $log} message]} {
        error "the flow stopped ($message), see $log"
    }

    set logs [file join $work logs $platform $design base]
    set results [file join $work results $platform $design base]
    return [figures [file join $logs 5_2_route.json] [file join $logs 6_report.json] \
        [file join $logs 6_report.log] [file join $results 6_1_fill.sdc]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    file mkdir $folder
    cd $folder

    if {[catch {flow::run $root $folder} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
