set here [file dirname [file normalize [info script]]]
# each cell is drawn by draw_CELL from layout/CELL.tcl
set cells {tafmon_comparator tafmon_bias}
if {[info exists env(CORE_CELLS)] && $env(CORE_CELLS) ne {}} {
    set cells $env(CORE_CELLS)
}
set out [file join [file dirname $here] build layout]
if {[info exists env(CORE_OUT)] && $env(CORE_OUT) ne {}} {
    set out [file normalize $env(CORE_OUT)]
}
file mkdir $out

source [file join $here draw.tcl]

if {[catch {
    # Magic saves each cell and its PCells as .mag files in the working
    # folder and loads an old one over a new drawing, so every cell is drawn
    # in an empty folder of its own.
    foreach cell $cells {
        set work [file join $out $cell.work]
        file delete -force $work
        file mkdir $work
        cd $work
        source [file join $here $cell.tcl]
        load $cell -force
        draw_$cell
        select top cell
        writeall force
        gds write [file join $out $cell.gds]
        puts "core: wrote [file join $out $cell.gds]"
    }
} message]} {
    puts stderr "core: $message"
    exit 1
}
quit -noprompt
