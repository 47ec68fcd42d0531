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
