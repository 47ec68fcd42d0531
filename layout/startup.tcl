# ==============================================================================
# startup.tcl  Start-up and ready flag of the bandgap
# ==============================================================================
#
# Run from the project root:
#   STARTUP_PARAMS=build/layout/startup.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/startup.tcl
# The rendered parameter file build/layout/startup.params.tcl sets out_dir,
# the pull-up device and every size of the design's [startup] section.

source $::env(STARTUP_PARAMS)

# ------------------------------------------------------------------------------
# Geometry (um, origin at the inner lower left corner of the p+ ring)
# ------------------------------------------------------------------------------

set margin       1.20
set ring_width   0.70
set well_margin  0.40
set well_space   0.60
set device_space 1.00
set unit_pitch   0.83

set top_cell startup
source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) startup
load startup

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# From the bottom: the inverters' NMOS with the start device and the kick,
# the inverters' PMOS in their n-well, the detector stack and the pull-up.
# Metal2 columns on the left carry vdd and det up to the pull-up heads.
set vdd_column [expr {$margin + 0.55}]
set det_column [expr {$margin + 1.65}]

set row_a_half [tcl::mathfunc::max [nfet_half_height $inverter_w_um] \
                                   [nfet_half_height $start_w_um] [nfet_half_height $kick_w_um]]
set y_a   [grid [expr {$margin + $row_a_half}]]
set y_mid [grid [expr {$y_a + $row_a_half + 0.50}]]

set well_y0 [grid [expr {$y_mid + 0.15 + $well_space + $well_margin}]]
set ring_n_y0 [expr {$well_y0 + $well_margin + $ring_width}]
set y_b [grid [expr {$ring_n_y0 + $well_space + [pfet_half_height $inverter_w_um]}]]
set ring_n_y1 [grid [expr {$y_b + [pfet_half_height $inverter_w_um] + $well_space}]]
set well_y1 [expr {$ring_n_y1 + $ring_width + $well_margin}]

set y_c [grid [expr {$well_y1 + $device_space + [nfet_half_height $detector_w_um]}]]
set pullup_y [grid [expr {$y_c + [nfet_half_height $detector_w_um] + $device_space + 0.20}]]

set x_1 [grid [expr {$margin + 2.00 + $well_margin + $ring_width + $well_space + [pfet_half_width $inverter_l_um]}]]
set x_2 [grid [expr {$x_1 + $inverter_l_um + 1.50}]]
set ring_n_x0 [grid [expr {$x_1 - [pfet_half_width $inverter_l_um] - $well_space}]]
set ring_n_x1 [grid [expr {$x_2 + [pfet_half_width $inverter_l_um] + $well_space}]]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set ni1 [fet_site nfet $inverter_w_um $inverter_l_um $x_1 $y_a]
set pi1 [fet_site pfet $inverter_w_um $inverter_l_um $x_1 $y_b]
set ni2 [fet_site nfet $inverter_w_um $inverter_l_um $x_2 $y_a]
set pi2 [fet_site pfet $inverter_w_um $inverter_l_um $x_2 $y_b]

# The kick sits so that its gate contact row lines up with the start
# device's, and one metal1 bar serves both gates.
set x_s [grid [expr {$x_2 + [nfet_half_width $inverter_l_um] + 1.20 + [nfet_half_width $start_l_um]}]]
set x_k [grid [expr {$x_s + [nfet_half_width $start_l_um] + $device_space + [nfet_half_width $kick_l_um]}]]
set y_k [grid [expr {$y_a + ($start_w_um - $kick_w_um) / 2.0}]]
set ns [fet_site nfet $start_w_um $start_l_um $x_s $y_a]
set nk [fet_site nfet $kick_w_um $kick_l_um $x_k $y_k]

set pitch_d [expr {2 * [nfet_half_width $detector_l_um] + 0.60}]
set x_d [grid [expr {$x_1 + 1.00 + [nfet_half_width $detector_l_um]}]]
set detectors {}
for {set k 0} {$k < $detector_series} {incr k} {
    lappend detectors [fet_site nfet $detector_w_um $detector_l_um [grid [expr {$x_d + $k * $pitch_d}]] $y_c]
}

