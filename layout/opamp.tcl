# ==============================================================================
# opamp.tcl  Folded-cascode op-amp under its MIM compensation
# ==============================================================================
#
# Run from the project root:
#   OPAMP_PARAMS=build/layout/opamp.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/opamp.tcl

source $::env(OPAMP_PARAMS)
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Geometry (um, origin at the lower left corner of the p+ ring)
# ------------------------------------------------------------------------------

set slot_gap       0.40
set row_gap        0.40
set ring_width     0.70
set ring_space     0.50
set well_gap       0.50
set well_margin    0.25
set strip_gap      0.50
set strip_span     24.0
set spine_pitch    0.50
set spine_half     0.15
set spine_min      1.00
set resistor_pitch 0.80
set resistor_space 0.60
set mim_stub       0.60
set pin_reach      2.00
set pin_length     1.00
set pin_space      1.50
set ports          {vdd vss inp inn ibias gate pbias out}

lassign $mim  mim_device mim_w mim_l mim_columns mim_rows
lassign $zero zero_device zero_l zero_units

# Measured on the generated array: each unit's metal3 is 1.86 um wider than
# its MIM, units are 1.2 um apart, and the top plate's metal4 stub lies
# 0.99 um left of the unit's centre and is 0.52 um wide.
set mim_pitch_x [expr {$mim_w + 1.86 + 1.20}]
set mim_top_stub [list [expr {($mim_w + 1.86) / 2.0 - 0.99}] [expr {($mim_w + 1.86) / 2.0 - 0.47}]]

# ------------------------------------------------------------------------------
# Tracks and heights of each row
# ------------------------------------------------------------------------------

set spine_index [dict create]
set index 0
foreach nets $spines {
    foreach net $nets {
        dict set spine_index $net $index
    }
    incr index
}

proc by_spine {nets} {
    global spine_index
    set keyed {}
    foreach net $nets {
        if {![dict exists $spine_index $net]} {
            fail "net $net has no spine"
        }
        lappend keyed [list [dict get $spine_index $net] $net]
    }
    return [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]
}

# Source and drain tracks go up in spine order and gate tracks down in the
# reverse order, so vss is kept from gate in every row.
proc row_plan {slots} {
    global slot_gap
    set sd {}
    set gate {}
    set tallest 0.0
    set width [expr {-$slot_gap}]
    foreach slot $slots {
        lassign $slot name kind w l nf nets gate_net
        foreach net $nets {
            if {$net ne "-"} {
                lappend sd $net
            }
        }
        if {[lsort -unique [concat $nets [list $gate_net]]] ne [list $gate_net]} {
            lappend gate $gate_net
        }
        set tallest [expr {max($tallest, $w)}]
        set width [expr {$width + [mos_width $l $nf] + $slot_gap}]
    }
    set sd [by_spine [lsort -unique $sd]]
    set gate [lreverse [by_spine [lsort -unique $gate]]]
    return [list $sd $gate $tallest $width]
}

proc gate_band {count} {
    global gate_first track_pitch pad_half
    if {$count == 0} {
        return 0.50
    }
    return [expr {$gate_first + ($count - 1) * $track_pitch + $pad_half}]
}

# Extent of a row from its gate side: the diffusion with its poly or n-well
# overhang, or the tracks if they reach further
proc sd_depth {plan} {
    global track_first track_pitch pad_half
    lassign $plan sd gate tallest
    return [expr {max($tallest + 0.31, $track_first + ([llength $sd] - 1) * $track_pitch + $pad_half)}]
}

proc track_map {nets y step} {
    set map [dict create]
    set index 0
    foreach net $nets {
        dict set map $net [expr {$y + $index * $step}]
        incr index
    }
    return $map
}

