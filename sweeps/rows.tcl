# Rows of the signoff configurations, read for the sweep reports, the
# figure lines that signoff sim prints, and the sweeps' run records.

namespace eval rows {}

# [[spec]] tables of a TOML file as a list of dicts (name figure min max
# stretch corners), enough of TOML for these files
proc rows::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set found {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne {}} { lappend found $current }
            set current [expr {$line eq {[[spec]]} ? [dict create stretch 0 corners {}] : {}}]
            continue
        }
        if {$current eq {} || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $key {
            name - figure { dict set current $key [string trim $value \"] }
            min - max {
                if {![string is double -strict $value]} {
                    error "$path: $key = $value is not a number"
                }
                dict set current $key $value
            }
            stretch { dict set current stretch [expr {$value eq "true"}] }
            corners { dict set current corners [regexp -all -inline {[A-Za-z_0-9]+} $value] }
        }
    }
    if {$current ne {}} { lappend found $current }
    return $found
}

# the figures of one bench's line of signoff sim output, as a dict of name
# to a list of values (a range a..b gives both ends)
proc rows::figures {output bench} {
    foreach line [split $output \n] {
        if {![regexp "^$bench \[^:\]*: (.*)$" $line -> list]} {
            continue
        }
        set found [dict create]
        foreach item [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                error "unparsed figure '$item' in: $line"
            }
            set values [split [string map {.. |} $value] |]
            foreach part $values {
                if {![string is double -strict $part]} {
                    error "figure $name is '$value', not a number, in: $line"
                }
            }
            dict set found $name $values
        }
        return $found
    }
    error "signoff sim printed no figures for $bench"
}

# smallest distance inside the row's limits, negative when outside
proc rows::margin {row values} {
    set margin {}
    foreach value $values {
        if {[dict exists $row min]} {
            set distance [expr {$value - [dict get $row min]}]
            if {$margin eq {} || $distance < $margin} { set margin $distance }
        }
        if {[dict exists $row max]} {
            set distance [expr {[dict get $row max] - $value}]
            if {$margin eq {} || $distance < $margin} { set margin $distance }
        }
    }
    return $margin
}

proc rows::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    }
    if {[dict exists $row min]} { return "at least [dict get $row min]" }
    return "at most [dict get $row max]"
}

# the commit that a sweep's runs simulate, the reports in runs/ aside
proc rows::start {out} {
    file delete -force $out
    file mkdir $out
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no -- . :!runs] ne {}} {
        append commit " with uncommitted changes"
    }
    set channel [open [file join $out commit] w]
    puts $channel $commit
    close $channel
}

proc rows::started {out target} {
    if {[catch {open [file join $out commit]} channel]} {
        puts stderr "no [file join $out commit]: the runs were not started by make $target"
        exit 1
    }
    set commit [string trim [::read $channel]]
    close $channel
    return $commit
}

# one signoff sim, its output and exit status kept in folder
proc rows::run {folder command} {
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open [file join $folder output.txt] w]
    puts $channel $output
    close $channel
    set channel [open [file join $folder status] w]
    puts $channel $status
    close $channel
}
