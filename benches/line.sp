* line  VREF at the row's supply against VREF at 1.8 V

* VDD powers up to 1.8 V in 1 us, holds, then falls to the row's supply and
* holds there. measure.py takes the last value of each plateau.
Vdd vdd 0 pwl(0 0 1u 1.8 60u 1.8 80u {vdd} 140u {vdd})
Xdut vdd 0 vref vref bg_ready bandgap

.control
set wr_singlescale
set wr_vecnames
tran 50n 140u uic
wrdata line.dat v(vdd) v(vref)
.endc
.end
