# drawing primitives shared by the layout scripts (um, from the project root)

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via1 (0.26 cut area) centred on x y; each metal overlaps it by 0.03 more along d1 (metal1)
# and d2 (metal2), x or y, as via.5a and met2.5 ask
proc via1 {x y d1 d2} {
    foreach {m d} [list m1 $d1 m2 $d2] {
        set ex [expr {$d eq "x" ? 0.16 : 0.13}]; set ey [expr {$d eq "y" ? 0.16 : 0.13}]
        rect $m [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    }
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (0.28 area) centred on x y: metal2 0.045 more along y (via2.4a), metal3 0.025 around
proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# a labelled shape; idx > 0 makes it the cell's port of that number
proc pin {name layer x1 y1 x2 y2 idx} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$idx > 0} {port make $idx}
}