# inverters
fet_draw XNI1 $ni1
fet_draw XPI1 $pi1
fet_draw XNI2 $ni2
fet_draw XPI2 $pi2

# start device
fet_draw XNS $ns

# bias kick
fet_draw XNK $nk

# detector stack
for {set k 1} {$k <= $detector_series} {incr k} {
    fet_draw XND_$k [lindex $detectors [expr {$k - 1}]]
}

# pull-up, unit 1 at the top
set pullup [resistor_row XRPU $pullup_device $pullup_l_um $pullup_units $margin $pullup_y across $unit_pitch]
set pullup_top [expr {$pullup_y + ($pullup_units - 1) * $unit_pitch + 0.35}]

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

set right [tcl::mathfunc::max [expr {$margin + [dict get $pullup height] + $margin}] \
                              [expr {$x_k + $kick_l_um / 2.0 + 0.50 + $margin}] \
                              [expr {[dict get [lindex $detectors end] cx] + [nfet_half_width $detector_l_um] + $margin}]]
set right [grid $right]
set top   [grid [expr {$pullup_top + $margin + ($pullup_units % 2 ? 1.00 : 0.0)}]]
guard_ring 0.0 0.0 $right $top $ring_width
well_ring $ring_n_x0 $ring_n_y0 $ring_n_x1 $ring_n_y1 $ring_width $well_margin

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

fet_side_strap $ni1 1 -0.10
fet_side_strap $ni2 -1 -0.10
fet_side_strap $ns 1 -0.10
fet_side_strap $nk 1 -0.10
fet_side_strap $pi1 1 [expr {$ring_n_y1 + 0.10}]
fet_side_strap $pi2 -1 [expr {$ring_n_y1 + 0.10}]

set last [lindex $detectors end]
rect metal1 [expr {[fet_side_x $last 1] - 0.115}] [expr {$y_c - $detector_w_um / 2.0}] \
            [expr {$right + 0.10}] [expr {$y_c + $detector_w_um / 2.0}]

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------

# Gates join across the n+ ring on metal2, and the first inverter's gate
# column runs on up to the detector.
set gate_a1 [fet_gate_via $ni1 1 $x_1]
fet_gate_via $pi1 -1 $x_1
fet_gate_via $pi1 1 $x_1
rect metal2 [expr {$x_1 - 0.15}] [expr {$gate_a1 - 0.15}] [expr {$x_1 + 0.15}] [expr {$y_c + 0.15}]

set gate_a2 [fet_gate_via $ni2 1 $x_2]
set gate_b2 [fet_gate_via $pi2 -1 $x_2]
rect metal2 [expr {$x_2 - 0.15}] [expr {$gate_a2 - 0.15}] [expr {$x_2 + 0.15}] [expr {$gate_b2 + 0.15}]

# bg_ready, from the first inverter's drains to the second's gate
set ready_x [fet_side_via $ni1 -1]
fet_side_via $pi1 -1
rect metal2 [expr {$ready_x - 0.15}] [expr {$y_a - 0.15}] [expr {$ready_x + 0.15}] [expr {$y_b + 0.15}]
via1_at $ready_x $y_mid
via1_at $x_2 $y_mid
rect metal1 $ready_x [expr {$y_mid - 0.15}] $x_2 [expr {$y_mid + 0.15}]

# start, from the second inverter's drains to both gate rows
set start_x [fet_side_via $ni2 1]
fet_side_via $pi2 1
rect metal2 [expr {$start_x - 0.15}] [expr {$y_a - 0.15}] [expr {$start_x + 0.15}] [expr {$y_b + 0.15}]
# The via to the gate bar sits clear of the second inverter's own gate
# metal, which the generator runs the full gate length.
set start_y [fet_gate_y $ns 1]
set start_via [expr {$x_2 + $inverter_l_um / 2.0 + 0.90}]
fet_gate_bar $ns 1 [expr {$start_via - 0.25}] [expr {$x_k + $kick_l_um / 2.0 - 0.02}]
via1_at $start_via $start_y
rect metal2 [expr {$start_x - 0.15}] [expr {$start_y - 0.15}] $start_via [expr {$start_y + 0.15}]

# ------------------------------------------------------------------------------
# Detector and pull-up
# ------------------------------------------------------------------------------

