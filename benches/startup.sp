* startup  VREF settling from all nodes at 0 V on a VDD ramp

* VDD rises from 0 V in ramp. The second run is the started reference: the
* same circuit at full VDD from an operating point with vref set near 1.23 V,
* held long enough to settle. measure.py takes the settle time from both.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut vdd 0 vref vref bg_ready bandgap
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
