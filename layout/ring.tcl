# ==============================================================================
# ring.tcl  Current-starved ring oscillator of the POR
# ==============================================================================
#
# Run from the project root:
#   RING_PARAMS=build/layout/ring.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/ring.tcl
# The rendered parameter file build/layout/ring.params.tcl sets out_dir, the
# resistor unit and its rows, and every size of the design's [ring] section.

source $::env(RING_PARAMS)

# ------------------------------------------------------------------------------
# Geometry (um, origin at the inner lower left corner of the p+ ring)
# ------------------------------------------------------------------------------

set margin       1.20
set ring_width   0.70
set well_margin  0.40
set well_space   0.60
set link_gap     0.60
set device_gap   1.20
set track_space  0.75
set well_to_poly 2.00
set pin_length   1.20

set top_cell ring
source [file join [file dirname [info script]] draw.tcl]

if {$resistor_segments % $rows || ($rows > 1 && $resistor_segments / $rows < 2)} {
    fail "$resistor_segments units do not fill $rows rows of two or more"
}
set per_row [expr {$resistor_segments / $rows}]
set columns [expr {$per_row + 2}]

# y of the via on a gate contact row, as fet_gate_via places it
proc gate_via_y {device side} {
    return [expr {[fet_gate_y $device $side] + $side * 0.035}]
}

cellname rename (UNNAMED) ring
load ring

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# From the bottom: the NMOS row over the nbias bus, two tracks that carry
# the stage nodes, the PMOS row in its n-well under the pbias bus, and the
# resistor string in rows with a dummy at each end. Columns from the
# left: the bias diode, the mirror with the PMOS diode, the stages (starve
# device, then inverter) and the two buffer inverters.
set column_list [list [list XNB {} $mirror_n_l_um $mirror_n_l_um] \
                      [list XNM XPB $mirror_n_l_um $mirror_p_l_um]]
for {set k 1} {$k <= $stages} {incr k} {
    lappend column_list [list XNS_$k XPS_$k $mirror_n_l_um $mirror_p_l_um]
    lappend column_list [list XNI_$k XPI_$k $stage_l_um $stage_l_um]
}
lappend column_list [list XNO1 XPO1 $buffer_l_um $buffer_l_um]
lappend column_list [list XNO2 XPO2 $buffer_l_um $buffer_l_um]

# nbias drops from the last unit of the string, which stands in column 1
# of the lowest row
set nbias_x [expr {$margin + $pitch + 0.175}]

set x [expr {$nbias_x + 0.60}]
set previous ""
foreach column $column_list {
    lassign $column nmos pmos l_n l_p
    set half [pfet_half_width [expr {max($l_n, $l_p)}]]
    if {$previous ne ""} {
        set x [expr {$x + ([string match XNS_* $previous] ? $link_gap : $device_gap)}]
    }
    set cx($nmos) [grid [expr {$x + $half}]]
    if {$pmos ne ""} {
        set cx($pmos) $cx($nmos)
    }
    set x [expr {$cx($nmos) + $half}]
    set previous $nmos
}

set max_n_w [tcl::mathfunc::max $mirror_n_w_um $stage_n_w_um $buffer_w_um]
set max_p_w [tcl::mathfunc::max $mirror_p_w_um $stage_p_w_um $buffer_w_um]

set y_a  [grid [expr {$margin + [nfet_half_height $max_n_w] + 0.50}]]
set y_t1 [grid [expr {$y_a + $max_n_w / 2.0 + 0.275 + 0.035 + 0.15 + 0.50}]]
set y_t2 [grid [expr {$y_t1 + $track_space}]]
set ring_n_y0 [grid [expr {$y_t2 + 0.15 + 0.40 + $ring_width}]]
set y_b  [grid [expr {$ring_n_y0 + $well_space + [pfet_half_height $max_p_w]}]]
set ring_n_y1 [grid [expr {$y_b + [pfet_half_height $max_p_w] + $well_space}]]
set well_y1 [expr {$ring_n_y1 + $ring_width + $well_margin}]

set ring_n_x0 [grid [expr {$cx(XPB) - [pfet_half_width $mirror_p_l_um] - $well_space}]]
set ring_n_x1 [grid [expr {$cx(XPO2) + [pfet_half_width $buffer_l_um] + $well_space}]]

set row_y [grid [expr {$well_y1 + $well_to_poly}]]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc place {name kind w l} {
    global cx y_a y_b device_of
    set device_of($name) [fet_site $kind $w $l $cx($name) [expr {$kind eq "nfet" ? $y_a : $y_b}]]
    fet_draw $name $device_of($name)
}

# bias diodes and mirror
place XNB nfet $mirror_n_w_um $mirror_n_l_um
place XNM nfet $mirror_n_w_um $mirror_n_l_um
place XPB pfet $mirror_p_w_um $mirror_p_l_um

# stages
for {set k 1} {$k <= $stages} {incr k} {
    place XNS_$k nfet $mirror_n_w_um $mirror_n_l_um
    place XNI_$k nfet $stage_n_w_um $stage_l_um
    place XPS_$k pfet $mirror_p_w_um $mirror_p_l_um
    place XPI_$k pfet $stage_p_w_um $stage_l_um
}

