namespace eval bias {
    namespace import ::draw::*
}

proc bias::via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# horizontal and vertical wires of the given width, centred on the line
proc bias::hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc bias::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc bias::resistor {name x y length} {
    set unit [cif scale out]
    box -2000um -2000um -2000um -2000um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $length guard 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set llx [expr {round(($x - ($bx2 - $bx1) / 2.0 * $unit) * 200) / 200.0}]
    set lly [expr {round(($y - ($by2 - $by1) / 2.0 * $unit) * 200) / 200.0}]
    move to ${llx}um ${lly}um
    select clear
}

proc draw_tafmon_bias {} {
    namespace eval bias {
        # the driver loads a .mag left by an earlier run, so start from an empty cell
        select top cell
        select area
        delete

        # widlar pair: M1 in the centre of a 3 x 3 array of 10/1 units, a ring of dummies round it
        set column_pitch 3.2
        set row_pitch 12.4
        set left 28.0
        set bottom 8.0
        set units {1,1 M2A 2,1 M2B 3,1 M2C 1,2 M2D 2,2 M1 3,2 M2E 1,3 M2F 2,3 M2G 3,3 M2H}
        for {set row 0} {$row < 5} {incr row} {
            for {set column 0} {$column < 5} {incr column} {
                set x [expr {$left + $column * $column_pitch}]
                set y [expr {$bottom + $row * $row_pitch}]
                set xc($column) $x
                set yc($row) $y
                if {[dict exists $units $column,$row]} {
                    device [dict get $units $column,$row] nfet_01v8 10 1 $x $y topc 1 botc 0
                } else {
                    device widlar_dummy_${column}_$row nfet_01v8 10 1 $x $y topc 1 botc 0
                    rect metal1 [expr {$x - 0.76}] [expr {$y - 5.0}] [expr {$x + 0.76}] [expr {$y + 5.39}]
                }
            }
        }

        # dummies joined into a frame on vss
        foreach row {0 4} {
            for {set column 0} {$column < 4} {incr column} {
                rect metal1 [expr {$xc($column) + 0.76}] [expr {$yc($row) - 0.5}] [expr {$xc([expr {$column + 1}]) - 0.76}] [expr {$yc($row) + 0.5}]
            }
        }
        foreach column {0 4} {
            for {set row 0} {$row < 4} {incr row} {
                rect metal1 [expr {$xc($column) - 0.5}] [expr {$yc($row) + 5.39}] [expr {$xc($column) + 0.5}] [expr {$yc([expr {$row + 1}]) - 5.0}]
            }
        }

        # buses beside the array
        set rs_x 25.0
        set pbias_x 43.0
        set nbias_x 44.4

        # sources on rs, drains on pbias, gates on a strap over each row
        foreach row {1 2 3} {
            set y $yc($row)
            foreach column {1 2 3} {
                if {$column == 2 && $row == 2} continue
                via1 [expr {$xc($column) - 0.645}] [expr {$y - 3.0}]
                via1 [expr {$xc($column) + 0.645}] [expr {$y + 3.0}]
            }
            hwire metal2 $rs_x [expr {$xc(3) - 0.645}] [expr {$y - 3.0}]
            hwire metal2 [expr {$xc(1) + 0.645}] $pbias_x [expr {$y + 3.0}]
            via1 $rs_x [expr {$y - 3.0}]
            via1 $pbias_x [expr {$y + 3.0}]

            rect metal1 [expr {$xc(1) - 0.48}] [expr {$y + 5.16}] [expr {$xc(3) + 0.48}] [expr {$y + 5.46}]
            via1 [expr {$xc(1) + 1.6}] [expr {$y + 5.31}]
            hwire metal2 [expr {$xc(1) + 1.6}] $nbias_x [expr {$y + 5.31}]
            via1 $nbias_x [expr {$y + 5.31}]
        }

        # M1: drain to nbias, source to the dummy frame
        set y $yc(2)
        via1 [expr {$xc(2) + 0.645}] [expr {$y + 1.0}]
        hwire metal2 [expr {$xc(2) + 0.645}] $nbias_x [expr {$y + 1.0}]
        via1 $nbias_x [expr {$y + 1.0}]
        via1 [expr {$xc(2) - 0.645}] [expr {$y - 1.0}]
        hwire metal2 $xc(0) [expr {$xc(2) - 0.645}] [expr {$y - 1.0}]
        via1 $xc(0) [expr {$y - 1.0}]

        # rs: eight straight pieces, joined alternately at top and bottom
        set resistor_y 45.0
        set half_length 41.1
        for {set k 1} {$k <= 8} {incr k} {
            set xr($k) [expr {1.5 + (8 - $k) * 3.0}]
            resistor R$k $xr($k) $resistor_y 82.3
        }
        set top_pad [expr {$resistor_y + $half_length}]
        set bottom_pad [expr {$resistor_y - $half_length - 2.1}]
        foreach {k end} {1 top 2 bottom 3 top 4 bottom 5 top 6 bottom 7 top} {
            set y1 [set ${end}_pad]
            rect metal1 [expr {$xr([expr {$k + 1}]) - 0.13}] $y1 [expr {$xr($k) + 0.13}] [expr {$y1 + 2.1}]
        }
        set rs_y [expr {$bottom_pad + 1.05}]
        hwire metal1 $xr(1) $rs_x $rs_y
        vwire metal1 $rs_x $rs_y [expr {$yc(3) - 3.0}]

        # mirror row: dummy, MP1A, MP2A, MP3, MP2B, MP1B, dummy, then the injector
        set mirror_y 72.0
        set pitch 3.8
        set names {mirror_dummy_left MP1A MP2A MP3 MP2B MP1B mirror_dummy_right}
        foreach name $names k {0 1 2 3 4 5 6} {
            set x [expr {$left + $k * $pitch}]
            set xp($name) $x
            device $name pfet_01v8 5 2 $x $mirror_y topc 0 botc 1
        }
        set vdd_y 76.0
        foreach name $names {
            set x $xp($name)
            if {[string match mirror_dummy* $name]} {
                rect metal1 [expr {$x - 1.26}] [expr {$mirror_y - 2.935}] [expr {$x + 1.26}] $vdd_y
            } else {
                rect metal1 [expr {$x - 1.26}] [expr {$mirror_y + 2.4}] [expr {$x - 1.03}] $vdd_y
            }
        }
        set gate_y [expr {$mirror_y - 2.82}]
        rect metal1 [expr {$xp(MP1A) - 0.98}] [expr {$mirror_y - 2.935}] [expr {$xp(MP1B) + 1.26}] [expr {$mirror_y - 2.705}]
        foreach name {MP1A MP1B} {
            rect metal1 [expr {$xp($name) + 1.03}] [expr {$mirror_y - 2.935}] [expr {$xp($name) + 1.26}] [expr {$mirror_y - 2.4}]
        }
        set mirror_nbias_y [expr {$mirror_y - 1.2}]
        set sense_y [expr {$mirror_y + 1.0}]
        foreach name {MP2A MP2B} {
            via1 [expr {$xp($name) + 1.145}] $mirror_nbias_y
        }
        via1 [expr {$xp(MP3) + 1.145}] $sense_y

        # injector: source to vdd, drain to nbias, gate on sense
        set inject_x 55.5
        device MP4 pfet_01v8 0.42 1 $inject_x $mirror_y topc 0 botc 1
        rect metal1 [expr {$inject_x - 0.76}] [expr {$mirror_y + 0.1}] [expr {$inject_x - 0.53}] $vdd_y
        hwire metal2 [expr {$xp(MP2A) + 1.145}] [expr {$inject_x + 0.645}] $mirror_nbias_y
        vwire metal2 [expr {$inject_x + 0.645}] $mirror_nbias_y $mirror_y
        via1 [expr {$inject_x + 0.645}] $mirror_y
        via1 $inject_x [expr {$mirror_y - 0.53}]
        set sense_x 58.5
        vwire metal2 $inject_x [expr {$mirror_y - 0.53}] $sense_y
        hwire metal2 [expr {$xp(MP3) + 1.145}] $sense_x $sense_y

        # buses up to the mirror: pbias onto the gate strap, nbias over it on metal2
        vwire metal1 $pbias_x [expr {$yc(1) + 3.0}] $gate_y
        vwire metal1 $nbias_x [expr {$yc(1) + 5.31}] 67.5
        via1 $nbias_x 67.5
        vwire metal2 $nbias_x 67.5 $mirror_nbias_y

        # monitor copy and the start-up diode beside the array
        set side_x 48.5
        device M5 nfet_01v8 10 1 $side_x $yc(1) topc 1 botc 0
        device MN3C nfet_01v8 10 1 $side_x $yc(3) topc 1 botc 0
        via1 $side_x [expr {$yc(1) + 5.31}]
        hwire metal2 $nbias_x $side_x [expr {$yc(1) + 5.31}]
        rect metal1 [expr {$side_x + 0.53}] [expr {$yc(3) + 5.0}] [expr {$side_x + 0.76}] [expr {$yc(3) + 5.39}]
        rect metal1 $side_x [expr {$yc(3) + 5.16}] [expr {$side_x + 0.76}] [expr {$yc(3) + 5.39}]
        via1 [expr {$side_x + 0.645}] $yc(1)
        hwire metal2 [expr {$side_x + 0.645}] 64.6 $yc(1)

        # start-up stack: 0.42/5 twice, gates on pbias, left ends at 52.5
        set stack_length 5
        set stack_x [expr {52.5 + $stack_length / 2.0}]
        set stack_a_y 30.0
        set stack_b_y 33.0
        device MN3A nfet_01v8 0.42 $stack_length $stack_x $stack_a_y topc 1 botc 0
        device MN3B nfet_01v8 0.42 $stack_length $stack_x $stack_b_y topc 1 botc 0
        set stack_left [expr {$stack_x - $stack_length / 2.0 - 0.145}]
        set stack_right [expr {$stack_x + $stack_length / 2.0 + 0.145}]
        hwire metal1 $stack_right 63.3 $stack_a_y
        hwire metal1 $stack_right 63.3 $stack_b_y
        vwire metal1 63.3 $stack_a_y $stack_b_y
        via1 $pbias_x 31.5
        hwire metal2 $pbias_x 53.05 31.5
        via1 53.05 31.5
        vwire metal1 53.05 [expr {$stack_a_y + 0.485}] [expr {$stack_b_y + 0.485}]
        vwire metal2 $sense_x $sense_y $stack_a_y
        hwire metal2 $stack_left $sense_x $stack_a_y
        via1 $stack_left $stack_a_y
        hwire metal1 [expr {$stack_left + 0.115}] 51.5 $stack_b_y
        vwire metal1 51.5 $stack_b_y $yc(3)
        hwire metal1 51.5 [expr {$side_x + 0.645}] $yc(3)

        # wells and taps
        rect nwell 26.0 68.3 58.5 77.6
        tap nsubdiff nsc 26.6 76.2 57.9 76.8
        rect metal1 26.0 $vdd_y 58.5 77.0

        # guard ring on vss round the whole bias, with the vss ends tied down to it
        set ring_left -1.4
        set ring_right 64.6
        set ring_bottom -0.6
        set ring_top 89.6
        tap psubdiff psc $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
        tap psubdiff psc $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
        tap psubdiff psc $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
        tap psubdiff psc [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
        vwire metal1 $xr(8) $ring_bottom [expr {$bottom_pad + 1.05}]

        # inner ring round the array, so that every n diffusion has a tap within reach
        tap psubdiff psc 25.9 1.9 42.45 2.5
        tap psubdiff psc 25.9 63.5 42.45 64.1
        tap psubdiff psc 25.9 1.9 26.5 64.1
        tap psubdiff psc 41.95 1.9 42.45 64.1
        vwire metal1 [expr {$side_x - 0.645}] $ring_bottom $yc(1) 0.23
        hwire metal1 47.0 [expr {$side_x - 0.645}] [expr {$yc(3) - 4.8}]
        vwire metal1 47.0 $ring_bottom [expr {$yc(3) - 4.8}]
        foreach column {0 2 4} {
            vwire metal1 $xc($column) $ring_bottom [expr {$yc(0) - 4.0}] 1.0
        }

        pin vdd metal1 26.0 $vdd_y 58.5 77.0
        pin vss metal1 $ring_left $ring_bottom $ring_right 0.0
        pin pbias metal1 [expr {$pbias_x - 0.15}] 64.0 [expr {$pbias_x + 0.15}] 64.6
        pin nbias metal1 [expr {$nbias_x - 0.15}] 64.0 [expr {$nbias_x + 0.15}] 64.6
        pin imon metal2 64.0 [expr {$yc(1) - 0.15}] 64.6 [expr {$yc(1) + 0.15}]
    }
}
