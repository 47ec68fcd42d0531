* dc  VREF of one mismatch sample from a started reference

* The operating point starts with vref set near 1.23 V and a transient holds
* it at full VDD until it is still. measure.py prints the last value, and
* fails a VREF outside 1.0 V to 1.4 V or one that still moves.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vref bg_ready bandgap
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
tran 50n 60u
wrdata dc.dat v(vref)
.endc
.end
