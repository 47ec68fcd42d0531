* psrr  Supply rejection from VDD to VREF

* VDD powers up from 0 V in 1 us and VREF settles. The operating point of the
* AC run, found from the node set, must agree with its last value.
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Xdut vdd 0 vref vref bg_ready bandgap
Cload vref 0 {cload}
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
tran 50n 60u uic
wrdata started.dat v(vref)

op
let vref_op = v(vref)
ac dec 20 10 100meg
let gain_re = real(v(vref))
let gain_im = imag(v(vref))
let op_vref = gain_re * 0 + op1.vref_op
wrdata psrr.dat gain_re gain_im op_vref
.endc
.end
