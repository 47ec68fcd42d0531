* ramp  VREF against VDD on a slow rising supply

* VDD rises from 0 V at one slope, so that it takes 10 ms from 1.2 V to the
* corner supply, and the run stops at the top. measure.py gives where VREF
* comes within 1 % of its value at 1.8 V and where it last lies below 0.805 VDD.
Vdd vdd 0 pwl(0 0 {10m * vdd / (vdd - 1.2)} {vdd})
Xdut vdd 0 vref vref bg_ready bandgap

.tran 2u {10m * vdd / (vdd - 1.2)} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.dat v(vdd) v(vref)
.endc
.end
