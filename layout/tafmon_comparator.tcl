namespace eval comparator {
    namespace import ::draw::*
}

proc comparator::via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc draw_tafmon_comparator {} {
    namespace eval comparator {
        # input pair, A B over B A with dummies at the row ends
        set pitch 5.6
        set bottom 7.04
        set top 16.04
        set middle [expr {($bottom + $top) / 2}]
        set order {top {dummy_top_left M1 M3 dummy_top_right} bottom {dummy_bottom_left M4 M2 dummy_bottom_right}}
        foreach {row names} $order {
            foreach name $names k {0 1 2 3} {
                device $name nfet_01v8_lvt 6 4 [expr {4.5 + $k * $pitch}] [set $row]
            }
        }
        set a1 [expr {4.5 + $pitch}]
        set a2 [expr {4.5 + 2 * $pitch}]

        # guard ring on vss, tied down to the rail at both sides
        tap psubdiff psc 1.0 2.4 24.8 3.0
        tap psubdiff psc 1.0 20.08 24.8 20.68
        tap psubdiff psc 1.0 2.4 1.6 20.68
        tap psubdiff psc 24.2 2.4 24.8 20.68
        rect metal1 1.0 0.5 1.6 2.4
        rect metal1 24.2 0.5 24.8 2.4

        # dummies: gate, source and drain shorted on the outer side, outer column to the ring
        foreach k {0 3} {
            set x [expr {4.5 + $k * $pitch}]
            rect metal1 [expr {$x - 2.26}] [expr {$top + 2.94}] [expr {$x + 2.26}] [expr {$top + 3.39}]
            rect metal1 [expr {$x - 2.26}] [expr {$bottom - 3.39}] [expr {$x + 2.26}] [expr {$bottom - 2.94}]
        }
        foreach y [list $top $bottom] {
            rect metal1 1.3 [expr {$y - 0.3}] 2.47 [expr {$y + 0.3}]
            rect metal1 23.33 [expr {$y - 0.3}] 24.5 [expr {$y + 0.3}]
        }

        # gates: tap and vref tracks between the rows
        set tap_y [expr {$middle + 0.35}]
        set vref_y [expr {$middle - 0.35}]
        foreach {x from to} [list \
                [expr {$a1 - 0.8}] [expr {$top - 3.39}] $tap_y \
                [expr {$a2 + 0.8}] [expr {$bottom + 3.39}] $tap_y \
                [expr {$a2 - 0.8}] [expr {$top - 3.39}] $vref_y \
                [expr {$a1 + 0.8}] [expr {$bottom + 3.39}] $vref_y] {
            rect metal1 [expr {$x - 0.15}] [expr {min($from, $to)}] [expr {$x + 0.15}] [expr {max($from, $to)}]
            via1 $x $to
        }
        rect metal2 0 [expr {$tap_y - 0.22}] [expr {$a2 + 1.02}] [expr {$tap_y + 0.22}]
        rect metal2 0 [expr {$vref_y - 0.22}] [expr {$a2 - 0.58}] [expr {$vref_y + 0.22}]

        # sources and drains on metal2 tracks over each row
        set source -2.145
        set drain 2.145
        set diode_x 25.6
        set first_stage_x 26.6
        set tail_x 27.555
        foreach {y net x1 x2} [list \
                [expr {$top + 1.8}] diode $a1 {} \
                $top first_stage $a2 {} \
                [expr {$top - 1.8}] tail $a1 $a2 \
                [expr {$bottom + 1.8}] tail $a1 $a2 \
                $bottom first_stage $a1 {} \
                [expr {$bottom - 1.8}] diode $a2 {}] {
            set offset [expr {$net eq "tail" ? $source : $drain}]
            set start [expr {$x1 + $offset}]
            foreach x [concat $x1 $x2] {
                via1 [expr {$x + $offset}] $y
            }
            set end [set ${net}_x]
            via1 $end $y
            rect metal2 [expr {$start - 0.22}] [expr {$y - 0.22}] [expr {$end + 0.22}] [expr {$y + 0.22}]
        }
        rect metal1 25.4 [expr {$bottom - 2.02}] 25.8 21.895
        rect metal1 26.4 [expr {$bottom - 0.22}] 26.8 21.12

        # tail, gate on the nbias line, source to the rail outboard of the gate contact
        device M5 nfet_01v8 10 1 28.2 $middle topc 0 botc 1
        rect metal1 28.05 1.4 28.35 [expr {$middle - 5.16}]
        via1 28.2 1.62
        rect metal1 28.73 [expr {$middle - 5}] 29.6 [expr {$middle - 4.7}]
        rect metal1 29.3 0.5 29.6 [expr {$middle - 4.7}]

        # self-cascoded mirror, halves side by side in each row
        device M6 pfet_01v8_lvt 8 14 9.4 31.0 topc 1 botc 0
        device M8 pfet_01v8_lvt 8 14 25.4 31.0 topc 1 botc 0
        device M7 pfet_01v8_lvt 4 1 17.19 24.1 topc 0 botc 1
        device M9 pfet_01v8_lvt 4 1 33.19 24.1 topc 0 botc 1
        rect metal1 16.43 26.0 16.66 27.1
        rect metal1 32.43 26.0 32.66 27.1
        foreach x {2.255 18.255} {
            via1 $x 34.0
            via1 $x 36.7
            rect metal2 [expr {$x - 0.22}] 34.0 [expr {$x + 0.22}] 36.7
        }

        # diode: cascode gates, their drain tie, and up the left side to the mirror gates
        rect metal1 1.2 21.665 33.67 21.895
        rect metal1 17.59 21.665 17.95 22.4
        rect metal1 1.2 21.665 1.5 35.435
        rect metal1 1.2 35.205 18.42 35.435

        # first stage out to the cascode drain and the second stage gate
        via1 26.6 20.9
        rect metal2 26.38 20.68 36.22 21.12
        rect metal2 33.615 20.68 34.055 23.22
        via1 33.835 23.0
        device M10 pfet_01v8_lvt 1 5 37.5 22.6 topc 0 botc 1
        rect metal1 35.85 20.68 36.15 21.895
        via1 36.0 20.9

        # second stage sink on nbias, drains joined outboard
        device M11 nfet_01v8 2 1 40.07 2.895 topc 0 botc 1
        via1 40.07 1.62
        rect metal2 0 1.4 40.29 1.84
        rect metal1 38.67 1.895 39.54 2.195
        rect metal1 38.67 0.5 38.97 2.195
        rect metal1 40.03 22.1 40.9 22.4
        rect metal1 40.6 1.895 40.9 22.4

        # inverter
        device M12 nfet_01v8 0.42 0.15 42.0 3.0 topc 1 botc 0
        device M13 pfet_01v8 1 0.15 42.0 22.6 topc 0 botc 1
        rect metal1 41.855 3.37 42.145 21.895
        rect metal1 40.6 11.8 42.145 12.2
        rect metal1 42.105 2.79 42.9 3.21
        rect metal1 42.105 22.1 42.9 22.4
        rect metal1 42.6 2.79 42.9 22.4
        rect metal1 41.665 0.5 41.895 3.0

        # sources to vdd
        rect metal1 34.74 23.0 34.97 36.5
        rect metal1 41.665 23.0 41.895 36.5

        # wells and rails
        rect nwell 0.3 21.5 44.0 37.6
        tap nsubdiff nsc 0.6 36.35 43.4 37.05
        tap psubdiff psc 0.6 0.15 43.4 0.85

        pin vdd metal1 0 36.2 44.0 37.2
        pin vss metal1 0 0 44.0 1.0
        pin tap metal2 0 [expr {$tap_y - 0.22}] 0.5 [expr {$tap_y + 0.22}]
        pin vref metal2 0 [expr {$vref_y - 0.22}] 0.5 [expr {$vref_y + 0.22}]
        pin nbias metal2 0 1.4 0.5 1.84
        rect metal1 42.6 9.8 44.0 10.2
        pin ok metal1 43.5 9.8 44.0 10.2
    }
}
