# ==============================================================================
# extract_capacitance.tcl  Capacitance-only extraction of a flat cell
# ==============================================================================
#
# Run in the work folder on a flat GDS whose top cell is $::env(CELL).

crashbackups stop
drc off
gds read $::env(CELL).gds
load $::env(CELL)
select top cell

extract do capacitance
extract no resistance
extract do local
extract all

# The top cell is always wrapped in a subcircuit, so a cell without ports
# still gives a netlist the reader can find.
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $::env(CELL).spice
puts "EXTRACTION FINISHED"
quit -noprompt
