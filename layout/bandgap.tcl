# ==============================================================================
# bandgap.tcl  Top cell of the bandgap core from its drawn cells
# ==============================================================================
#
# Run from the project root after the five cells are drawn:
#   BANDGAP_PARAMS=build/layout/bandgap.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/bandgap.tcl
# The rendered parameter file build/layout/bandgap.params.tcl sets out_dir,
# where the cells' GDS files are read and bandgap.gds is written.

source $::env(BANDGAP_PARAMS)
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Geometry (um, origin at the lower left corner of the resistor array)
# ------------------------------------------------------------------------------

set cell_gap    3.00
set wire        0.50
set wire_space  0.70
set e2_wire     2.00
set ring_width  0.70
set ring_space  2.00
set pin_length  1.20
set label_space 0.30

# Cells, their orientation and their labels. The start-up is turned so that
# its pins, which leave its bottom edge, face the routing channel.
set cells {
    Xres   res_array 0   {vref tap1 e1 tap2 e2 vss}
    Xamp   opamp     0   {vdd vss inp inn ibias gate pbias out cz}
    Xstart startup   90v {vdd vss vref gate pbias bg_ready}
    Xpnp   pnp_array 0   {e1 e2 vss}
    Xbias  bias      0   {vref ibias vss}
}

# ------------------------------------------------------------------------------
# Cell outlines and pins
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) bandgap
cd $out_dir

proc magic_box {} {
    global scale_um
    return [lmap value [box values] {expr {$value * $scale_um}}]
}

# The cells are read from their GDS, which holds the kit's generated
# device cells that their .mag files only name.
foreach {instance cell orient ports} $cells {
    gds read $cell.gds
    load $cell
    select top cell
    dict set outline $cell [selected_box]
    select clear
    foreach port $ports {
        if {[catch {findlabel $port}]} {
            fail "$cell has no label $port"
        }
        dict set labels $cell $port [magic_box]
    }
}

# Magic's orientations as x and y of the turned point
proc turn {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        h   { return [list [expr {-$x}] $y] }
        v   { return [list $x [expr {-$y}]] }
        90h { return [list [expr {-$y}] [expr {-$x}]] }
        90v { return [list $y $x] }
    }
    fail "unknown orientation $orient"
}

proc turn_box {orient box} {
    lassign $box x0 y0 x1 y1
    lassign [turn $orient $x0 $y0] a0 b0
    lassign [turn $orient $x1 $y1] a1 b1
    return [list [expr {min($a0, $a1)}] [expr {min($b0, $b1)}] [expr {max($a0, $a1)}] [expr {max($b0, $b1)}]]
}

proc size_of {instance} {
    global cells outline
    foreach {name cell orient ports} $cells {
        if {$name eq $instance} {
            lassign [turn_box $orient [dict get $outline $cell]] x0 y0 x1 y1
            return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        }
    }
    fail "no cell $instance"
}

