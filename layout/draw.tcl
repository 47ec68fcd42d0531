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

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# Generated MOS cells with botc 1 and topc 0, measured from their layout:
# contact columns 0.29 um wide and 0.23 um of metal1, the gate contact strip
# 0.16 um (nfet) or 0.205 um (pfet) below the diffusion, the poly 0.13 um and
# the pfet's own n-well 0.31 um above it, and that n-well 0.18 um to the side
# and 0.5 um below. A flipped cell is the same turned upside down in its box.
set mos_corner(nfet) {0.00 0.44 0.13}
set mos_corner(pfet) {0.18 0.50 0.31}
set mos_contact 0.29
set mos_strip   {0.39 0.25}

set pad_half    0.16
set track_half  0.15
set track_pitch 0.60
set track_first 0.30
set gate_first  0.75

proc mos_width {l nf} {
    global mos_contact
    return [expr {$nf * ($l + $mos_contact) + $mos_contact}]
}

proc via1_pad {x y} {
    global pad_half
    rect via1 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
}

# Places one generated MOS cell with its diffusion's left edge at x and its
# gate side on y: the bottom edge, or the top edge of a flipped cell
proc place_mos {instance kind w l nf x y flip} {
    global mos_corner
    lassign $mos_corner($kind) dx below above
    set x0 [expr {$x - $dx}]
    set y0 [expr {$flip ? $y - $w - $above : $y - $below}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance w $w l $l nf $nf \
        guard 0 topc 0 botc 1
    if {$flip} {
        select cell $instance
        upsidedown
        select clear
    }
}

# Places a row of slots {name kind w l nf {column nets} gate} from x0 with
# their gate sides on y. Returns {right columns gates}: columns as {net x
# far edge}, gates as {net x half width of the stub}.
proc mos_row {prefix slots x0 y gap flip} {
    global mos_contact mos_strip track_first
    set side [expr {$flip ? -1 : 1}]
    set x $x0
    set columns {}
    set gates {}
    set index 0
    foreach slot $slots {
        lassign $slot name kind w l nf nets gate
        incr index
        place_mos ${prefix}_${index} $kind $w $l $nf $x $y $flip
        set pitch [expr {$l + $mos_contact}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [list [lindex $nets $k] [expr {$x + $mos_contact / 2.0 + $k * $pitch}] \
                                  [expr {$y + $side * $w}]]
        }

        # A dummy's gate strip joins its first column in metal1, up to the
        # pad of its first track to leave no notch.
        if {[lsort -unique [concat $nets [list $gate]]] eq [list $gate]} {
            rect metal1 [expr {$x + 0.03}] [expr {$y - $side * [lindex $mos_strip 0]}] \
                        [expr {$x + $mos_contact + 0.30}] [expr {$y + $side * $track_first}]
        } else {
            # Stubs of a flipped row sit left of the finger's centre and those
            # of a plain row right of it, so two rows sharing a gate band never
            # meet where their fingers line up (0.2 um apart from l = 1 um).
            set half [expr {min(0.15, ($l - 0.04) / 2.0)}]
            set shift [expr {-$side * max(0.0, min(0.25, ($l - 0.04) / 2.0 - $half))}]
            for {set k 0} {$k < $nf} {incr k} {
                lappend gates [list $gate [expr {$x + $mos_contact + $l / 2.0 + $k * $pitch - $shift}] $half]
            }
        }
        set x [expr {$x + [mos_width $l $nf] + $gap}]
    }
    return [list [expr {$x - $gap}] $columns $gates]
}

proc rect_span {layer x0 x1 y0 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Source and drain tracks over the row and gate tracks beyond its gate side,
# at the heights given as {net y}, each ending on its spine. Columns reach a
# track beyond their diffusion in metal1. Returns the spine vias as {net y}.
proc row_tracks {row y flip sd_tracks gate_tracks spine_x} {
    global track_half pad_half mos_strip
    set side [expr {$flip ? -1 : 1}]
    lassign $row right columns gates
    set vias {}
    dict for {net ty} $sd_tracks {
        set xs {}
        foreach column $columns {
            lassign $column column_net x edge
            if {$column_net ne $net} {
                continue
            }
            lappend xs $x
            if {$side * ($ty + $side * $pad_half - $edge) > 0} {
                rect_span metal1 [expr {$x - 0.115}] [expr {$x + 0.115}] [expr {$edge - $side * 0.10}] \
                                 [expr {$ty + $side * $pad_half}]
            }
            via1_pad $x $ty
        }
        set sx [dict get $spine_x $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}] [expr {$ty - $track_half}] \
                    [expr {$sx + $pad_half}] [expr {$ty + $track_half}]
        lappend vias [list $net $ty]
    }
    dict for {net ty} $gate_tracks {
        set xs {}
        foreach gate $gates {
            lassign $gate gate_net x half
            if {$gate_net ne $net} {
                continue
            }
            lappend xs $x
            rect_span metal1 [expr {$x - $half}] [expr {$x + $half}] [expr {$ty - $side * $pad_half}] \
                             [expr {$y - $side * [lindex $mos_strip 1]}]
            via1_pad $x $ty
        }
        if {$xs eq {}} {
            continue
        }
        set sx [dict get $spine_x $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}] [expr {$ty - $track_half}] \
                    [expr {$sx + $pad_half}] [expr {$ty + $track_half}]
        lappend vias [list $net $ty]
    }
    return $vias
}

# Tap ring of locali over p+ (p) or n+ (n) diffusion around the box x0 y0 x1 y1,
# with no metal1, so spines and straps may cross it
proc tap_ring {type x0 y0 x1 y1 width} {
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    foreach {a0 b0 a1 b1} [list $ox0 $oy0 $ox1 $y0  $ox0 $y1 $ox1 $oy1  $ox0 $oy0 $x0 $oy1  $x1 $oy0 $ox1 $oy1] {
        rect ${type}subdiff $a0 $b0 $a1 $b1
        rect locali         $a0 $b0 $a1 $b1
        rect ${type}subdiffcont [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
    }
}

# Metal1 strap from a point on a tap ring to x, with a contact on the ring
proc ring_tie {ring_x y x} {
    rect mcon   [expr {$ring_x - 0.18}] [expr {$y - 0.18}] [expr {$ring_x + 0.18}] [expr {$y + 0.18}]
    rect metal1 [expr {min($ring_x, $x) - 0.18}] [expr {$y - 0.18}] [expr {max($ring_x, $x) + 0.18}] [expr {$y + 0.18}]
}
