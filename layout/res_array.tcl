# ==============================================================================
# res_array.tcl  Interdigitated res_high_po array of the bandgap core
# ==============================================================================
#
# Run from the project root:
#   RES_ARRAY_PARAMS=build/layout/res_array.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/res_array.tcl
# The rendered parameter file build/layout/res_array.params.tcl sets out_dir,
# the unit (device, width, length, pitches), the track widths, the chain nets
# of each resistor and the pattern, one list of names per row with its dummies.

source $::env(RES_ARRAY_PARAMS)

# ------------------------------------------------------------------------------
# Geometry (um, origin at the lower left corner of row 0)
# ------------------------------------------------------------------------------

set head_via_in  0.30
set head_via_len 1.00
set lane_offset  1.20
set strap_width  0.80
set strap_inset  0.30
set guard_space  1.50
set guard_width  0.70

# Stubs are 1 um wide where the column pitch allows, and keep 0.3 um
# between neighbours on the narrow units.
set stub_half [expr {min(0.50, ($column_pitch - 0.30) / 2.0)}]

set rows    [llength $pattern]
set columns [llength [lindex $pattern 0]]
set slots   [llength $resistors]

proc fail {message} {
    puts stderr "res_array.tcl: $message"
    quit -noprompt
}

source [file join [file dirname [info script]] draw.tcl]

foreach names $pattern {
    if {[llength $names] != $columns} {
        fail "rows of the pattern differ in length"
    }
    if {[lindex $names 0] ne "D" || [lindex $names end] ne "D"} {
        fail "a row of the pattern does not start and end with a dummy"
    }
    foreach name $names {
        if {$name ne "D" && [lsearch -exact $resistors $name] < 0} {
            fail "unknown unit $name in the pattern"
        }
    }
}

# Offset of each slot from the start of its band, used for the tracks in
# the channels and for the lanes beside the array.
set band 0.0
foreach name $resistors {
    set track_width [dict get $track_widths $name]
    lappend slot_width  $track_width
    lappend slot_centre [expr {$band + $track_width / 2.0}]
    set band [expr {$band + $track_width + $track_space}]
}
set band [expr {$band - $track_space}]
set half [expr {$track_gap + $band}]

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) res_array
load res_array

# One unit comes from the PDK generator and every other position gets an
# instance of the same cell, which is much faster than a generator call each.
set unit_count 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        set y [expr {$row * $row_pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        incr unit_count
        if {$unit_count == 1} {
            magic::gencell sky130::$device unit_1 w $width l $length guard 0 nx 1
            set unit_cell [lindex [cellname list children res_array] 0]
        } else {
            getcell $unit_cell
            identify unit_$unit_count
        }
    }
}

# The unit size is read from the generated cell, so the routing follows
# the generator.
select cell unit_1
set unit_box    [select bbox]
set scale       [cif scale out]
set unit_width  [expr {round(([lindex $unit_box 2] - [lindex $unit_box 0]) * $scale * 1000) / 1000.0}]
set unit_height [expr {round(([lindex $unit_box 3] - [lindex $unit_box 1]) * $scale * 1000) / 1000.0}]
select clear

set channel [expr {$row_pitch - $unit_height}]
if {$channel < 2 * $half + $track_space - 1e-6} {
    fail "row pitch $row_pitch leaves a channel of $channel um, below [expr {2 * $half + $track_space}] um"
}
if {abs($unit_width - $width) > 1e-6} {
    fail "the generated unit is $unit_width um wide, not $width um"
}

set array_right [expr {($columns - 1) * $column_pitch + $width}]
set last        [expr {$rows - 1}]

proc centre_x {column} {
    global column_pitch width
    return [expr {$column * $column_pitch + $width / 2.0}]
}