for {set k 1} {$k < $detector_series} {incr k} {
    fet_link [lindex $detectors [expr {$k - 1}]] [lindex $detectors $k]
}
set first [lindex $detectors 0]
fet_gate_bar $first 1 [expr {[dict get $first cx] - $detector_l_um / 2.0 + 0.02}] \
                      [expr {[dict get $last cx] + $detector_l_um / 2.0 - 0.02}]

# det, from the stack's top drain to the inverter gate and the pull-up
set det_x [fet_side_via $first -1]
rect metal2 [expr {$det_column - 0.15}] [expr {$y_c - 0.15}] [expr {$det_x + 0.15}] [expr {$y_c + 0.15}]

# The pull-up row counts its units from the bottom, so unit i of the
# chain is row unit count - i. Unit 1 is entered at the end that leaves
# det on the left.
set count $pullup_units
set entry [expr {$count % 2 ? 1 : 0}]
for {set i 1} {$i < $count} {incr i} {
    set end [expr {($i % 2) ? 1 - $entry : $entry}]
    head_link $pullup [expr {$count - $i}] [expr {$count - $i - 1}] $end
}
set det_v [head_via $pullup 0 0 [expr {$det_column - $margin}]]
rect metal2 [expr {$det_column - 0.15}] [expr {$y_c - 0.15}] [expr {$det_column + 0.15}] [expr {$pullup_y + 0.175}]

# vdd, from the n+ ring to unit 1 of the pull-up
set tab_y [expr {$ring_n_y1 + $ring_width / 2.0}]
rect metal1 [expr {$vdd_column - 0.25}] $ring_n_y1 [expr {$ring_n_x0 - $ring_width + 0.10}] [expr {$ring_n_y1 + $ring_width}]
via1_at $vdd_column $tab_y
set unit_1_y [expr {$pullup_y + ($count - 1) * $unit_pitch + 0.175}]
if {$entry == 0} {
    head_via $pullup [expr {$count - 1}] 0 [expr {$vdd_column - $margin}]
    rect metal2 [expr {$vdd_column - 0.15}] [expr {$tab_y - 0.15}] [expr {$vdd_column + 0.15}] [expr {$unit_1_y + 0.15}]
} else {
    set over_y [expr {$pullup_top + 0.50}]
    set head_x [expr {$margin + [head_via $pullup [expr {$count - 1}] 1]}]
    rect metal2 [expr {$vdd_column - 0.15}] [expr {$tab_y - 0.15}] [expr {$vdd_column + 0.15}] [expr {$over_y + 0.15}]
    rect metal2 [expr {$vdd_column - 0.15}] [expr {$over_y - 0.15}] [expr {$head_x + 0.15}] [expr {$over_y + 0.15}]
    rect metal2 [expr {$head_x - 0.15}] [expr {$unit_1_y - 0.15}] [expr {$head_x + 0.15}] [expr {$over_y + 0.15}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Every port but vss leaves on a metal2 column across the p+ ring to a pin
# below it. vref is taken from the detector gates above the last detector,
# where nothing else lies below.
set pin_y1 [expr {-$ring_width - 0.50}]
set pin_y0 [expr {$pin_y1 - 1.20}]

proc pin_column {name x y index} {
    global pin_y0 pin_y1
    rect metal2 [expr {$x - 0.15}] $pin_y1 [expr {$x + 0.15}] $y
    label_port $name metal2 [expr {$x - 0.15}] $pin_y0 [expr {$x + 0.15}] $pin_y1 $index
}

pin_column vdd $vdd_column $tab_y 1
label_port vss metal1 [expr {$right / 2.0 - 1.00}] [expr {-$ring_width}] [expr {$right / 2.0 + 1.00}] 0.0 2

set vref_x [dict get $last cx]
set vref_y [fet_gate_y $last 1]
via1_at $vref_x $vref_y
pin_column vref $vref_x $vref_y 3

pin_column gate [fet_side_via $ns -1] $y_a 4
pin_column pbias [fet_side_via $nk -1] $y_k 5
pin_column bg_ready $ready_x $y_a 6

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out_dir
save startup
gds write startup
quit -noprompt
