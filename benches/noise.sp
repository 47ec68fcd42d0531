* noise  VREF output noise density

* The noise run is held against a power-up transient, as psrr is.
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Xdut vdd 0 vref vref bg_ready bandgap
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
tran 50n 60u uic
wrdata started.dat v(vref)

op
let vref_op = v(vref)

* ngspice has no noise analysis with KLU, which sign-off sets for every
* run, so the noise run goes back to the default solver.
option sparse
noise v(vref) vdd dec 20 10 1meg
setplot noise1
let density = onoise_spectrum
let op_vref = density * 0 + op1.vref_op
wrdata noise.dat density op_vref
.endc
.end
