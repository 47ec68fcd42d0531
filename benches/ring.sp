* ring  Frequency and supply current of the deglitch ring on the bandgap

* The bandgap starts from vref set near 1.23 V, and one stage of the ring is
* held low in the operating point, because the ring's own balanced point is
* a solution that the transient leaves only slowly. The span holds 20 cycles
* of a 1 MHz clock, and measure.py counts whole cycles from the fifth rising
* edge, so it never judges a run by its length in time.
Vdd vdd 0 {vdd}
Vring vdd vdd_ring 0
Xbg vdd 0 vref vref bg_ready bandgap
Xdut vdd_ring 0 vref clk ring
.nodeset v(vref)=1.23
.ic v(xdut.s_1)=0

.control
set wr_singlescale
set wr_vecnames
tran 2n 24u
wrdata ring.dat v(vdd) v(clk) i(vring) v(vref)
.endc
.end
