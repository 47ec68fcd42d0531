* startup_offset  Start-up with an offset in series with the op-amp input

* The bench-only copy bandgap_offset of the bandgap cell, rendered by
* tapsor.netlist beside the cells, holds a source of vos in series with the
* op-amp's inp input (the Q1 side). The signed-off cell holds none.
.param vos=0
.include $ROOT/build/benches/bandgap_offset.spice

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut vdd 0 vref vref bg_ready bandgap_offset
Cload vref 0 {cload}
.nodeset v(vref)=1.23

.tran 20n {ramp + 80u} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd) v(vref)

* started reference
let full = v(vdd)[length(v(vdd)) - 1]
alter @vdd[pwl] = [ 0 $&full 1 $&full ]
tran 20n 100u
wrdata final.dat v(vref)
.endc
.end
