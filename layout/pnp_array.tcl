# ==============================================================================
# pnp_array.tcl  Common-centroid 5 x 5 substrate PNP array
# ==============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/pnp_array.tcl
# The rendered parameter file build/layout/pnp_array.params.tcl sets out_dir and
# active_q2, the number of active Q2 units (8 in the sized design).

source $::env(PNP_ARRAY_PARAMS)

# ------------------------------------------------------------------------------
# Geometry (um, origin at the centre of Q1)
# ------------------------------------------------------------------------------

set pitch        6.44
set unit_half    3.35
set spoke_half   0.60
set landing      [expr {$pitch / 2.0}]
set plate_gap    0.60
set guard_inner  16.60
set guard_width  0.70

# Q2 units in ring order, so a design with fewer active units keeps the
# first ones and the rest become dummies.
set q2_order {{-1 1} {1 -1} {1 1} {-1 -1} {0 1} {0 -1} {-1 0} {1 0}}

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) pnp_array
load pnp_array

set active {}
lappend active {0 0}
for {set k 0} {$k < $active_q2} {incr k} {
    lappend active [lindex $q2_order $k]
}

set dummy_index 0
set q2_index 0
for {set j -2} {$j <= 2} {incr j} {
    for {set i -2} {$i <= 2} {incr i} {
        set cx [expr {$i * $pitch}]
        set cy [expr {$j * $pitch}]
        if {$i == 0 && $j == 0} {
            set name q1
        } elseif {[lsearch -exact $active [list $i $j]] >= 0} {
            incr q2_index
            set name q2_$q2_index
        } else {
            incr dummy_index
            set name dummy_$dummy_index
        }
        box [expr {$cx - $unit_half}]um [expr {$cy - $unit_half}]um \
            [expr {$cx - $unit_half}]um [expr {$cy - $unit_half}]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name nx 1 ny 1

        # base to collector, both sides
        rect locali [expr {$cx - 2.90}] [expr {$cy - 0.40}] [expr {$cx - 2.20}] [expr {$cy + 0.40}]
        rect locali [expr {$cx + 2.20}] [expr {$cy - 0.40}] [expr {$cx + 2.90}] [expr {$cy + 0.40}]

        if {[string match dummy_* $name]} {
            # dummy emitter to the collector ring above it
            rect metal1 [expr {$cx - $spoke_half}] [expr {$cy + 1.00}] \
                        [expr {$cx + $spoke_half}] [expr {$cy + 3.30}]
            rect mcon   [expr {$cx - 0.30}] [expr {$cy + 2.80}] \
                        [expr {$cx + 0.30}] [expr {$cy + 3.20}]
        } else {
            # identical emitter spoke and via for every active unit
            rect metal1 [expr {$cx - $spoke_half}] [expr {$cy + 1.00}] \
                        [expr {$cx + $spoke_half}] [expr {$cy + $landing + $spoke_half}]
            rect via1   [expr {$cx - 0.40}] [expr {$cy + $landing - 0.40}] \
                        [expr {$cx + 0.40}] [expr {$cy + $landing + 0.40}]
            rect metal2 [expr {$cx - $spoke_half}] [expr {$cy + $landing - $spoke_half}] \
                        [expr {$cx + $spoke_half}] [expr {$cy + $landing + $spoke_half}]
        }
    }
}

# ------------------------------------------------------------------------------
# e2 plate over the Q2 landings, with a hole for the Q1 landing
# ------------------------------------------------------------------------------

# The landings form a ring centred on the Q1 landing, so the plate and both
# port labels are centred there too, and the wiring beyond each identical
# spoke is a fraction of an ohm of metal2.
set plate_x0 [expr {-$pitch - $spoke_half}]
set plate_x1 [expr {$pitch + $spoke_half}]
set plate_y0 [expr {-$pitch + $landing - $spoke_half}]
set plate_y1 [expr {$pitch + $landing + $spoke_half}]
set hole_half [expr {$spoke_half + $plate_gap}]

rect metal2 $plate_x0 $plate_y0 $plate_x1 [expr {$landing - $hole_half}]
rect metal2 $plate_x0 [expr {$landing + $hole_half}] $plate_x1 $plate_y1
rect metal2 $plate_x0 $plate_y0 [expr {-$hole_half}] $plate_y1
rect metal2 $hole_half $plate_y0 $plate_x1 $plate_y1

label_port e1 metal2 [expr {-$spoke_half}] [expr {$landing - $spoke_half}] \
                     $spoke_half [expr {$landing + $spoke_half}] 1
label_port e2 metal2 [expr {-$spoke_half}] [expr {$landing - $hole_half - 1.20}] \
                     $spoke_half [expr {$landing - $hole_half}] 2

# ------------------------------------------------------------------------------
# Guard ring and array taps to it
# ------------------------------------------------------------------------------

set g0 $guard_inner
set g1 [expr {$guard_inner + $guard_width}]
guard_ring -$g0 -$g0 $g0 $g0 $guard_width

set array_edge [expr {2 * $pitch + $unit_half - 0.35}]
for {set k -2} {$k <= 2} {incr k} {
    set u [expr {$k * $pitch}]
    rect locali [expr {$u - 0.40}] $array_edge [expr {$u + 0.40}] [expr {$g0 + 0.10}]
    rect locali [expr {$u - 0.40}] [expr {-$g0 - 0.10}] [expr {$u + 0.40}] -$array_edge
    rect locali $array_edge [expr {$u - 0.40}] [expr {$g0 + 0.10}] [expr {$u + 0.40}]
    rect locali [expr {-$g0 - 0.10}] [expr {$u - 0.40}] -$array_edge [expr {$u + 0.40}]
}

label_port vss metal1 -1.00 -$g1 1.00 -$g0 3

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out_dir
save pnp_array
gds write pnp_array
quit -noprompt
