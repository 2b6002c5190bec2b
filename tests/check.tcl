# checks of the test files, each printing a pass or FAIL line

set passed 0
set failed 0

proc check {name script expected {tolerance 0}} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: $result"
        incr failed
        return
    }
    if {$tolerance == 0 ? $result ne $expected : abs($result - $expected) > $tolerance} {
        puts "FAIL $name: got $result, expected $expected"
        incr failed
        return
    }
    puts "pass $name"
    incr passed
}

proc check_error {name script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: returned $result where an error was expected"
        incr failed
    } elseif {![string match -nocase $pattern $result]} {
        puts "FAIL $name: error '$result' does not match '$pattern'"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

# the closing line, and a non-zero exit on any failure
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
