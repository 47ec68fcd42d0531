# ==============================================================================
# draw.tcl  Drawing procedures shared by the layout scripts
# ==============================================================================

# Ends the run with a message, so the build finds no GDS and stops
proc fail {message} {
    puts stderr "[file tail [info script]]: $message"
    quit -noprompt
}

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
    tap_ring p $x0 $y0 $x1 $y1 $width 1
}

# ==============================================================================
# Devices, tap rings and resistor rows of the start-up and bias cells
# ==============================================================================

set scale_um [expr {[cif scale out]}]

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc selected_box {} {
    global scale_um
    lassign [select bbox] x0 y0 x1 y1
    return [list [expr {$x0 * $scale_um}] [expr {$y0 * $scale_um}] \
                 [expr {$x1 * $scale_um}] [expr {$y1 * $scale_um}]]
}

# Via to metal2 with metal1 and metal2 reaching 0.1 um past it along x or
# y, for the kit's 0.085 um end enclosure
proc via1_at {x y {along x}} {
    set half_x [expr {$along eq "x" ? 0.25 : 0.15}]
    set half_y [expr {$along eq "x" ? 0.15 : 0.25}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# ------------------------------------------------------------------------------
# Tap rings
# ------------------------------------------------------------------------------

# n+ tap ring with li1 and metal1 around the box x0 y0 x1 y1, in an n-well
# that reaches well_margin past its outer edge
proc well_ring {x0 y0 x1 y1 width well_margin} {
    set margin [expr {$width + $well_margin}]
    rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    tap_ring n $x0 $y0 $x1 $y1 $width 1
}

# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------

# Offsets of the terminals from the gate centre, as the kit generator draws
# a single finger with both gate contacts: source and drain contacts sit
# l/2 + 0.145 um either side, and the gate contact rows w/2 + 0.275 um (nfet)
# or w/2 + 0.32 um (pfet) above and below.
set gate_contact_offset [dict create nfet 0.275 pfet 0.32]

# Site of a kit MOS of a single finger centred at cx cy, with the gate
# running along x
proc fet_site {kind w l cx cy} {
    return [dict create kind $kind w $w l $l cx $cx cy $cy]
}

# The device at its site, from the generator without its own guard ring
proc fet_draw {name device} {
    dict with device {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 guard 0
        select cell $name
        lassign [selected_box] x0 y0 x1 y1
        move to [grid [expr {$cx - ($x1 - $x0) / 2.0}]]um [grid [expr {$cy - ($y1 - $y0) / 2.0}]]um
        select clear
    }
}

# x of the contact column on side -1 (left) or 1 (right)
proc fet_side_x {device side} {
    return [expr {[dict get $device cx] + $side * ([dict get $device l] / 2.0 + 0.145)}]
}

# y of the gate contact row on side -1 (below) or 1 (above)
proc fet_gate_y {device side} {
    global gate_contact_offset
    set offset [dict get $gate_contact_offset [dict get $device kind]]
    return [expr {[dict get $device cy] + $side * ([dict get $device w] / 2.0 + $offset)}]
}

# Via to metal2 on a source or drain contact, moved outward off the gate.
proc fet_side_via {device side} {
    set x [expr {[fet_side_x $device $side] + $side * 0.035}]
    via1_at $x [dict get $device cy]
    return $x
}

# Via to metal2 on a gate contact row, moved outward off the channel.
proc fet_gate_via {device side x} {
    set y [expr {[fet_gate_y $device $side] + $side * 0.035}]
    via1_at $x $y
    return $y
}

# Metal1 from a source or drain contact out past the gate contact row and
# on along y to y_to, for a supply or a ring
proc fet_side_strap {device side y_to} {
    set inner [expr {[dict get $device cx] + $side * ([dict get $device l] / 2.0 + 0.03)}]
    set outer [expr {[dict get $device cx] + $side * ([dict get $device l] / 2.0 + 0.50)}]
    set bend  [expr {[dict get $device cx] + $side * ([dict get $device l] / 2.0 + 0.20)}]
    set cy    [dict get $device cy]
    set half  [expr {min([dict get $device w] / 2.0, 0.25)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$cy - $half}] [expr {max($inner, $outer)}] [expr {$cy + $half}]
    rect metal1 [expr {min($bend, $outer)}] [expr {min($cy, $y_to)}] [expr {max($bend, $outer)}] [expr {max($cy, $y_to)}]
}

# Metal1 joining the facing contacts of two devices side by side in a row
proc fet_link {left right} {
    set half [expr {min([dict get $left w], [dict get $right w]) / 2.0}]
    set cy [dict get $left cy]
    rect metal1 [expr {[fet_side_x $left 1] - 0.115}] [expr {$cy - $half}] \
                [expr {[fet_side_x $right -1] + 0.115}] [expr {$cy + $half}]
}

# Metal1 along a gate contact row from x0 to x1
proc fet_gate_bar {device side x0 x1} {
    set y [fet_gate_y $device $side]
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------

# A row of 0.35 um kit resistor units at pitch, standing along y ("up") or
# lying along x ("across"). In the row's own frame u runs across the units and v
# along them, from the unit's first head (v = 0) to its second.
proc resistor_row {prefix device length count x y orient pitch} {
    global unit_cells
    set key $device/$length
    set rotation [expr {$orient eq "up" ? 0 : 90}]
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {$k * $pitch}]
        if {$orient eq "up"} {
            box [grid [expr {$x + $u}]]um ${y}um [grid [expr {$x + $u}]]um ${y}um
        } else {
            box ${x}um [grid [expr {$y + $u}]]um ${x}um [grid [expr {$y + $u}]]um
        }
        set name ${prefix}_[expr {$k + 1}]
        if {![info exists unit_cells($key)]} {
            set before [cellname list children $::top_cell]
            magic::gencell sky130::$device $name w 0.35 l $length guard 0 nx 1
            select cell $name
            if {$rotation} {
                rotate 90
            }
            foreach child [cellname list children $::top_cell] {
                if {[lsearch -exact $before $child] < 0} {
                    set unit_cells($key) $child
                }
            }
        } else {
            getcell $unit_cells($key) $rotation
            identify $name
        }
        select cell $name
        lassign [selected_box] x0 y0 x1 y1
        set height [expr {$orient eq "up" ? $y1 - $y0 : $x1 - $x0}]
        select clear
    }
    return [dict create x $x y $y orient $orient pitch $pitch count $count height $height]
}

proc row_rect {row layer u0 v0 u1 v1} {
    set x [dict get $row x]
    set y [dict get $row y]
    if {[dict get $row orient] eq "up"} {
        rect $layer [grid [expr {$x + min($u0, $u1)}]] [grid [expr {$y + min($v0, $v1)}]] \
                    [grid [expr {$x + max($u0, $u1)}]] [grid [expr {$y + max($v0, $v1)}]]
    } else {
        rect $layer [grid [expr {$x + min($v0, $v1)}]] [grid [expr {$y + min($u0, $u1)}]] \
                    [grid [expr {$x + max($v0, $v1)}]] [grid [expr {$y + max($u0, $u1)}]]
    }
}

# Centre across the row of unit k (from 0), and the span along it of the
# metal1 on its head at end 0 or 1, kept inside the 2.1 um head metal
proc unit_u {row k} {
    return [expr {$k * [dict get $row pitch] + 0.175}]
}

proc head_span {row end} {
    if {$end == 0} {
        return {0.35 1.85}
    }
    set height [dict get $row height]
    return [list [expr {$height - 1.85}] [expr {$height - 0.35}]]
}

# Metal1 joining the heads of units k0 and k1 at one end
proc head_link {row k0 k1 end} {
    lassign [head_span $row $end] v0 v1
    set u0 [unit_u $row [expr {min($k0, $k1)}]]
    set u1 [unit_u $row [expr {max($k0, $k1)}]]
    row_rect $row metal1 [expr {$u0 - 0.20}] $v0 [expr {$u1 + 0.20}] $v1
}

# Via to metal2 on a head, in its middle or at offset along it from the
# unit's end, returning its centre along the row
proc head_via {row k end {offset ""}} {
    lassign [head_span $row $end] v0 v1
    set u [unit_u $row $k]
    if {$offset eq ""} {
        set v [expr {($v0 + $v1) / 2.0}]
    } elseif {$end == 0} {
        set v $offset
    } else {
        set v [expr {[dict get $row height] - $offset}]
    }
    row_rect $row metal1 [expr {$u - 0.20}] $v0 [expr {$u + 0.20}] $v1
    row_rect $row metal2 [expr {$u - 0.15}] [expr {$v - 0.25}] [expr {$u + 0.15}] [expr {$v + 0.25}]
    row_rect $row via1 [expr {$u - 0.15}] [expr {$v - 0.15}] [expr {$u + 0.15}] [expr {$v + 0.15}]
    return $v
}

# Metal1 from a head across the row to u_to, for a dummy to its ring
proc head_strap {row k end u_to} {
    lassign [head_span $row $end] v0 v1
    set u [unit_u $row $k]
    row_rect $row metal1 [expr {min($u - 0.20, $u_to)}] $v0 [expr {max($u + 0.20, $u_to)}] $v1
}

# Metal2 along the row's units at u from v0 to v1
proc row_metal2 {row u v0 v1} {
    row_rect $row metal2 [expr {$u - 0.15}] $v0 [expr {$u + 0.15}] $v1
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

# Metal2 at y from the leftmost of the pads at xs to the spine at spine_x
proc spine_track {xs y spine_x} {
    global track_half pad_half
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}] [expr {$y - $track_half}] \
                [expr {$spine_x + $pad_half}] [expr {$y + $track_half}]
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
        spine_track $xs $ty [dict get $spine_x $net]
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
        spine_track $xs $ty [dict get $spine_x $net]
        lappend vias [list $net $ty]
    }
    return $vias
}