# Places row k alone, or rows k and k + 1 sharing one band of gate tracks
# when k is flipped, from y. Returns the placements {flip, gate side y,
# source and drain tracks, gate tracks}, the top and the next row.
proc place_group {rows k y} {
    global gate_first track_first track_pitch
    set plan [row_plan [lindex $rows $k]]
    lassign $plan sd gate
    if {([llength $rows] - 1 - $k) % 2 == 0} {
        set bottom [expr {$y + [gate_band [llength $gate]]}]
        set placed [list [list 0 $bottom [track_map $sd [expr {$bottom + $track_first}] $track_pitch] \
                                    [track_map $gate [expr {$bottom - $gate_first}] -$track_pitch]]]
        return [list $placed [expr {$bottom + [sd_depth $plan]}] [expr {$k + 1}]]
    }
    set upper [row_plan [lindex $rows [expr {$k + 1}]]]
    set shared [lreverse [by_spine [lsort -unique [concat $gate [lindex $upper 1]]]]]
    set flipped_top [expr {$y + [sd_depth $plan]}]
    set bottom [expr {$flipped_top + 2 * $gate_first + ([llength $shared] - 1) * $track_pitch}]
    set band [track_map $shared [expr {$flipped_top + $gate_first}] $track_pitch]
    set placed [list \
        [list 1 $flipped_top [track_map $sd [expr {$flipped_top - $track_first}] -$track_pitch] $band] \
        [list 0 $bottom [track_map [lindex $upper 0] [expr {$bottom + $track_first}] $track_pitch] $band]]
    return [list $placed [expr {$bottom + [sd_depth $upper]}] [expr {$k + 2}]]
}

# Stacks rows from y. From the top down, each row below a plain one is
# flipped, so the two share one band of gate tracks. A tap strip goes in
# before a row or pair that would end more than strip_span um above the last
# tap. Returns the placements, the top of the last row and the strips' bottoms.
proc stack_rows {rows y strip_span} {
    global row_gap strip_gap ring_width
    set placed {}
    set strips {}
    set last_tap $y
    set k 0
    while {$k < [llength $rows]} {
        lassign [place_group $rows $k $y] group top next
        if {$strip_span > 0 && $k > 0 && $top - $last_tap > $strip_span} {
            set strip_y [expr {$y - $row_gap + $strip_gap}]
            lappend strips $strip_y
            set y [expr {$strip_y + $ring_width + $strip_gap}]
            set last_tap $y
            lassign [place_group $rows $k $y] group top next
        }
        lappend placed {*}$group
        set y [expr {$top + $row_gap}]
        set k $next
    }
    return [list $placed $top $strips]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) opamp
load opamp

set nmos_width 0.0
foreach row $nmos_rows {
    set nmos_width [expr {max($nmos_width, [lindex [row_plan $row] 3])}]
}
set pmos_width 0.0
foreach row $pmos_rows {
    set pmos_width [expr {max($pmos_width, [lindex [row_plan $row] 3])}]
}

# NMOS region, zero resistor on its left
set p_inner_x0 $ring_width
set p_inner_y0 $ring_width
set resistor_x0 [expr {$p_inner_x0 + $resistor_space}]
set resistor_y0 [expr {$p_inner_y0 + $resistor_space}]
set nmos_x0 [expr {$resistor_x0 + ($zero_units - 1) * $resistor_pitch + 0.35 + 1.00}]

# The tap strips keep every n-diffusion within 15 um of a p+ tap (LU.2).
lassign [stack_rows $nmos_rows [expr {$p_inner_y0 + $ring_space}] $strip_span] nmos_placed nmos_top nmos_strips
set p_inner_x1 [expr {$nmos_x0 + $nmos_width + $ring_space}]

# PMOS region in one n-well above it
set n_inner_x0 [expr {$well_margin + $ring_width}]
set pmos_x0 [expr {$n_inner_x0 + $ring_space}]
set n_inner_x1 [expr {$pmos_x0 + $pmos_width + $ring_space}]
set well_x1 [expr {$n_inner_x1 + $ring_width + $well_margin}]

# ------------------------------------------------------------------------------
# Zero resistor
# ------------------------------------------------------------------------------

