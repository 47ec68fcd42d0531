# ==============================================================================
# extract_emitters.tcl  Resistance extraction of the emitter nets
# ==============================================================================
#
# Run in the work folder on a flat GDS whose top cell is $::env(CELL); the nets
# to extract are listed in $::env(NETS). Only these nets are broken into
# resistor networks, and every other net stays lumped. An empty list breaks
# every net.

crashbackups stop
drc off
gds read $::env(CELL).gds
load $::env(CELL)
select top cell

extract do local
extract all

extresist tolerance 1e-6
extresist threshold 0
extresist simplify off
foreach net $::env(NETS) {
    extresist include $net
}
extresist all

ext2spice lvs
ext2spice extresist on
ext2spice cthresh 0
ext2spice -o $::env(CELL).spice
puts "EXTRACTION FINISHED"
quit -noprompt