# Tap ring of locali over p+ (p) or n+ (n) diffusion around the box x0 y0 x1
# y1, with its contacts inset 0.17 um from the edges. Without metal1 the
# spines and straps of a cell may cross it.
proc tap_ring {type x0 y0 x1 y1 width {metal 0}} {
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    foreach {a0 b0 a1 b1} [list $ox0 $oy0 $ox1 $y0  $ox0 $y1 $ox1 $oy1  $ox0 $oy0 $x0 $oy1  $x1 $oy0 $ox1 $oy1] {
        rect ${type}subdiff $a0 $b0 $a1 $b1
        rect locali         $a0 $b0 $a1 $b1
        rect ${type}subdiffcont [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
        if {$metal} {
            rect metal1 $a0 $b0 $a1 $b1
            rect mcon   [expr {$a0 + 0.17}] [expr {$b0 + 0.17}] [expr {$a1 - 0.17}] [expr {$b1 - 0.17}]
        }
    }
}

# Metal1 strap from a point on a tap ring to x, with a contact on the ring
proc ring_tie {ring_x y x} {
    rect mcon   [expr {$ring_x - 0.18}] [expr {$y - 0.18}] [expr {$ring_x + 0.18}] [expr {$y + 0.18}]
    rect metal1 [expr {min($ring_x, $x) - 0.18}] [expr {$y - 0.18}] [expr {max($ring_x, $x) + 0.18}] [expr {$y + 0.18}]
}

# Half extents of a generated device, out to its diffusion and gate
# contacts (nfet) or to its own n-well (pfet)
proc nfet_half_width {l} {
    return [expr {$l / 2.0 + 0.29}]
}

proc nfet_half_height {w} {
    return [expr {$w / 2.0 + 0.44}]
}

proc pfet_half_width {l} {
    return [expr {$l / 2.0 + 0.47}]
}

proc pfet_half_height {w} {
    return [expr {$w / 2.0 + 0.50}]
}