proc row_bottom {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

proc row_top {row} {
    global row_pitch unit_height
    return [expr {$row * $row_pitch + $unit_height}]
}

proc start_side {row} {
    return [expr {$row % 2 == 0 ? "left" : "right"}]
}

proc end_side {row} {
    return [expr {$row % 2 == 0 ? "right" : "left"}]
}

# Top tracks of a row fill the lower half of the channel above it and
# bottom tracks the upper half of the channel below it, so the stubs of two
# facing rows never meet.
proc track_y {slot row side} {
    global track_gap slot_centre
    set offset [expr {$track_gap + [lindex $slot_centre $slot]}]
    if {$side eq "top"} {
        return [expr {[row_top $row] + $offset}]
    }
    return [expr {[row_bottom $row] - $offset}]
}

proc lane_x {slot side} {
    global lane_offset slot_centre array_right
    set offset [expr {$lane_offset + [lindex $slot_centre $slot]}]
    if {$side eq "left"} {
        return [expr {-$offset}]
    }
    return [expr {$array_right + $offset}]
}

proc strap_x {index side} {
    global lane_offset band track_space strap_width array_right
    set offset [expr {$lane_offset + $band + $track_space + $index * ($strap_width + $track_space) + $strap_width / 2.0}]
    if {$side eq "left"} {
        return [expr {-$offset}]
    }
    return [expr {$array_right + $offset}]
}

# ------------------------------------------------------------------------------
# Chains, row by row
# ------------------------------------------------------------------------------

proc track {slot row side x0 x1 half_x} {
    global slot_width
    set y [track_y $slot $row $side]
    set w [lindex $slot_width $slot]
    rect metal3 [expr {min($x0, $x1) - $half_x}] [expr {$y - $w / 2.0}] \
                [expr {max($x0, $x1) + $half_x}] [expr {$y + $w / 2.0}]
}

proc track_via {slot row side x half_x} {
    global slot_width
    set y [track_y $slot $row $side]
    set w [lindex $slot_width $slot]
    rect via2 [expr {$x - $half_x}] [expr {$y - $w / 2.0}] [expr {$x + $half_x}] [expr {$y + $w / 2.0}]
}

# Head via to metal2, then a metal2 stub to the resistor's own track.
proc stub {slot row side column} {
    global stub_half head_via_in head_via_len
    set x [centre_x $column]
    set y [track_y $slot $row $side]
    if {$side eq "top"} {
        set via_y1 [expr {[row_top $row] - $head_via_in}]
        set via_y0 [expr {$via_y1 - $head_via_len}]
    } else {
        set via_y0 [expr {[row_bottom $row] + $head_via_in}]
        set via_y1 [expr {$via_y0 + $head_via_len}]
    }
    rect via1 [expr {$x - $stub_half}] $via_y0 [expr {$x + $stub_half}] $via_y1
    rect metal2 [expr {$x - $stub_half}] [expr {min($via_y0, $y)}] \
                [expr {$x + $stub_half}] [expr {max($via_y1, $y)}]
    track_via $slot $row $side $x $stub_half
}

foreach name $resistors {
    dict set start_net $name [lindex [dict get $chain_nets $name] 0]
    dict set end_net   $name [lindex [dict get $chain_nets $name] 1]
}
set port_order  {vref tap1 e1 tap2 y e2}
set start_ports {vref e1 y}
set end_ports   {tap1 tap2 e2}
set outer_strap [expr {[llength $start_ports] - 1}]
set strap_half  [expr {$strap_width / 2.0}]

for {set slot 0} {$slot < $slots} {incr slot} {
    set name [lindex $resistors $slot]
    set lane_half [expr {[lindex $slot_width $slot] / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set order {}
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $pattern $row $column] eq $name} {
                lappend order $column
            }
        }
        if {$row % 2} {
            set order [lreverse $order]
        }

        if {$row == 0} {
            set from [strap_x [lsearch -exact $start_ports [dict get $start_net $name]] left]
            set from_half $strap_half
        } else {
            set from [lane_x $slot [start_side $row]]
            set from_half $lane_half
        }
        if {$row == $last} {
            set to [strap_x [lsearch -exact $end_ports [dict get $end_net $name]] [end_side $row]]
            set to_half $strap_half
        } else {
            set to [lane_x $slot [end_side $row]]
            set to_half $lane_half
        }

        # Each unit is entered at one head and left at the other, starting
        # from the bottom, so links alternate between the two channels.
        set count [llength $order]
        if {$count == 0} {
            track $slot $row bottom $from $to [expr {max($from_half, $to_half)}]
            set exit_side bottom
        } else {
            track $slot $row bottom $from [centre_x [lindex $order 0]] [expr {max($from_half, $stub_half)}]
            for {set k 0} {$k < $count} {incr k} {
                set column [lindex $order $k]
                stub $slot $row bottom $column
                stub $slot $row top $column
                if {$k + 1 < $count} {
                    set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
                    track $slot $row $side [centre_x $column] [centre_x [lindex $order [expr {$k + 1}]]] $stub_half
                }
            }
            set exit_side [expr {$count % 2 ? "top" : "bottom"}]
            track $slot $row $exit_side [centre_x [lindex $order end]] $to [expr {max($to_half, $stub_half)}]
        }
        dict set exits $slot $row $exit_side

        # lane to the next row
        if {$row < $last} {
            set x  [lane_x $slot [end_side $row]]
            set w  [lindex $slot_width $slot]
            set y0 [track_y $slot $row $exit_side]
            set y1 [track_y $slot [expr {$row + 1}] bottom]
            track_via $slot $row $exit_side $x $lane_half
            track_via $slot [expr {$row + 1}] bottom $x $lane_half
            rect metal2 [expr {$x - $lane_half}] [expr {min($y0, $y1) - $w / 2.0}] \
                        [expr {$x + $lane_half}] [expr {max($y0, $y1) + $w / 2.0}]
        }
    }
}

