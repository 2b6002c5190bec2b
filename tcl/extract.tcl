package require Tcl 8.6

namespace eval extract {
    namespace export read_raw vector crossing delay worst
}

# raw files

# Reads every plot of an ngspice raw file, binary or ASCII, real data only.
# Returns a list of dicts with keys title, plotname, names and data, where
# data maps each lower-case vector name to its list of values.
proc extract::read_raw {path} {
    if {![file isfile $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set position 0
    while {$position < [string length $bytes]} {
        lassign [parse_plot $path $bytes $position] plot position
        lappend plots $plot
        while {$position < [string length $bytes] && [string is space [string index $bytes $position]]} {
            incr position
        }
    }
    return $plots
}

proc extract::header_line {path bytes position} {
    set end [string first "\n" $bytes $position]
    if {$end < 0} {
        error "raw file $path ends inside its header"
    }
    return [list [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"] [expr {$end + 1}]]
}

proc extract::parse_plot {path bytes position} {
    set header {}
    while 1 {
        lassign [header_line $path $bytes $position] line position
        if {$line in {Binary: Values:}} {
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path has an unreadable header line: [string range $line 0 60]"
        }
        dict set header $key $value
        if {$key eq "Variables"} {
            foreach required {{No. Variables} {No. Points} Flags Plotname} {
                if {![dict exists $header $required]} {
                    error "raw file $path lacks '$required' before its variables"
                }
            }
            set count [dict get $header {No. Variables}]
            if {![string is integer -strict $count] || $count < 1} {
                error "raw file $path gives a bad variable count: $count"
            }
            set names {}
            for {set index 0} {$index < $count} {incr index} {
                lassign [header_line $path $bytes $position] line position
                if {[llength $line] < 3 || [lindex $line 0] != $index} {
                    error "raw file $path has a bad variable line: $line"
                }
                lappend names [string tolower [lindex $line 1]]
            }
        }
    }
    if {![info exists names]} {
        error "raw file $path has no variable list"
    }
    if {[string match *complex* [dict get $header Flags]]} {
        error "raw file $path holds complex data, which is not read here"
    }
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $points] || $points < 1} {
        error "raw file $path gives a bad point count: $points"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]

    if {$line eq "Binary:"} {
        set size [expr {8 * $count * $points}]
        if {[string length $bytes] - $position < $size} {
            set found [expr {([string length $bytes] - $position) / (8 * $count)}]
            error "raw file $path is truncated: $found of $points points"
        }
        binary scan $bytes @${position}q[expr {$count * $points}] values
        incr position $size
        set index 0
        foreach value $values {
            lset columns [expr {$index % $count}] end+1 $value
            incr index
        }
    } else {
        set text [string range $bytes $position end]
        set places [regexp -all -inline -indices {\S+} $text]
        set needed [expr {($count + 1) * $points}]
        if {[llength $places] < $needed} {
            error "raw file $path is truncated: [expr {[llength $places] / ($count + 1)}] of $points points"
        }
        set index 0
        foreach place [lrange $places 0 [expr {$needed - 1}]] {
            set word [string range $text {*}$place]
            set column [expr {$index % ($count + 1)}]
            if {$column == 0} {
                if {$word != $index / ($count + 1)} {
                    error "raw file $path is garbled at point [expr {$index / ($count + 1)}]"
                }
            } elseif {![string is double -strict $word]} {
                error "raw file $path is garbled at point [expr {$index / ($count + 1)}]: '$word'"
            } else {
                lset columns [expr {$column - 1}] end+1 $word
            }
            incr index
        }
        incr position [expr {[lindex $places [expr {$needed - 1}] 1] + 1}]
    }

    foreach value [concat {*}$columns] {
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "raw file $path holds a value that is not finite"
        }
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    set plot [dict create title [dict get $header Title] plotname [dict get $header Plotname] names $names data $data]
    return [list $plot $position]
}

proc extract::vector {plot name} {
    set name [string tolower $name]
    if {![dict exists $plot data $name]} {
        error "plot '[dict get $plot plotname]' has no vector $name (it has [join [dict get $plot names] {, }])"
    }
    return [dict get $plot data $name]
}

# crossings

# First place along the data where ys crosses level in the given direction,
# after xs passes -after (in the direction of the data), interpolated
# linearly. Fails when there is none, or when it lies beyond -before.
proc extract::crossing {xs ys level edge args} {
    set options [dict merge {-after {} -before {}} $args]
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "crossing needs two equal vectors of two points or more"
    }
    set after [dict get $options -after]
    set before [dict get $options -before]
    set direction [expr {[lindex $xs end] >= [lindex $xs 0] ? 1 : -1}]

    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        if {$after ne {} && $direction * ($x1 - $after) <= 0} {
            continue
        }
        set y0 [expr {[lindex $ys [expr {$index - 1}]] - $level}]
        set y1 [expr {[lindex $ys $index] - $level}]
        set crossed [expr {$edge eq "rise" ? ($y0 < 0 && $y1 >= 0) : ($y0 > 0 && $y1 <= 0)}]
        if {!$crossed} {
            continue
        }
        set x [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        if {$after ne {} && $direction * ($x - $after) <= 0} {
            continue
        }
        if {$before ne {} && $direction * ($x - $before) > 0} {
            error "the $edge crossing of $level arrives late, at $x, beyond $before"
        }
        return $x
    }
    error "no $edge crossing of $level was found"
}

# Time from an event on one signal to an event on another. Each event is a
# list {vector level edge}; the second must follow the first, and come
# before -before if that is given.
proc extract::delay {plot trigger target args} {
    set options [dict merge {-after {} -before {}} $args]
    set time [vector $plot time]
    set previous -Inf
    foreach moment $time {
        if {$moment < $previous} {
            error "time runs backwards in plot '[dict get $plot plotname]'"
        }
        set previous $moment
    }
    lassign $trigger name level edge
    set start [crossing $time [vector $plot $name] $level $edge -after [dict get $options -after]]
    lassign $target name level edge
    set stop [crossing $time [vector $plot $name] $level $edge -after $start -before [dict get $options -before]]
    return [expr {$stop - $start}]
}

# worst case over seeds

# Returns {value seed} for the worst of a dict seed -> value, where worst is
# max, min or the one farthest from a -target.
proc extract::worst {values how args} {
    if {[dict size $values] == 0} {
        error "worst needs one value or more"
    }
    set options [dict merge {-target {}} $args]
    set chosen {}
    dict for {seed value} $values {
        if {![string is double -strict $value]} {
            error "seed $seed has no numeric value: '$value'"
        }
        switch -- $how {
            max { set score $value }
            min { set score [expr {-$value}] }
            farthest { set score [expr {abs($value - [dict get $options -target])}] }
            default { error "worst takes max, min or farthest, not $how" }
        }
        if {$chosen eq {} || $score > [lindex $chosen 2]} {
            set chosen [list $value $seed $score]
        }
    }
    return [lrange $chosen 0 1]
}