set resistor_top 0.0
for {set k 0} {$k < $zero_units} {incr k} {
    set x [expr {$resistor_x0 + $k * $resistor_pitch}]
    box ${x}um ${resistor_y0}um ${x}um ${resistor_y0}um
    magic::gencell sky130::$zero_device rz_[expr {$k + 1}] l $zero_l guard 0 nx 1
    select cell rz_[expr {$k + 1}]
    set bounds [lmap v [select bbox] {expr {$v * [cif scale out]}}]
    select clear
    lappend resistor_bounds $bounds
    set resistor_top [expr {max($resistor_top, [lindex $bounds 3])}]
}

set p_inner_y1 [expr {max($nmos_top + $ring_space, $resistor_top + $resistor_space)}]
set well_y0 [expr {$p_inner_y1 + $ring_width + $well_gap}]
set n_inner_y0 [expr {$well_y0 + $well_margin + $ring_width}]
lassign [stack_rows $pmos_rows [expr {$n_inner_y0 + $ring_space}] 0] pmos_placed pmos_top
set n_inner_y1 [expr {$pmos_top + $ring_space}]
set well_y1 [expr {$n_inner_y1 + $ring_width + $well_margin}]

set spine_x0 [expr {max($p_inner_x1 + $ring_width, $well_x1) + 0.60 + $spine_half}]
set spine_x [dict create]
dict for {net index} $spine_index {
    dict set spine_x $net [expr {$spine_x0 + $index * $spine_pitch}]
}

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------

set vias {}
foreach region {nmos pmos} prefix {n p} x0 [list $nmos_x0 $pmos_x0] {
    set index 0
    foreach row [set ${region}_rows] place [set ${region}_placed] {
        incr index
        lassign $place flip y sd_tracks gate_tracks
        set drawn [mos_row $prefix$index $row $x0 $y $slot_gap $flip]
        lappend vias {*}[row_tracks $drawn $y $flip $sd_tracks $gate_tracks $spine_x]
    }
}

# ------------------------------------------------------------------------------
# Rings and well
# ------------------------------------------------------------------------------

tap_ring p $p_inner_x0 $p_inner_y0 $p_inner_x1 $p_inner_y1 $ring_width
tap_ring n $n_inner_x0 $n_inner_y0 $n_inner_x1 $n_inner_y1 $ring_width
rect nwell 0.0 $well_y0 $well_x1 $well_y1

# Strips run from the right side of the ring and stop short of the resistor.
foreach y $nmos_strips {
    set y1 [expr {$y + $ring_width}]
    rect psubdiff [expr {$nmos_x0 - 0.20}] $y $p_inner_x1 $y1
    rect locali   [expr {$nmos_x0 - 0.20}] $y $p_inner_x1 $y1
    rect psubdiffcont [expr {$nmos_x0 - 0.03}] [expr {$y + 0.17}] [expr {$p_inner_x1 - 0.17}] [expr {$y1 - 0.17}]
}

set p_ring_x [expr {$p_inner_x1 + $ring_width / 2.0}]
set n_ring_x [expr {$n_inner_x1 + $ring_width / 2.0}]
foreach via $vias {
    lassign $via net y
    if {$net eq "vss"} {
        ring_tie $p_ring_x $y [dict get $spine_x vss]
    } elseif {$net eq "vdd"} {
        ring_tie $n_ring_x $y [dict get $spine_x vdd]
    }
}

# ------------------------------------------------------------------------------
# MIM array over the devices
# ------------------------------------------------------------------------------

set mim_x0 [expr {$resistor_x0 + 0.35 + 0.30}]
set mim_y1 [expr {$well_y1 - 2.00}]
box 0um 0um 0um 0um
magic::gencell sky130::$mim_device cmim w $mim_w l $mim_l nx $mim_columns ny $mim_rows
select cell cmim
set bounds [lmap v [select bbox] {expr {$v * [cif scale out]}}]
lassign $bounds bx0 by0 bx1 by1
# An array of one row has no metal4 stubs beyond its plates.
set stub [expr {$mim_rows > 1 ? $mim_stub : 0.0}]
set dx [expr {$mim_x0 - $bx0}]
set dy [expr {$mim_y1 - ($by1 - $stub)}]
box ${bx0}um ${by0}um ${bx1}um ${by1}um
move to [expr {$bx0 + $dx}]um [expr {$by0 + $dy}]um
select clear
set mim_x1 [expr {$bx1 + $dx}]
set mim_y0 [expr {$by0 + $dy + $stub}]
if {abs(($mim_x1 - $mim_x0) - ($mim_columns * $mim_pitch_x - 1.20)) > 0.01} {
    fail "the generated MIM array is [expr {$mim_x1 - $mim_x0}] um wide, not as measured"
}

