* ring  Frequency and supply current of the deglitch ring on the bandgap

* The bandgap starts from vref set near 1.23 V, and one stage of the ring is
* held low in the operating point, because the ring's own balanced point is
* a solution that the transient leaves only slowly. The run stops after 22
* rising edges of clk, counted at 0.6 V so that the count holds down to
* VDD = 1.2 V, or at 40 us for a ring that does not run. measure.py counts
* whole cycles at VDD/2 from the fifth rising edge.
Vdd vdd 0 {vdd}
Vring vdd vdd_ring 0
Xbg vdd 0 vref vref bg_ready bandgap
Xdut vdd_ring 0 vref clk ring
.nodeset v(vref)=1.23
.ic v(xdut.s_1)=0

.control
set wr_singlescale
set wr_vecnames

* each pass stops on a rise and then on the fall after it
let rises = 0
while rises < 22
  stop when v(clk) > 0.6
  if rises = 0
    tran 2n 40u
  else
    resume
  end
  delete all
  stop when v(clk) < 0.6
  resume
  delete all
  let rises = rises + 1
end
wrdata ring.dat v(vdd) v(clk) i(vring) v(vref)
.endc
.end