# ------------------------------------------------------------------------------
# Ports at the ends of the chains
# ------------------------------------------------------------------------------

proc port_strap {net index side points} {
    global strap_width slot_width port_order
    set x [strap_x $index $side]
    set half_x [expr {$strap_width / 2.0}]
    set edges {}
    foreach point $points {
        lassign $point slot row track_side
        set y [track_y $slot $row $track_side]
        set w [lindex $slot_width $slot]
        track_via $slot $row $track_side $x $half_x
        lappend edges [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
    }
    set y0 [tcl::mathfunc::min {*}$edges]
    set y1 [tcl::mathfunc::max {*}$edges]
    if {$y1 - $y0 < 1.20} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set y0 [expr {$middle - 0.60}]
        set y1 [expr {$middle + 0.60}]
    }
    label_port $net metal2 [expr {$x - $half_x}] $y0 [expr {$x + $half_x}] $y1 \
                           [expr {[lsearch -exact $port_order $net] + 1}]
}

foreach net $start_ports {
    set points {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {[dict get $start_net [lindex $resistors $slot]] eq $net} {
            lappend points [list $slot 0 bottom]
        }
    }
    port_strap $net [lsearch -exact $start_ports $net] left $points
}
foreach net $end_ports {
    set points {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {[dict get $end_net [lindex $resistors $slot]] eq $net} {
            lappend points [list $slot $last [dict get $exits $slot $last]]
        }
    }
    port_strap $net [lsearch -exact $end_ports $net] [end_side $last] $points
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

set ring_x0 [expr {[strap_x $outer_strap left] - $strap_width / 2.0 - $guard_space}]
set ring_x1 [expr {[strap_x $outer_strap right] + $strap_width / 2.0 + $guard_space}]
set ring_y0 [expr {[row_bottom 0] - $half - $guard_space}]
set ring_y1 [expr {[row_top $last] + $half + $guard_space}]
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $guard_width

# ------------------------------------------------------------------------------
# Dummies to the guard ring
# ------------------------------------------------------------------------------

# The dummies of a row sit together at its ends, so one metal1 strap over
# their heads reaches the ring without touching an active head.
for {set row 0} {$row < $rows} {incr row} {
    set names [lindex $pattern $row]
    set inner_left 0
    while {[lindex $names [expr {$inner_left + 1}]] eq "D"} {
        incr inner_left
    }
    set inner_right [expr {$columns - 1}]
    while {[lindex $names [expr {$inner_right - 1}]] eq "D"} {
        incr inner_right -1
    }
    foreach {head_y0 head_y1} [list \
            [expr {[row_bottom $row] + $strap_inset}] [expr {[row_bottom $row] + 1.60}] \
            [expr {[row_top $row] - 1.60}] [expr {[row_top $row] - $strap_inset}]] {
        rect metal1 $ring_x0 $head_y0 [centre_x $inner_left] $head_y1
        rect metal1 [centre_x $inner_right] $head_y0 $ring_x1 $head_y1
    }
}

label_port vss metal1 [expr {($ring_x0 + $ring_x1) / 2.0 - 1.00}] [expr {$ring_y0 - $guard_width}] \
                      [expr {($ring_x0 + $ring_x1) / 2.0 + 1.00}] $ring_y0 7

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out_dir
save res_array
gds write res_array
quit -noprompt
