namespace eval draw {
    namespace export rect tap device pin
}

proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a strip of substrate or well tap, contacted up to metal1
proc draw::tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# the pcell is drawn out of the way and then moved so that the centre of its
# diffusion lands on x y, whichever side its gate contact is on
proc draw::device {name type w l x y args} {
    set unit [cif scale out]
    box -2000um -2000um -2000um -2000um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 {*}$args
    expand
    select clear
    select area ndiff,pdiff
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    select cell $name
    lassign [box values] bx1 by1
    set llx [expr {round(($x - (($dx1 + $dx2) / 2.0 - $bx1) * $unit) * 200) / 200.0}]
    set lly [expr {round(($y - (($dy1 + $dy2) / 2.0 - $by1) * $unit) * 200) / 200.0}]
    move to ${llx}um ${lly}um
    select clear
}

# a port, labelled on metal in the top cell
proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
