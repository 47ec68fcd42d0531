# ==============================================================================
# res_array.tcl  Interdigitated res_high_po array of the bandgap core
# ==============================================================================
#
# Run from the project root:
#   RES_ARRAY_PARAMS=build/layout/res_array.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/res_array.tcl
# The rendered parameter file build/layout/res_array.params.tcl sets out_dir,
# the unit (device, width, length, pitches), the tracks (order, widths, metal4
# cover, lanes, spacing, clearance from the body), the chain nets of each
# resistor and the pattern, one list of names per row with its dummies.

source $::env(RES_ARRAY_PARAMS)

# ------------------------------------------------------------------------------
# Geometry (um, origin at the lower left corner of row 0)
# ------------------------------------------------------------------------------

set head_via_in  0.30
set head_via_len 1.50
set lane_offset  0.50
set strap_width  0.80
set strap_inset  0.30
set guard_space  0.50
set guard_width  0.70
set unit_space   0.48

# Stubs are 2 um wide on the wide units, since the head vias dominate the
# wiring of a chain. They stay 0.1 um inside a head of 1 um or more, and keep
# 0.3 um between neighbours on the narrow units.
set stub_half [expr {min(1.00, ($column_pitch - 0.30) / 2.0, max(0.50, $width / 2.0 - 0.10))}]

set rows    [llength $pattern]
set columns [llength [lindex $pattern 0]]
set slots   [llength $resistors]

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

# Offsets from the start of the band, in track order, of the tracks on each
# row side and of the lanes beside the array
if {[lsort $track_order] ne [lsort $resistors]} {
    fail "track order {$track_order} does not hold each resistor once"
}
set band      0.0
set lane_band 0.0
foreach name $track_order {
    set track_width [dict get $track_widths $name]
    set lane_width  [dict get $lane_widths $name]
    dict set track_low  $name $band
    dict set track_high $name [expr {$band + $track_width}]
    dict set lane_mid   $name [expr {$lane_band + $lane_width / 2.0}]
    set band      [expr {$band + $track_width + $track_space}]
    set lane_band [expr {$lane_band + $lane_width + $track_space}]
}
set band      [expr {$band - $track_space}]
set lane_band [expr {$lane_band - $track_space}]

# Metal4 of a resistor spans its listed slots, which must be next to each
# other, include its own and belong to no other metal4.
set covered {}
dict for {name cover} $metal4_cover {
    set places [lsort -integer [lmap part $cover {lsearch -exact $track_order $part}]]
    if {[lsearch -exact $cover $name] < 0 || -1 in $places
            || [lindex $places end] - [lindex $places 0] != [llength $places] - 1} {
        fail "metal4 of $name covers {$cover}, not a run of slots that includes its own"
    }
    foreach part $cover {
        if {$part in $covered} {
            fail "metal4 of $name covers $part, which has metal4 already"
        }
        lappend covered $part
    }
    dict set metal4_low  $name [dict get $track_low  [lindex $track_order [lindex $places 0]]]
    dict set metal4_high $name [dict get $track_high [lindex $track_order [lindex $places end]]]
}

# No other track reaches the outermost lane, so that lane can be drawn on
# metal3 and metal4 and join its tracks without vias.
if {[lindex $track_order end] ne $outer_lane || ![dict exists $metal4_cover $outer_lane]} {
    fail "the metal3 lane of $outer_lane must be the outermost and its track must have metal4"
}

foreach name $resistors {
    lappend slot_width [dict get $track_widths $name]
    lappend slot_low   [dict get $track_low $name]
    lappend slot_high  [dict get $track_high $name]
    lappend lane_wide  [dict get $lane_widths $name]
    lappend lane_centre [dict get $lane_mid $name]
    if {[dict exists $metal4_cover $name]} {
        lappend slot_metal4 [list [dict get $metal4_low $name] [dict get $metal4_high $name]]
    } else {
        lappend slot_metal4 {}
    }
}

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

