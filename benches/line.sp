* line  VREF at the row's supply against VREF at 1.8 V

* The reference starts at 1.8 V, and VDD then falls to the row's supply and
* holds there. measure.py takes the last value of each plateau.
Vdd vdd 0 pwl(0 1.8 40u 1.8 60u {vdd} 120u {vdd})
Xdut vdd 0 vref vref bg_ready bandgap
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
tran 50n 120u
wrdata line.dat v(vdd) v(vref)
.endc
.end
