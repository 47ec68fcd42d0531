* leakage  Drain current of the start-up devices of a started reference

* Both start-up devices are off once VREF is up, and whatever they still
* conduct is pulled from the driver gate and the op-amp bias.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vref bg_ready bandgap
.nodeset v(vref)=1.23

.control
save all @m.xdut.xstart.xns.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xnk.msky130_fd_pr__nfet_01v8[id]
op
let start_na = 1e9 * @m.xdut.xstart.xns.msky130_fd_pr__nfet_01v8[id]
let kick_na = 1e9 * @m.xdut.xstart.xnk.msky130_fd_pr__nfet_01v8[id]
let vref_op = v(vref)
echo "vref_op = $&vref_op"
echo "start_leak_na = $&start_na"
echo "kick_leak_na = $&kick_na"
.endc
.end
