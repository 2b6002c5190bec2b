#!/usr/bin/env tclsh

set dir [file dirname [file normalize [info script]]]

# res_high_po at one width, kit model with its head
set width 1
set weff [expr {$width - 0.001}]
set head [expr {345.8312 / ($weff + 0.1558)}]

proc length {ohms} {
    global head weff
    set l [expr {($ohms - $head) * $weff / 325.0 - 0.247}]
    format %.3f [expr {round($l / 0.005) * 0.005}]
}

proc threshold {code} {
    expr {1.620 + ($code - 15.5) * 0.00394}
}

# string targets
set total 1.2e6
for {set c 0} {$c < 32} {incr c} {
    set below($c) [expr {$total / [threshold $c]}]
}
set rising [expr {1.0 / ([threshold 16] + 0.045)}]
set hyst [expr {$total * (1.0 / [threshold 16] - $rising) / (1.0 - $rising)}]
set unit [expr {($below(0) - $below(31)) / 31}]

# A resistor at the bottom moves the threshold by Vth (Vth - 1) / total per
# ohm with vref at 1 V, (1 - k) of what it does at the tap, so half a step
# takes about 1.3 segments. That share grows 30 % from code 0 to code 31,
# so the half step is set on the mean of the two ends, and the piece also
# takes the place of the switch's 120 ohm.
set ends [expr {([threshold 0] * ([threshold 0] - 1) + [threshold 31] * ([threshold 31] - 1)) / 2}]
set centring [expr {0.5 * 0.00394 * $total / $ends + 120}]

# schematic text
set sch {}
set count 100
set vdd_y -200
set vss_y 6700

proc put {line} {
    lappend ::sch $line
}

proc text {x y words} {
    put "T {$words} $x $y 0 0 0.3 0.3 {}"
}

proc wire {x1 y1 x2 y2} {
    put "N $x1 $y1 $x2 $y2 {}"
}

proc path {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 ne {}} { wire $x1 $y1 $x2 $y2 }
    }
}

# a pin label on a wire end, or a net name where wires meet
proc label {x y net {flip 0}} {
    incr ::count
    put "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$::count sig_type=std_logic lab=$net}"
}

proc name {x y net} {
    incr ::count
    put "C {devices/lab_wire.sym} $x $y 0 0 {name=l$::count sig_type=std_logic lab=$net}"
}

# res_high_po: pins top (x, y - 30), bottom (x, y + 30), body (x - 20, y)
proc resistor {name l x y} {
    put "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$::width L=$l model=res_high_po spiceprefix=X mult=1}"
}

# mos: pins top (x + 20, y - 30), gate (x - 20, y), bottom (x + 20, y + 30),
# bulk (x + 20, y); the pfet's top pin is its source, the nfet's its drain
proc mos {model name w l x y} {
    set ad [format %.4f [expr {$w * 0.29}]]
    set pd [format %.4f [expr {2 * ($w + 0.29)}]]
    set nr [format %.4f [expr {0.29 / $w}]]
    put "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name W=$w L=$l nf=1 mult=1 ad=$ad as=$ad pd=$pd ps=$pd nrd=$nr nrs=$nr sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
}

# estimated wire load hanging from a wire end at (x, y)
proc wire_load {name length x y} {
    put "C {devices/capa.sym} $x [expr {$y + 30}] 0 0 {name=$name value=[expr {$length / 5}]f m=1}"
    label $x [expr {$y + 60}] vss 1
}

# Equal pieces in series, in columns of 40 from (x, y) down, each column's
# bodies on a vss bus to its left that runs to the vss rail. Returns the
# last piece's bottom pin.
proc chain {prefix pieces ohms x y} {
    set l [length [expr {$ohms / $pieces}]]
    for {set i 0} {$i < $pieces} {incr i} {
        set column [expr {$i / 40}]
        set row [expr {$i % 40}]
        set px [expr {$x + 160 * $column}]
        set py [expr {$y + 80 * $row}]
        resistor R$prefix[expr {$i + 1}] $l $px $py
        wire [expr {$px - 20}] $py [expr {$px - 40}] $py
        if {$row == 0} {
            wire [expr {$px - 40}] $py [expr {$px - 40}] $::vss_y
        }
        if {$i == $pieces - 1} {
            return [list $px [expr {$py + 30}]]
        }
        if {$row < 39} {
            wire $px [expr {$py + 30}] $px [expr {$py + 50}]
        } else {
            column_jump $px [expr {$py + 30}] $y
        }
    }
}

# from a bottom pin to the top pin of the next column, which starts at top
proc column_jump {x bottom top} {
    path $x $bottom $x [expr {$bottom + 20}] [expr {$x + 80}] [expr {$bottom + 20}] \
        [expr {$x + 80}] [expr {$top - 50}] [expr {$x + 160}] [expr {$top - 50}] [expr {$x + 160}] [expr {$top - 30}]
}

put "v {xschem version=3.4.7 file_version=1.2}"
foreach section {G K V S E} {
    put "$section {}"
}
text -1200 -600 "typed out by tafmon_divider.tcl, which holds the string's sizing: edit the script and run it again, never this file"

