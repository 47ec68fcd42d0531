# ==============================================================================
# bias.tcl  Bias string of res_high_po units from VREF to IBIAS
# ==============================================================================
#
# Run from the project root:
#   BIAS_PARAMS=build/layout/bias.params.tcl \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/bias.tcl
# The rendered parameter file build/layout/bias.params.tcl sets out_dir, the
# unit (device, length, pitch), the unit count, the rows and the channel.

source $::env(BIAS_PARAMS)
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Geometry (um, origin at the lower left corner of the first dummy)
# ------------------------------------------------------------------------------

set guard_space 1.20
set guard_width 0.70
set port_length 1.00

if {$units % $rows || $units / $rows < 2} {
    fail "$units units do not fill $rows rows of two or more"
}
set per_row [expr {$units / $rows}]
set columns [expr {$per_row + 2}]

set top_cell bias

# ------------------------------------------------------------------------------
# Rows, a dummy at each end
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) bias
load bias

set row_y 0.0
for {set r 0} {$r < $rows} {incr r} {
    set row [resistor_row row[expr {$r + 1}] $device $length $columns 0.0 $row_y up $pitch]
    lappend row_list $row
    set row_y [grid [expr {$row_y + [dict get $row height] + $channel}]]
}
set height [dict get [lindex $row_list 0] height]
set top    [expr {$rows * $height + ($rows - 1) * $channel}]

# ------------------------------------------------------------------------------
# Chain, row by row
# ------------------------------------------------------------------------------

# Even rows run left to right and odd rows back. Unit i (from 0) is entered
# at its lower head when i is even, so neighbours are joined alternately at
# the upper and lower heads.
proc chain_column {i} {
    global per_row
    set r [expr {$i / $per_row}]
    set p [expr {$i % $per_row}]
    return [expr {$r % 2 == 0 ? 1 + $p : $per_row - $p}]
}

proc entry_end {i} {
    return [expr {$i % 2}]
}

proc exit_end {i} {
    return [expr {1 - $i % 2}]
}

for {set i 0} {$i < $units - 1} {incr i} {
    set r    [expr {$i / $per_row}]
    set next [expr {$i + 1}]
    set row  [lindex $row_list $r]
    if {$next / $per_row == $r} {
        head_link $row [chain_column $i] [chain_column $next] [exit_end $i]
        continue
    }

    # row to row on metal2 over the end column
    set upper  [lindex $row_list [expr {$r + 1}]]
    set column [chain_column $i]
    set v0     [head_via $row $column [exit_end $i]]
    set v1     [expr {[head_via $upper $column [entry_end $next]] + [dict get $upper y] - [dict get $row y]}]
    row_metal2 $row [unit_u $row $column] [expr {min($v0, $v1) - 0.15}] [expr {max($v0, $v1) + 0.15}]
}

# ------------------------------------------------------------------------------
# Guard ring and dummies
# ------------------------------------------------------------------------------

set ring_x0 [expr {-$guard_space}]
set ring_y0 [expr {-$guard_space}]
set ring_x1 [expr {($columns - 1) * $pitch + 0.35 + $guard_space}]
set ring_y1 [expr {$top + $guard_space}]
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $guard_width

foreach row $row_list {
    foreach end {0 1} {
        head_strap $row 0 $end [expr {$ring_x0 - 0.10}]
        head_strap $row [expr {$columns - 1}] $end [expr {$ring_x1 + 0.10}]
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# vref and ibias leave on metal2 over the ring, so the level above meets
# them outside it.
set first   [lindex $row_list 0]
set last    [lindex $row_list end]
set out_low [expr {$ring_y0 - $guard_width - 0.30}]
set out_top [expr {$ring_y1 + $guard_width + 0.30}]

set column [chain_column 0]
set u      [unit_u $first $column]
set v      [head_via $first $column [entry_end 0]]
row_metal2 $first $u [expr {$out_low - $port_length}] [expr {$v + 0.15}]
label_port vref metal2 [expr {$u - 0.15}] [expr {$out_low - $port_length}] [expr {$u + 0.15}] $out_low 1

set end    [expr {$units - 1}]
set column [chain_column $end]
set u      [unit_u $last $column]
set v      [expr {[head_via $last $column [exit_end $end]] + [dict get $last y]}]
rect metal2 [expr {$u - 0.15}] [expr {$v - 0.15}] [expr {$u + 0.15}] [expr {$out_top + $port_length}]
label_port ibias metal2 [expr {$u - 0.15}] $out_top [expr {$u + 0.15}] [expr {$out_top + $port_length}] 2

label_port vss metal1 [expr {($ring_x0 + $ring_x1) / 2.0 - 1.00}] [expr {$ring_y0 - $guard_width}] \
                      [expr {($ring_x0 + $ring_x1) / 2.0 + 1.00}] $ring_y0 3

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out_dir
save bias
gds write bias
quit -noprompt