# One metal3 plate on cz under every unit
rect metal3 $mim_x0 $mim_y0 $mim_x1 $mim_y1

# cz is no port, but its own label lets the capacitance check find it
rect metal3 $mim_x0 $mim_y0 [expr {$mim_x0 + 1.00}] [expr {$mim_y0 + 1.00}]
label cz FreeSans 0.4um 0 0 0 c metal3

# Top plates of the columns joined above the array on metal4, then down to
# the gate spine. Each strap starts on its column's top plate, over the
# generator's own stub where it has one. The island clears the MIM by 1.4 um
# (capm.11).
set gate_x [dict get $spine_x gate]
set bus_y0 [expr {$mim_y1 + $mim_stub + 0.30}]
set bus_y1 [expr {$mim_y1 + 1.80}]
set stack_y [expr {$mim_y1 + 1.45}]
lassign $mim_top_stub s0 s1
for {set c 0} {$c < $mim_columns} {incr c} {
    set cx [expr {$mim_x0 + $c * $mim_pitch_x}]
    rect metal4 [expr {$cx + $s0}] [expr {$mim_y1 - 1.00}] [expr {$cx + $s1}] $bus_y1
}
rect metal4 [expr {$mim_x0 + $s0}] $bus_y0 [expr {$gate_x + 0.30}] $bus_y1
rect via3   [expr {$gate_x - 0.20}] [expr {$stack_y - 0.20}] [expr {$gate_x + 0.20}] [expr {$stack_y + 0.20}]
rect metal3 [expr {$gate_x - 0.20}] [expr {$stack_y - 0.20}] [expr {$gate_x + 1.00}] [expr {$stack_y + 0.20}]
rect via2   [expr {$gate_x + 0.50}] [expr {$stack_y - 0.20}] [expr {$gate_x + 0.90}] [expr {$stack_y + 0.20}]
rect metal2 [expr {$gate_x - $pad_half}] [expr {$stack_y - 0.20}] [expr {$gate_x + 0.90}] [expr {$stack_y + 0.20}]
lappend vias [list gate $stack_y]

# ------------------------------------------------------------------------------
# Spines and ports
# ------------------------------------------------------------------------------

set spine_ys [dict create]
foreach via $vias {
    lassign $via net y
    dict lappend spine_ys $net $y
}
dict for {net ys} $spine_ys {
    set x [dict get $spine_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $pad_half}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + $pad_half, $y0 + $spine_min)}]
    rect metal1 [expr {$x - $spine_half}] $y0 [expr {$x + $spine_half}] $y1
    foreach y $ys {
        via1_pad $x $y
    }
    dict set spine_ends $net $y0
}

# Each port leaves its spine on metal2 at one of its tracks and crosses the
# spines to its right to a pin at the cell's edge. No other net has a track
# at that height, so the crossing touches no via. The pins are chosen, lowest
# tracks first, at least pin_space apart, so the level above can turn every
# pin onto metal3.
proc spread_pins {nets chosen} {
    global spine_ys pin_space
    if {$nets eq {}} {
        return $chosen
    }
    set rest [lassign $nets net]
    foreach y [lsort -real -unique [dict get $spine_ys $net]] {
        set clear 1
        foreach {other taken} $chosen {
            if {abs($y - $taken) < $pin_space} {
                set clear 0
            }
        }
        if {$clear} {
            set found [spread_pins $rest [concat $chosen [list $net $y]]]
            if {$found ne {}} {
                return $found
            }
        }
    }
    return {}
}

