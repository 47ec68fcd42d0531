* startup  VREF settling from all nodes at 0 V on a VDD ramp

* VDD rises from 0 V in ramp, from all nodes at 0 V. That run uses uic, and
* under uic ngspice takes a node set for the initial voltage of its node, so
* the node set on vref is the parameter guide, 0 V there. The second run is
* the started reference: guide is set to 1.23 V and the circuit read again,
* so that the node set leads the operating point at full VDD to the started
* state, and the run is held long enough to settle. A mismatch sample keeps
* its draw across the reset. measure.py takes the settle time from both.
.param guide=0
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut vdd 0 vref vref bg_ready bandgap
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