# Places an instance with the lower left corner of its turned outline at x
# y, as getcell does, and keeps its outline and pins in top cell units.
proc place {instance x y} {
    global cells outline labels placed pins
    foreach {name cell orient ports} $cells {
        if {$name ne $instance} {
            continue
        }
        lassign [turn_box $orient [dict get $outline $cell]] x0 y0 x1 y1
        set dx [expr {$x - $x0}]
        set dy [expr {$y - $y0}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell $orient
        identify $instance
        select clear
        dict set placed $instance [list $x $y [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        foreach port $ports {
            lassign [turn_box $orient [dict get $labels $cell $port]] a0 b0 a1 b1
            dict set pins $instance $port [list [expr {$a0 + $dx}] [expr {$b0 + $dy}] \
                                                [expr {$a1 + $dx}] [expr {$b1 + $dy}]]
        }
        return
    }
    fail "no cell $instance"
}

proc edge {instance side} {
    global placed
    lassign [dict get $placed $instance] x0 y0 x1 y1
    return [dict get [dict create left $x0 bottom $y0 right $x1 top $y1] $side]
}

proc pin {instance port what} {
    global pins
    lassign [dict get $pins $instance $port] x0 y0 x1 y1
    switch -- $what {
        x      { return [expr {($x0 + $x1) / 2.0}] }
        y      { return [expr {($y0 + $y1) / 2.0}] }
        left   { return $x0 }
        right  { return $x1 }
        bottom { return $y0 }
        top    { return $y1 }
        width  { return [expr {$x1 - $x0}] }
    }
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# Vertical runs are metal2 and horizontal runs metal3, joined by via2 at
# every bend, so wires of two nets cross without touching. Every run is kept
# to check that no two nets come closer than the least space of its layer,
# with a margin over the kit's rule.
set runs {}
set least_space {metal2 0.30 metal3 0.40}

proc run_rect {net layer x0 y0 x1 y1} {
    global runs
    rect $layer $x0 $y0 $x1 $y1
    lappend runs [list $net $layer $x0 $y0 $x1 $y1]
}

proc via2_at {x y width} {
    set half [expr {max($width, 0.40) / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wire through the points {x y}, each step vertical or horizontal. A via2
# joins the ends to a metal2 pin wherever the wire arrives on metal3.
proc wire {net width points} {
    set half [expr {$width / 2.0}]
    set count [llength $points]
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $points $k] xa ya
        lassign [lindex $points [expr {$k + 1}]] xb yb
        if {abs($xa - $xb) < 1e-6} {
            set layer metal2
        } elseif {abs($ya - $yb) < 1e-6} {
            set layer metal3
        } else {
            fail "wire of $net from $xa $ya to $xb $yb is neither vertical nor horizontal"
        }
        run_rect $net $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
                             [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
        lappend layers $layer
    }
    for {set k 1} {$k < $count - 1} {incr k} {
        if {[lindex $layers [expr {$k - 1}]] ne [lindex $layers $k]} {
            via2_at {*}[lindex $points $k] $width
        }
    }
    if {[lindex $layers 0] eq "metal3"} {
        via2_at {*}[lindex $points 0] $width
    }
    if {[lindex $layers end] eq "metal3"} {
        via2_at {*}[lindex $points end] $width
    }
}

# via1 and via2 on a metal1 ring, up to a metal3 wire
proc ring_via {x y} {
    rect via1 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect via2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

load bandgap

# The resistor array sits at the lower left, its chain starts (vref, e1)
# below it and its chain ends (tap1, tap2, e2) above it on the right. The
# op-amp stands above it with its pins facing the tap lines.
place Xres 0.0 0.0
set array_right [edge Xres right]
set array_top   [edge Xres top]

set e2_level [expr {$array_top + $cell_gap + $e2_wire / 2.0}]
set amp_width [lindex [size_of Xamp] 0]
set amp_right [expr {[pin Xres tap1 left] - $cell_gap}]
set amp_bottom [expr {$e2_level + $e2_wire / 2.0 + $cell_gap}]
place Xamp [expr {$amp_right - $amp_width}] $amp_bottom
set amp_top [edge Xamp top]

# Vertical tracks of the channel right of the array, from the array out
set channel {e2 e1 vdrv vref ibias gate pbias vdd bg_ready}
set x [expr {$array_right + $cell_gap}]
foreach net $channel {
    set width [expr {$net eq "e2" ? $e2_wire : $wire}]
    dict set track $net [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $wire_space}]
}
set column_left [expr {$x - $wire_space + $cell_gap}]

# The column right of the channel holds, from the top, the start-up level
# with the op-amp's top, the PNP array below it and the bias string on the
# array's bottom line.
set start_height [lindex [size_of Xstart] 1]
set pnp_height [lindex [size_of Xpnp] 1]
place Xstart $column_left [expr {$amp_top - $start_height}]
place Xpnp $column_left [expr {[edge Xstart bottom] - $cell_gap - $pnp_height}]
place Xbias $column_left 0.0
if {[edge Xbias top] + 2 * $cell_gap > [edge Xpnp bottom]} {
    fail "the bias string and the PNP array do not fit beside the resistor array"
}

# Levels of the channel below the array, from the top
set vdrv_level [expr {-$cell_gap}]
set vref_level [expr {$vdrv_level - $wire - $wire_space}]
set e1_level   [expr {$vref_level - $wire - $wire_space}]

# ------------------------------------------------------------------------------
# Core nets
# ------------------------------------------------------------------------------

# e2 carries the branch current of R3, so it is wide and short: up from the
# array, down the channel and onto the plate on metal3, below its e2 label
# and clear of the hole around the Q1 landing.
set e2_x [dict get $track e2]
set plate_y [expr {[pin Xpnp e2 bottom] - $e2_wire / 2.0 - $label_space}]
wire e2 $e2_wire [list [list [pin Xres e2 x] [pin Xres e2 top]] [list [pin Xres e2 x] $e2_level] \
                       [list $e2_x $e2_level] [list $e2_x $plate_y] [list [pin Xpnp e2 x] $plate_y]]

# e1 leaves the Q1 landing on metal3 and runs down the channel to the start
# of R1b below the array.
set e1_x [dict get $track e1]
wire e1 $wire [list [list [pin Xpnp e1 x] [pin Xpnp e1 y]] [list $e1_x [pin Xpnp e1 y]] \
                    [list $e1_x $e1_level] [list [pin Xres e1 x] $e1_level] \
                    [list [pin Xres e1 x] [pin Xres e1 bottom]]]

# The tap lines rise beside the op-amp to its input pins.
foreach tap {tap1 tap2} input {inp inn} {
    wire $tap $wire [list [list [pin Xres $tap x] [pin Xres $tap top]] \
                          [list [pin Xres $tap x] [pin Xamp $input y]] \
                          [list [pin Xamp $input right] [pin Xamp $input y]]]
}

# vref runs from the top of R1 and R2 along the bottom channel to the bias
# string, and up the channel to the start-up's detector.
set vref_x [dict get $track vref]
wire vref $wire [list [list [pin Xres vref x] [pin Xres vref bottom]] [list [pin Xres vref x] $vref_level] \
                      [list [pin Xbias vref x] $vref_level] [list [pin Xbias vref x] [pin Xbias vref bottom]]]
wire vref $wire [list [list $vref_x $vref_level] [list $vref_x [pin Xstart vref y]] \
                      [list [pin Xstart vref left] [pin Xstart vref y]]]
via2_at $vref_x $vref_level $wire

# vdrv, the driver's drain, comes down the channel and ends beside vref.
set vdrv_end_x [expr {[pin Xres vref right] + $wire_space + $wire / 2.0}]
set vdrv_end_y [expr {-$label_space}]
wire vdrv $wire [list [list [pin Xamp out right] [pin Xamp out y]] [list [dict get $track vdrv] [pin Xamp out y]] \
                      [list [dict get $track vdrv] $vdrv_level] [list $vdrv_end_x $vdrv_level] \
                      [list $vdrv_end_x [expr {$vdrv_end_y - $wire / 2.0}]]]

# ------------------------------------------------------------------------------
# Bias and start-up nets
# ------------------------------------------------------------------------------

set ibias_level [expr {[pin Xbias ibias top] + $cell_gap / 2.0}]
wire ibias $wire [list [list [pin Xbias ibias x] [pin Xbias ibias top]] [list [pin Xbias ibias x] $ibias_level] \
                       [list [dict get $track ibias] $ibias_level] [list [dict get $track ibias] [pin Xamp ibias y]] \
                       [list [pin Xamp ibias right] [pin Xamp ibias y]]]

foreach net {gate pbias} {
    set x [dict get $track $net]
    wire $net $wire [list [list [pin Xamp $net right] [pin Xamp $net y]] [list $x [pin Xamp $net y]] \
                          [list $x [pin Xstart $net y]] [list [pin Xstart $net left] [pin Xstart $net y]]]
}

# ------------------------------------------------------------------------------
# Top ring and supplies
# ------------------------------------------------------------------------------

set ring_x0 [expr {min([edge Xres left], [edge Xamp left]) - $ring_space}]
set ring_y0 [expr {$e1_level - $wire / 2.0 - $ring_space}]
set ring_x1 [expr {max([edge Xstart right], [edge Xpnp right], [edge Xbias right]) + $ring_space}]
set ring_y1 [expr {$amp_top + $ring_space}]
tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width 1
set ring_right [expr {$ring_x1 + $ring_width / 2.0}]
set ring_top   [expr {$ring_y1 + $ring_width}]

# vdd and bg_ready rise through the top ring to pins beyond it.
set pin_y0 [expr {$ring_top + $label_space}]
set pin_y1 [expr {$pin_y0 + $pin_length}]
set vdd_x [dict get $track vdd]
wire vdd $wire [list [list [pin Xamp vdd right] [pin Xamp vdd y]] [list $vdd_x [pin Xamp vdd y]] \
                     [list $vdd_x $pin_y1]]
wire vdd $wire [list [list [pin Xstart vdd left] [pin Xstart vdd y]] [list $vdd_x [pin Xstart vdd y]] \
                     [list $vdd_x [pin Xamp vdd y]]]
set ready_x [dict get $track bg_ready]
wire bg_ready $wire [list [list [pin Xstart bg_ready left] [pin Xstart bg_ready y]] \
                          [list $ready_x [pin Xstart bg_ready y]] [list $ready_x $pin_y1]]

# vss of the op-amp runs on metal3 over the start-up, through a via on its
# ring, to the top ring. The PNP array's ring joins the top ring the same
# way, and the resistor array's and the bias string's rings by metal1 straps
# down to it.
set vss_y [pin Xamp vss y]
wire vss $wire [list [list [pin Xamp vss right] $vss_y] [list $ring_right $vss_y]]
ring_via [pin Xstart vss x] $vss_y
ring_via $ring_right $vss_y

set pnp_vss_y [pin Xpnp vss y]
run_rect vss metal3 [pin Xpnp vss x] [expr {$pnp_vss_y - $wire / 2.0}] $ring_right [expr {$pnp_vss_y + $wire / 2.0}]
ring_via [pin Xpnp vss x] $pnp_vss_y
ring_via $ring_right $pnp_vss_y

foreach instance {Xres Xbias} {
    rect metal1 [pin $instance vss left] $ring_y0 [pin $instance vss right] [pin $instance vss top]
}

# ------------------------------------------------------------------------------
# Spacing of the wiring
# ------------------------------------------------------------------------------

proc gap_between {a b} {
    lassign $a net_a layer_a ax0 ay0 ax1 ay1
    lassign $b net_b layer_b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    return [expr {max($dx, $dy)}]
}

set count [llength $runs]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set a [lindex $runs $i]
        set b [lindex $runs $j]
        set layer [lindex $a 1]
        if {[lindex $a 0] ne [lindex $b 0] && $layer eq [lindex $b 1]
                && [gap_between $a $b] < [dict get $least_space $layer] - 1e-6} {
            fail "[lindex $a 0] and [lindex $b 0] come within [dict get $least_space $layer] um on $layer"
        }
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set half [expr {$wire / 2.0}]
label_port vdd metal2 [expr {$vdd_x - $half}] $pin_y0 [expr {$vdd_x + $half}] $pin_y1 1
set middle [expr {($ring_x0 + $ring_x1) / 2.0}]
label_port vss metal1 [expr {$middle - 1.00}] [expr {$ring_y0 - $ring_width}] [expr {$middle + 1.00}] $ring_y0 2
set vref_x0 [expr {[pin Xres vref x] - $half}]
label_port vref metal2 $vref_x0 [expr {$vdrv_end_y - $pin_length}] [expr {$vref_x0 + $wire}] $vdrv_end_y 3
label_port vdrv metal2 [expr {$vdrv_end_x - $half}] [expr {$vdrv_end_y - $pin_length}] \
                       [expr {$vdrv_end_x + $half}] $vdrv_end_y 4
label_port bg_ready metal2 [expr {$ready_x - $half}] $pin_y0 [expr {$ready_x + $half}] $pin_y1 5

# gate and cz are labelled in the top cell too, so the capacitance check
# finds them on the flat cell. They are no ports.
proc net_label {name layer box} {
    lassign $box x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.4um 0 0 0 c $layer
}
set gate_x [dict get $track gate]
net_label gate metal2 [list [expr {$gate_x - $half}] [expr {[pin Xamp gate y] - $half}] \
                            [expr {$gate_x + $half}] [expr {[pin Xamp gate y] + $half}]]
net_label cz metal3 [dict get $pins Xamp cz]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
lassign [selected_box] x0 y0 x1 y1
puts [format "bandgap.tcl: cell %.2f um wide, %.2f um high" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
save bandgap
gds write bandgap
quit -noprompt
