set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/flow.tcl
set cases $root/tests/cases/flow

source $root/tests/check.tcl

proc figures {route report {log report.log} {sdc fill.sdc}} {
    global cases
    return [flow::figures $cases/$route $cases/$report $cases/$log $cases/$sdc]
}

# a clean run
set good [figures route.json report.json]
check "route violations after the last iteration" {dict get $good route_violations} 0
check "setup slack" {dict get $good setup_slack_ns} 8.20651 1e-9
check "hold slack" {dict get $good hold_slack_ns} 0.0793532 1e-9
check "three figures" {lsort [dict keys $good]} {hold_slack_ns route_violations setup_slack_ns}

# misses keep their count and sign
check "violations left, not the first iteration's" {dict get [figures route_violations.json report.json] route_violations} 2
set violated [figures route.json report_violated.json]
check "negative setup slack" {dict get $violated setup_slack_ns} -1.25 1e-9
check "negative hold slack" {dict get $violated hold_slack_ns} -0.042 1e-9

# reports that must fail
check_error "hold slack missing" {figures route.json report_no_hold.json} "*has no finish__timing__hold__ws"
check_error "route metrics missing" {figures absent.json report.json} "no file *absent.json"
check_error "final report missing" {figures route.json report.json absent.log} "no file *absent.log"
check_error "truncated metrics" {figures route.json report_truncated.json} "*not a JSON object"
check_error "slack that is no number" {figures route.json report_not_number.json} "*finish__timing__hold__ws is 'N/A', not a number"
check_error "no path timed" {figures route.json report_untimed.json} "*no path was timed"
check_error "fast corner not read" {figures route.json report.json report_slow_only.log} "*no fast Liberty was read"
check_error "late derate missing" {figures route.json report.json report.log fill_no_late_derate.sdc} "*no late derate of 1.05"

finish
