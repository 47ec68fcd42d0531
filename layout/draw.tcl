# ==============================================================================
# draw.tcl  Drawing procedures shared by the layout scripts
# ==============================================================================

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc label_port {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port use signal
    port class inout
}

# p+ substrate ring with li1 and metal1 around the box x0 y0 x1 y1, and a
# contact strip inset 0.17 um from its edges
proc guard_ring {x0 y0 x1 y1 width} {
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    foreach {a0 b0 a1 b1} [list $ox0 $oy0 $ox1 $y0  $ox0 $y1 $ox1 $oy1  $ox0 $oy0 $x0 $oy1  $x1 $oy0 $ox1 $oy1] {
        rect psubdiff $a0 $b0 $a1 $b1
        rect locali   $a0 $b0 $a1 $b1
        rect metal1   $a0 $b0 $a1 $b1
        rect psubdiffcont [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
        rect mcon         [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
    }
}