# string, from vdd down: upper pieces, the 31 graded segments, then the
# lower and hysteresis pieces in one serpentine under the tap tree
set top_pieces [expr {round(($total - $below(0)) / $unit)}]
set bottom_pieces [expr {round(($below(31) - $hyst) / $unit)}]
set hyst_pieces [expr {round($hyst / $unit)}]
set l_top [length [expr {($total - $below(0)) / $top_pieces}]]
wire 0 -30 0 $vdd_y
lassign [chain upper $top_pieces [expr {$total - $below(0)}] 0 0] end_x end_y
set segment_x [expr {$end_x + 300}]
path $end_x $end_y $end_x [expr {$end_y + 20}] [expr {$segment_x - 100}] [expr {$end_y + 20}] \
    [expr {$segment_x - 100}] 0 $segment_x 0

for {set c 0} {$c < 31} {incr c} {
    set l_seg($c) [length [expr {$below($c) - $below([expr {$c + 1}])}]]
    set y [expr {100 * $c + 50}]
    resistor Rseg$c $l_seg($c) $segment_x $y
    wire $segment_x [expr {$y - 50}] $segment_x [expr {$y - 30}]
    wire $segment_x [expr {$y + 30}] $segment_x [expr {$y + 50}]
    wire [expr {$segment_x - 20}] $y [expr {$segment_x - 40}] $y
}
set lower_y 3400
wire [expr {$segment_x - 40}] 50 [expr {$segment_x - 40}] $lower_y
wire $segment_x 3100 $segment_x [expr {$lower_y - 30}]

set l_bottom [length [expr {($below(31) - $hyst) / $bottom_pieces}]]
set l_hyst [length [expr {$hyst / $hyst_pieces}]]
lassign [chain lower $bottom_pieces [expr {$below(31) - $hyst}] $segment_x $lower_y] end_x end_y
column_jump $end_x $end_y $lower_y
name $end_x [expr {$end_y + 20}] hyst
lassign [chain hyst $hyst_pieces $hyst [expr {$end_x + 160}] $lower_y] end_x end_y
column_jump $end_x $end_y $lower_y
name $end_x [expr {$end_y + 20}] floor
lassign [chain centre 1 $centring [expr {$end_x + 160}] $lower_y] end_x end_y
wire $end_x $end_y $end_x $vss_y

text 0 -500 "string [format %.0f [expr {$total / 1e3}]]k, 1.5 uA at 1.8 V: every piece w = $width um, near one segment's value, so that heads and bodies keep the same share"
text 0 -450 "upper $top_pieces x L = $l_top: vdd to the code 0 tap"
text $segment_x -400 "segments L = $l_seg(0) (code 0) to $l_seg(30): graded with the head so that each code steps 3.94 mV"
text $segment_x 3250 "lower $bottom_pieces x L = $l_bottom: code 31 tap to hyst, then hyst $hyst_pieces x L = $l_hyst, [format %.1f [expr {$hyst / 1e3}]]k: 45 mV of hysteresis at code 16"
text $segment_x 3300 "centring 1 x L = [length $centring] under floor, [format %.2f [expr {$centring / 1e3}]]k: half a step below each code's falling threshold while centre is high"