set lowest {}
foreach net $ports {
    if {![dict exists $spine_ends $net]} {
        fail "port $net has no spine"
    }
    lappend lowest [list $net [tcl::mathfunc::min {*}[dict get $spine_ys $net]]]
}
set pins [spread_pins [lmap pair [lsort -real -index 1 $lowest] {lindex $pair 0}] {}]
if {$pins eq {}} {
    fail "the ports have no tracks $pin_space um apart for their pins"
}

set pin_x1 [expr {[tcl::mathfunc::max {*}[dict values $spine_x]] + $pin_reach}]
dict for {net y} $pins {
    rect metal2 [dict get $spine_x $net] [expr {$y - $spine_half}] $pin_x1 [expr {$y + $spine_half}]
    label_port $net metal2 [expr {$pin_x1 - $pin_length}] [expr {$y - $spine_half}] $pin_x1 [expr {$y + $spine_half}] \
        [expr {[lsearch -exact $ports $net] + 1}]
}

# ------------------------------------------------------------------------------
# Zero resistor wiring
# ------------------------------------------------------------------------------

# Metal1 of a generated resistor's head, measured from the cell's end
set head_low {0.03 2.135}

proc head {bounds end} {
    global head_low
    lassign $bounds x0 y0 x1 y1
    lassign $head_low h0 h1
    if {$end eq "bottom"} {
        return [list [expr {($x0 + $x1) / 2.0}] [expr {$y0 + $h0}] [expr {$y0 + $h1}]]
    }
    return [list [expr {($x0 + $x1) / 2.0}] [expr {$y1 - $h1}] [expr {$y1 - $h0}]]
}

# The chain runs from cz to vdd, joined at alternate ends, and starts at the
# end that leaves its vdd head at the top, next to the n+ ring.
set first_end [expr {$zero_units % 2 ? "bottom" : "top"}]
for {set k 0} {$k < $zero_units - 1} {incr k} {
    set end [expr {($k % 2 == 0) == ($first_end eq "top") ? "bottom" : "top"}]
    lassign [head [lindex $resistor_bounds $k] $end] xa ya0 ya1
    lassign [head [lindex $resistor_bounds [expr {$k + 1}]] $end] xb
    rect metal1 [expr {$xa - 0.125}] [expr {$ya0 + 0.40}] [expr {$xb + 0.125}] [expr {$ya1 - 0.40}]
}

lassign [head [lindex $resistor_bounds end] top] xv yv0 yv1
set n_ring_y [expr {$n_inner_y0 - $ring_width / 2.0}]
rect metal1 [expr {$xv - 0.15}] [expr {$yv0 + 0.40}] [expr {$xv + 0.15}] [expr {$n_ring_y + 0.18}]
rect mcon   [expr {$xv - 0.18}] [expr {$n_ring_y - 0.18}] [expr {$xv + 0.18}] [expr {$n_ring_y + 0.18}]

# cz climbs to the plate beside the array, clear of the MIM (capm.8), and
# runs on metal2 to the plate's height when its head lies beyond the array.
lassign [head [lindex $resistor_bounds 0] $first_end] xc yc0 yc1
set yc [expr {($yc0 + $yc1) / 2.0}]
set via_y [expr {min(max($yc + 0.30, $mim_y0 + 0.50), $mim_y1 - 0.50)}]
via1_pad $xc [expr {$yc - 0.50}]
rect metal2 [expr {$xc - 0.20}] [expr {min($yc - 0.66, $via_y - 0.20)}] [expr {$xc + 0.20}] [expr {max($yc - 0.34, $via_y + 0.20)}]
rect via2   [expr {$xc - 0.20}] [expr {$via_y - 0.20}] [expr {$xc + 0.20}] [expr {$via_y + 0.20}]
rect metal3 [expr {$xc - 0.25}] [expr {$via_y - 0.25}] [expr {$mim_x0 + 0.10}] [expr {$via_y + 0.25}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
lassign [lmap v [select bbox] {expr {$v * [cif scale out]}}] x0 y0 x1 y1
puts [format "opamp.tcl: cell %.2f um wide, %.2f um high" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
cd $out_dir
save opamp
gds write opamp
quit -noprompt
