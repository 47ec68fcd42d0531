* loop  Loop gain of the bandgap broken between vdrv and vref

* Tian's probe: a voltage source from vdrv to vref and a current source into
* vref, one injecting in each of two AC runs. measure.py forms the return
* ratio from v(vref) and the probe current of both runs. The operating point
* is held against a power-up transient, as in psrr.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Xdut vdd 0 vref vdrv bg_ready bandgap
Vprobe vref vdrv dc 0 ac 0
Iprobe 0 vref dc 0 ac 0
Cload vref 0 {cload}
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
tran 50n 60u uic
wrdata started.dat v(vref)

op
let vref_op = v(vref)

* voltage injection, then current injection
alter @vprobe[acmag] = 1
ac dec 20 0.01 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.01 1g

let v1_re = real(ac1.v(vref))
let v1_im = imag(ac1.v(vref))
let i1_re = real(ac1.i(vprobe))
let i1_im = imag(ac1.i(vprobe))
let v2_re = real(v(vref))
let v2_im = imag(v(vref))
let i2_re = real(i(vprobe))
let i2_im = imag(i(vprobe))
let op_vref = v1_re * 0 + op1.vref_op
wrdata loop.dat v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im op_vref
.endc
.end