# tap tree, level n picks with trim n; a pass gate's input is its top pin
set tree_x [expr {$segment_x + 300}]
set runs {0 10 1 10 2 20 3 30 4 50 5 100}
proc node {level index} {
    expr {$level == 5 ? "tap" : ($level == 0 ? "t$index" : "select${level}_$index")}
}
proc top {level index} {
    expr {100 * (1 << $level) * $index + 60 * $level}
}
for {set c 0} {$c < 32} {incr c} {
    wire $segment_x [expr {100 * $c}] [expr {$segment_x + 100}] [expr {100 * $c}]
    name [expr {$segment_x + 100}] [expr {100 * $c}] t$c
    wire_load Cwire_t$c 10 [expr {$segment_x + 100}] [expr {100 * $c}]
    wire [expr {$segment_x + 100}] [expr {100 * $c}] [expr {$tree_x + 20}] [expr {100 * $c}]
}
for {set level 0} {$level < 5} {incr level} {
    set x [expr {$tree_x + 400 * $level}]
    set count_here [expr {32 >> $level}]
    # buses run past the last gate, so that no bus ends on a crossing wire
    set bottom [expr {[top $level [expr {$count_here - 1}]] + 50}]
    foreach {bus net} [list [expr {$x - 40}] trim${level}_b [expr {$x - 60}] trim$level \
            [expr {$x + 100}] trim$level [expr {$x + 120}] trim${level}_b] {
        wire $bus -100 $bus $bottom
        label $bus -100 $net 1
    }
    wire [expr {$x + 60}] [expr {[top $level 0] + 30}] [expr {$x + 60}] 3300
    wire [expr {$x + 220}] $vdd_y [expr {$x + 220}] $bottom
    for {set i 0} {$i < $count_here} {incr i} {
        set y [top $level $i]
        mos nfet_01v8 Mpass_n${level}_$i 0.42 0.15 $x [expr {$y + 30}]
        mos pfet_01v8_lvt Mpass_p${level}_$i 0.42 0.35 [expr {$x + 160}] [expr {$y + 30}]
        wire [expr {$x + 20}] $y [expr {$x + 180}] $y
        wire [expr {$x + 20}] [expr {$y + 60}] [expr {$x + 180}] [expr {$y + 60}]
        wire [expr {$x - 20}] [expr {$y + 30}] [expr {$i % 2 ? $x - 60 : $x - 40}] [expr {$y + 30}]
        wire [expr {$x + 140}] [expr {$y + 30}] [expr {$i % 2 ? $x + 120 : $x + 100}] [expr {$y + 30}]
        wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 60}] [expr {$y + 30}]
        wire [expr {$x + 180}] [expr {$y + 30}] [expr {$x + 220}] [expr {$y + 30}]
    }
    # pairs join into the next level's input at the even one's output
    set join [expr {$x + 260}]
    for {set j 0} {$j < $count_here / 2} {incr j} {
        set even [expr {[top $level [expr {2 * $j}]] + 60}]
        set odd [expr {[top $level [expr {2 * $j + 1}]] + 60}]
        wire [expr {$x + 180}] $even $join $even
        wire [expr {$x + 180}] $odd $join $odd
        wire $join $even $join $odd
        set net [node [expr {$level + 1}] $j]
        wire $join $even [expr {$join + 60}] $even
        name [expr {$join + 60}] $even $net
        wire_load Cwire_$net [dict get $runs [expr {$level + 1}]] [expr {$join + 60}] $even
        set next [expr {$level == 4 ? $join + 200 : $join + 160}]
        wire [expr {$join + 60}] $even $next $even
    }
}
set tree_end [expr {$tree_x + 400 * 4 + 460}]
wire [expr {$segment_x - 40}] 3300 [expr {$tree_x + 1660}] 3300
put "C {devices/opin.sym} $tree_end 60 0 0 {name=ptap lab=tap}"
wire [expr {$tree_end - 200}] 300 $tree_end 300
wire $tree_end 300 $tree_end 60
text $tree_x -400 "pass gates: minimum sizes, the tap draws no current and settles in well under 1 us"
text $tree_x -350 "pmos lvt: passes 1.0 V at ss, -40 C, where a regular pmos is off"
text $tree_x -300 "wire loads at 0.2 fF/um, with the first pass gates under the segments at their pitch: taps and first tree nets 10 um, then 20, 30 and 50 um, tap 100 um, trim complements 100 um"

# rails, joined to the hand-drawn sheet's ports by name
wire -1200 $vdd_y [expr {$tree_x + 1900}] $vdd_y
wire -1200 $vss_y [expr {$end_x + 200}] $vss_y
label -1200 $vdd_y vdd
label -1200 $vss_y vss

# trim complements' routes to the tree
set y 400
foreach bit {0 1 2 3 4} {
    label -1000 $y trim${bit}_b
    wire_load Cwire_trim${bit}_b 100 -1000 $y
    incr y 200
}

# hysteresis short and trim complements: the hand-drawn sheet, copied in
set channel [open [file join $dir tafmon_divider_control.sch]]
foreach line [lrange [split [string trimright [read $channel] \n] \n] 6 end] {
    put $line
}
close $channel

set file [open [file join $dir tafmon_divider.sch] w]
puts $file [join $sch \n]
close $file

# symbol, pins in port order
set sym [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
    "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
    "V {}" "S {}" "E {}" \
    "L 4 -100 -140 100 -140 {}" "L 4 100 -140 100 140 {}" \
    "L 4 100 140 -100 140 {}" "L 4 -100 140 -100 -140 {}"]
proc pin {x y name dir} {
    upvar sym sym
    set end [expr {$x < 0 ? $x + 20 : ($x > 0 ? $x - 20 : $x)}]
    lappend sym "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$dir}"
    if {$x != 0} {
        lappend sym "L 4 $x $y $end $y {}"
        set align [expr {$x < 0 ? "$end [expr {$y - 4}] 0 0" : "$end [expr {$y - 4}] 0 1"}]
    } else {
        lappend sym "L 4 $x $y $x [expr {$y < 0 ? $y + 20 : $y - 20}] {}"
        set align "[expr {$x + 4}] [expr {$y < 0 ? $y + 20 : $y - 32}] 0 0"
    }
    lappend sym "T {$name} $align 0.2 0.2 {}"
}
pin 0 -160 vdd inout
pin 0 160 vss inout
set y -100
foreach name {trim0 trim1 trim2 trim3 trim4 ok test_mode centre} {
    pin -120 $y $name in
    incr y 30
}
pin 120 0 tap out
lappend sym "T {@symname} -60 -180 0 0 0.25 0.25 {}" "T {@name} -60 150 0 0 0.25 0.25 {}"

set file [open [file join $dir tafmon_divider.sym] w]
puts $file [join $sym \n]
close $file