# output buffer
foreach name {XNO1 XNO2} {
    place $name nfet $buffer_w_um $buffer_l_um
}
foreach name {XPO1 XPO2} {
    place $name pfet $buffer_w_um $buffer_l_um
}

# bias resistor, the string's first row at the top
set y $row_y
set row_list {}
for {set r 0} {$r < $rows} {incr r} {
    set row [resistor_row XRB[expr {$rows - $r}] $device $resistor_l_um $columns $margin $y up $pitch]
    set row_list [linsert $row_list 0 $row]
    set y [grid [expr {$y + [dict get $row height] + $channel}]]
}
set row_top [expr {$y - $channel}]

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

set right [grid [tcl::mathfunc::max [expr {$ring_n_x1 + $ring_width + $well_margin + $margin}] \
                                    [expr {$margin + ($columns - 1) * $pitch + 0.35 + $margin}]]]
set top   [grid [expr {$row_top + $margin}]]
guard_ring 0.0 0.0 $right $top $ring_width
well_ring $ring_n_x0 $ring_n_y0 $ring_n_x1 $ring_n_y1 $ring_width $well_margin

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# Every device has its source on the left, so the straps run from the left
# contacts down to the p+ ring or up to the n+ ring.
set nmos_sources [list XNB XNM XNO1 XNO2]
set pmos_sources [list XPB XPO1 XPO2]
for {set k 1} {$k <= $stages} {incr k} {
    lappend nmos_sources XNS_$k
    lappend pmos_sources XPS_$k
}
foreach name $nmos_sources {
    fet_side_strap $device_of($name) -1 -0.10
}
foreach name $pmos_sources {
    fet_side_strap $device_of($name) -1 [expr {$ring_n_y1 + 0.10}]
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

# nbias bus on metal2 under the NMOS row, on the lower gate rows of the
# diode, the mirror and the NMOS starve devices
set bus_n [gate_via_y $device_of(XNB) -1]
set last_ns $cx(XNS_$stages)
rect metal2 [expr {$nbias_x - 0.15}] [expr {$bus_n - 0.15}] [expr {$last_ns + 0.25}] [expr {$bus_n + 0.15}]
fet_gate_via $device_of(XNB) -1 $cx(XNB)
fet_gate_via $device_of(XNM) -1 $cx(XNM)
for {set k 1} {$k <= $stages} {incr k} {
    fet_gate_via $device_of(XNS_$k) -1 $cx(XNS_$k)
}
set drain_x [fet_side_via $device_of(XNB) 1]
rect metal2 [expr {$drain_x - 0.15}] [expr {$bus_n - 0.15}] [expr {$drain_x + 0.15}] [expr {$y_a + 0.15}]

# pbias bus on metal2 over the PMOS row, on the upper gate rows of the
# diode and the PMOS starve devices
set bus_p [gate_via_y $device_of(XPB) 1]
rect metal2 [expr {$cx(XPB) - 0.25}] [expr {$bus_p - 0.15}] [expr {$cx(XPS_$stages) + 0.25}] [expr {$bus_p + 0.15}]
fet_gate_via $device_of(XPB) 1 $cx(XPB)
for {set k 1} {$k <= $stages} {incr k} {
    fet_gate_via $device_of(XPS_$k) 1 $cx(XPS_$k)
}

# mirror drain up to the PMOS diode's drain and the pbias bus, with a jog
# on the first track where the two lengths differ
set mirror_x [fet_side_via $device_of(XNM) 1]
set diode_x  [fet_side_via $device_of(XPB) 1]
rect metal2 [expr {$mirror_x - 0.15}] [expr {$y_a - 0.15}] [expr {$mirror_x + 0.15}] [expr {$y_t1 + 0.15}]
rect metal2 [expr {min($mirror_x, $diode_x) - 0.15}] [expr {$y_t1 - 0.15}] \
            [expr {max($mirror_x, $diode_x) + 0.15}] [expr {$y_t1 + 0.15}]
rect metal2 [expr {$diode_x - 0.15}] [expr {$y_t1 - 0.15}] [expr {$diode_x + 0.15}] [expr {$bus_p + 0.15}]

# ------------------------------------------------------------------------------
# Stages and buffer
# ------------------------------------------------------------------------------

# Each inverter's gates join on a metal2 column at its centre, and its
# drains on a metal2 column right of it. Stage k's output reaches the next
# gate column on the first track, and the last stage's output runs back to
# stage 1 on the second.
proc inverter {nmos pmos} {
    global device_of y_a y_b
    set x [dict get $device_of($nmos) cx]
    set low  [fet_gate_via $device_of($nmos) 1 $x]
    set high [fet_gate_via $device_of($pmos) -1 $x]
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    set out [fet_side_via $device_of($nmos) 1]
    fet_side_via $device_of($pmos) 1
    rect metal2 [expr {$out - 0.15}] [expr {$y_a - 0.15}] [expr {$out + 0.15}] [expr {$y_b + 0.15}]
    return [list $x $out]
}

proc track {x0 x1 y} {
    via1_at $x0 $y
    via1_at $x1 $y
    rect metal1 [expr {min($x0, $x1)}] [expr {$y - 0.15}] [expr {max($x0, $x1)}] [expr {$y + 0.15}]
}

for {set k 1} {$k <= $stages} {incr k} {
    fet_link $device_of(XNS_$k) $device_of(XNI_$k)
    fet_link $device_of(XPS_$k) $device_of(XPI_$k)
    lassign [inverter XNI_$k XPI_$k] gate_x($k) out_x($k)
}
lassign [inverter XNO1 XPO1] buffer_gate(1) buffer_out(1)
lassign [inverter XNO2 XPO2] buffer_gate(2) buffer_out(2)

for {set k 1} {$k < $stages} {incr k} {
    track $out_x($k) $gate_x([expr {$k + 1}]) $y_t1
}
track $out_x($stages) $buffer_gate(1) $y_t1
track $out_x($stages) $gate_x(1) $y_t2
track $buffer_out(1) $buffer_gate(2) $y_t1

# ------------------------------------------------------------------------------
# Resistor string and dummies
# ------------------------------------------------------------------------------

# The string walks down from the top row, and the lowest row runs right to
# left, so nbias leaves at its left end. Unit i is entered at its lower head
# when i is even, so neighbours are joined alternately at the upper and
# lower heads, and from row to row on metal2 over the end column.
proc unit_row {i} {
    global per_row row_list
    return [lindex $row_list [expr {$i / $per_row}]]
}

proc unit_column {i} {
    global per_row rows
    set r [expr {$i / $per_row}]
    set p [expr {$i % $per_row}]
    return [expr {($rows - 1 - $r) % 2 == 0 ? $per_row - $p : 1 + $p}]
}

proc row_y_of {row v} {
    return [expr {[dict get $row y] + $v}]
}

for {set i 0} {$i < $resistor_segments - 1} {incr i} {
    set next [expr {$i + 1}]
    set row  [unit_row $i]
    set exit [expr {1 - $i % 2}]
    if {$next % $per_row} {
        head_link $row [unit_column $i] [unit_column $next] $exit
        continue
    }
    set lower  [unit_row $next]
    set column [unit_column $i]
    set y0     [row_y_of $row [head_via $row $column $exit]]
    set y1     [row_y_of $lower [head_via $lower $column [expr {$next % 2}]]]
    set x      [expr {$margin + [unit_u $row $column]}]
    rect metal2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

foreach row $row_list {
    foreach end {0 1} {
        head_strap $row 0 $end [expr {-$margin - 0.10}]
        head_strap $row [expr {$columns - 1}] $end [expr {$right + 0.10 - $margin}]
    }
}

# nbias, from the last unit down over its own body to the bus
set last [expr {$resistor_segments - 1}]
set row  [unit_row $last]
set v    [head_via $row [unit_column $last] [expr {1 - $last % 2}]]
rect metal2 [expr {$nbias_x - 0.15}] [expr {$bus_n - 0.15}] [expr {$nbias_x + 0.15}] [expr {[row_y_of $row $v] + 0.15}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# vref leaves over its own unit across the top of the p+ ring, and clk and
# vdd on metal2 columns across the bottom. vdd is taken from the n+ ring's
# lower right corner.
set pin_y1 [expr {-$ring_width - 0.50}]
set pin_y0 [expr {$pin_y1 - $pin_length}]
set out_top [expr {$top + $ring_width + 0.50}]

set vdd_x [expr {$ring_n_x1 + $ring_width / 2.0}]
set vdd_y [expr {$ring_n_y0 - $ring_width / 2.0}]
via1_at $vdd_x $vdd_y
rect metal2 [expr {$vdd_x - 0.15}] $pin_y1 [expr {$vdd_x + 0.15}] $vdd_y
label_port vdd metal2 [expr {$vdd_x - 0.15}] $pin_y0 [expr {$vdd_x + 0.15}] $pin_y1 1

label_port vss metal1 [expr {$right / 2.0 - 1.00}] [expr {-$ring_width}] [expr {$right / 2.0 + 1.00}] 0.0 2

set row    [unit_row 0]
set column [unit_column 0]
set u      [unit_u $row $column]
set v      [head_via $row $column 0]
set vref_x [expr {$margin + $u}]
rect metal2 [expr {$vref_x - 0.15}] [expr {[row_y_of $row $v] - 0.15}] [expr {$vref_x + 0.15}] $out_top
rect metal2 [expr {$vref_x - 0.15}] $out_top [expr {$vref_x + 0.15}] [expr {$out_top + $pin_length}]
label_port vref metal2 [expr {$vref_x - 0.15}] $out_top [expr {$vref_x + 0.15}] [expr {$out_top + $pin_length}] 3

set clk_x $buffer_out(2)
rect metal2 [expr {$clk_x - 0.15}] $pin_y1 [expr {$clk_x + 0.15}] $y_a
label_port clk metal2 [expr {$clk_x - 0.15}] $pin_y0 [expr {$clk_x + 0.15}] $pin_y1 4

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out_dir
save ring
gds write ring
quit -noprompt