# The tracks start over the heads, so only their reach past the unit edge
# needs room in the channel.
set head    [expr {($unit_height - $length) / 2.0}]
set reach   [expr {max(0.0, $body_clear + $band - $head)}]
set channel [expr {$row_pitch - $unit_height}]
set need    [expr {2 * $reach + $track_space}]
if {$channel < $need - 1e-6} {
    fail "row pitch $row_pitch um leaves a channel of [format %.3f $channel] um, below [format %.3f $need] um"
}
if {abs($unit_width - $width) > 1e-6} {
    fail "the generated unit is $unit_width um wide, not $width um"
}
if {$column_pitch - $unit_width < $unit_space - 1e-6} {
    fail "column pitch $column_pitch um leaves [format %.3f [expr {$column_pitch - $unit_width}]] um between units, below $unit_space um"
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

# The tracks of a row side start over its heads and stop short of the
# middle of the channel, so the stubs of two facing rows never meet.
proc band_y {offset row side} {
    global head body_clear
    set inset [expr {$head - $body_clear - $offset}]
    if {$side eq "top"} {
        return [expr {[row_top $row] - $inset}]
    }
    return [expr {[row_bottom $row] + $inset}]
}

proc track_y {slot row side} {
    global slot_low slot_high
    return [expr {([band_y [lindex $slot_low $slot] $row $side] + [band_y [lindex $slot_high $slot] $row $side]) / 2.0}]
}

proc lane_x {slot side} {
    global lane_offset lane_centre array_right
    set offset [expr {$lane_offset + [lindex $lane_centre $slot]}]
    if {$side eq "left"} {
        return [expr {-$offset}]
    }
    return [expr {$array_right + $offset}]
}

# Port straps share the band of the lanes. No lane passes the first row at
# the start or the last row at its end, where the straps stand.
proc strap_x {index side} {
    global lane_offset track_space strap_width array_right
    set offset [expr {$lane_offset + $index * ($strap_width + $track_space) + $strap_width / 2.0}]
    if {$side eq "left"} {
        return [expr {-$offset}]
    }
    return [expr {$array_right + $offset}]
}

# ------------------------------------------------------------------------------
# Chains, row by row
# ------------------------------------------------------------------------------

# Metal4 over a track runs in parallel with its metal3, joined by via3 at
# every via2, and may be wider where the slots beside it have no metal4.
proc track {slot row side x0 half0 x1 half1} {
    global slot_width slot_metal4
    set y [track_y $slot $row $side]
    set w [lindex $slot_width $slot]
    set left  [expr {min($x0 - $half0, $x1 - $half1)}]
    set right [expr {max($x0 + $half0, $x1 + $half1)}]
    rect metal3 $left [expr {$y - $w / 2.0}] $right [expr {$y + $w / 2.0}]
    set metal4 [lindex $slot_metal4 $slot]
    if {[llength $metal4]} {
        set y0 [band_y [lindex $metal4 0] $row $side]
        set y1 [band_y [lindex $metal4 1] $row $side]
        rect metal4 $left [expr {min($y0, $y1)}] $right [expr {max($y0, $y1)}]
    }
}

proc track_via {slot row side x half_x} {
    global slot_width slot_metal4
    set y [track_y $slot $row $side]
    set w [lindex $slot_width $slot]
    rect via2 [expr {$x - $half_x}] [expr {$y - $w / 2.0}] [expr {$x + $half_x}] [expr {$y + $w / 2.0}]
    if {[llength [lindex $slot_metal4 $slot]]} {
        rect via3 [expr {$x - $half_x}] [expr {$y - $w / 2.0}] [expr {$x + $half_x}] [expr {$y + $w / 2.0}]
    }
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
    set lane_half [expr {[lindex $lane_wide $slot] / 2.0}]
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
        # from the bottom, so links alternate between the two row sides.
        set count [llength $order]
        if {$count == 0} {
            track $slot $row bottom $from $from_half $to $to_half
            set exit_side bottom
        } else {
            track $slot $row bottom $from $from_half [centre_x [lindex $order 0]] $stub_half
            for {set k 0} {$k < $count} {incr k} {
                set column [lindex $order $k]
                stub $slot $row bottom $column
                stub $slot $row top $column
                if {$k + 1 < $count} {
                    set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
                    track $slot $row $side [centre_x $column] $stub_half [centre_x [lindex $order [expr {$k + 1}]]] $stub_half
                }
            }
            set exit_side [expr {$count % 2 ? "top" : "bottom"}]
            track $slot $row $exit_side [centre_x [lindex $order end]] $stub_half $to $to_half
        }
        dict set exits $slot $row $exit_side

        # lane to the next row
        if {$row < $last} {
            set x  [lane_x $slot [end_side $row]]
            set w  [lindex $slot_width $slot]
            set y0 [track_y $slot $row $exit_side]
            set y1 [track_y $slot [expr {$row + 1}] bottom]
            set lane_y0 [expr {min($y0, $y1) - $w / 2.0}]
            set lane_y1 [expr {max($y0, $y1) + $w / 2.0}]
            if {$name eq $outer_lane} {
                rect metal3 [expr {$x - $lane_half}] $lane_y0 [expr {$x + $lane_half}] $lane_y1
                rect metal4 [expr {$x - $lane_half}] $lane_y0 [expr {$x + $lane_half}] $lane_y1
            } else {
                track_via $slot $row $exit_side $x $lane_half
                track_via $slot [expr {$row + 1}] bottom $x $lane_half
                rect metal2 [expr {$x - $lane_half}] $lane_y0 [expr {$x + $lane_half}] $lane_y1
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Ports at the ends of the chains
# ------------------------------------------------------------------------------

# The ring sits a reach and a space beyond the outer tracks and lanes. Each
# port strap but y runs on through it to a pin at the cell's edge: the start
# ports below the first row, the end ports above the last. The outermost end
# strap fills the band out to the lanes' edge, because it carries the branch
# current of R3 along the whole last row.
set side_band  [expr {$lane_offset + max($lane_band, ($outer_strap + 1) * ($strap_width + $track_space) - $track_space)}]
set ring_y0    [expr {[row_bottom 0] - $reach - $guard_space}]
set ring_y1    [expr {[row_top $last] + $reach + $guard_space}]
set pin_length 1.20
set pin_reach  0.50

proc port_strap {net index side points direction outermost} {
    global strap_width slot_width port_order ring_y0 ring_y1 guard_width pin_length pin_reach
    global side_band array_right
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
    set x0 [expr {$x - $half_x}]
    set x1 [expr {$x + $half_x}]
    set index [expr {[lsearch -exact $port_order $net] + 1}]
    if {$direction eq "none"} {
        label_port $net metal2 $x0 $y0 $x1 [expr {max($y1, $y0 + $pin_length)}] $index
        return
    }
    if {$outermost} {
        if {$side eq "left"} {
            set x0 [expr {-$side_band}]
        } else {
            set x1 [expr {$array_right + $side_band}]
        }
    }
    if {$direction eq "down"} {
        set pin_y1 [expr {$ring_y0 - $guard_width - $pin_reach}]
        set pin_y0 [expr {$pin_y1 - $pin_length}]
        rect metal2 $x0 $pin_y1 $x1 $y1
    } else {
        set pin_y0 [expr {$ring_y1 + $guard_width + $pin_reach}]
        set pin_y1 [expr {$pin_y0 + $pin_length}]
        rect metal2 $x0 $y0 $x1 $pin_y0
    }
    label_port $net metal2 $x0 $pin_y0 $x1 $pin_y1 $index
}

foreach net $start_ports {
    set points {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {[dict get $start_net [lindex $resistors $slot]] eq $net} {
            lappend points [list $slot 0 bottom]
        }
    }
    set direction [expr {$net eq "y" ? "none" : "down"}]
    port_strap $net [lsearch -exact $start_ports $net] left $points $direction 0
}
foreach net $end_ports {
    set points {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {[dict get $end_net [lindex $resistors $slot]] eq $net} {
            lappend points [list $slot $last [dict get $exits $slot $last]]
        }
    }
    port_strap $net [lsearch -exact $end_ports $net] [end_side $last] $points up [expr {$net eq [lindex $end_ports end]}]
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

set ring_x0   [expr {-$side_band - $guard_space}]
set ring_x1   [expr {$array_right + $side_band + $guard_space}]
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
