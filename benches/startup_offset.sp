* startup_offset  Start-up with an offset in series with the op-amp input

* The bench-only copy bandgap_offset of the bandgap cell, rendered by
* tapsor.netlist beside the cells, holds a source of vos in series with the
* op-amp's inp input (the Q1 side). The signed-off cell holds none. The two
* runs are those of the startup bench: the start-up from all nodes at 0 V,
* with the node set on vref at guide = 0 V because the run uses uic, then the
* started reference with guide at 1.23 V after the circuit is read again.
.param vos=0
.param guide=0
.include $ROOT/build/benches/bandgap_offset.spice

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut vdd 0 vref vref bg_ready bandgap_offset
Cload vref 0 {cload}
.nodeset v(vref)={guide}

.tran 20n {ramp + 80u} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd) v(vref)

* started reference
let full = v(vdd)[length(v(vdd)) - 1]
alterparam guide=1.23
reset
alter @vdd[pwl] = [ 0 $&full 1 $&full ]
tran 20n 100u
wrdata final.dat v(vref)
.endc
.end
