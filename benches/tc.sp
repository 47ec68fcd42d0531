* tc  VREF against temperature from -40 C to 125 C

* The sweep starts from an operating point with vref set near 1.23 V, and
* measure.py fails any VREF outside 1.0 V to 1.4 V, so a sweep that lands in
* the zero-current state is never judged as a result.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vref bg_ready bandgap
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
wrdata tc.dat v(vref) i(vdd)
.endc
.end
