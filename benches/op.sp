* op  Operating point of a started reference

* Node voltages and branch currents of the bandgap for its datasheet. The
* device currents are read by instance, so the bench runs on the schematic.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vref bg_ready bandgap
.nodeset v(vref)=1.23

.control
save all @m.xdut.xamp.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamp.xnb0.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamp.xn4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xnbc.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xpb1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xamp.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xnb2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamp.xp1_1_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamp.xp1_2_2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstart.xnd_8.msky130_fd_pr__nfet_01v8[id]
+ @q.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
op

* node voltages
echo "vref = $&v(vref)"
echo "v_e1 = $&v(xdut.e1)"
echo "v_e2 = $&v(xdut.e2)"
echo "v_tap1 = $&v(xdut.tap1)"
echo "v_tap2 = $&v(xdut.tap2)"
echo "v_ibias = $&v(xdut.ibias)"
echo "v_gate = $&v(xdut.gate)"
echo "v_pbias = $&v(xdut.pbias)"
echo "v_tail = $&v(xdut.xamp.tail)"
echo "v_a1 = $&v(xdut.xamp.a1)"
echo "v_bpc = $&v(xdut.xamp.bpc)"
echo "v_bnc = $&v(xdut.xamp.bnc)"
echo "v_m2 = $&v(xdut.xamp.m2)"
echo "v_c1 = $&v(xdut.xamp.c1)"
echo "v_det = $&v(xdut.xstart.det)"
echo "v_bg_ready = $&v(bg_ready)"

* branch currents in uA
let idd = -1e6 * i(vdd)
let driver = 1e6 * @m.xdut.xamp.xpd.msky130_fd_pr__pfet_01v8[id]
let bias = 1e6 * @m.xdut.xamp.xnb0.msky130_fd_pr__nfet_01v8[id]
let pair = 1e6 * @m.xdut.xamp.xn1.msky130_fd_pr__nfet_01v8[id]
let tail = pair + 1e6 * @m.xdut.xamp.xn2.msky130_fd_pr__nfet_01v8[id]
let fold = 1e6 * @m.xdut.xamp.xp3.msky130_fd_pr__pfet_01v8[id]
let mirror = 1e6 * @m.xdut.xamp.xn4.msky130_fd_pr__nfet_01v8[id]
echo "idd_ua = $&idd"
echo "i_driver_ua = $&driver"
echo "i_bias_ua = $&bias"
echo "i_tail_ua = $&tail"
echo "i_pair_ua = $&pair"
echo "i_fold_ua = $&fold"
echo "i_mirror_ua = $&mirror"
let q1 = 1e6 * @q.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let pbias = 1e6 * @m.xdut.xamp.xnb1.msky130_fd_pr__nfet_01v8[id]
let bpc = 1e6 * @m.xdut.xamp.xnb2.msky130_fd_pr__nfet_01v8[id]
let bnc = 1e6 * @m.xdut.xamp.xnbc.msky130_fd_pr__nfet_01v8[id]
let source = 1e6 * (@m.xdut.xamp.xp1_1_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xp1_2_2.msky130_fd_pr__pfet_01v8[id])
let detector = 1e6 * @m.xdut.xstart.xnd_8.msky130_fd_pr__nfet_01v8[id]
echo "i_q1_ua = $&q1"
echo "i_pbias_ua = $&pbias"
echo "i_bpc_ua = $&bpc"
echo "i_bnc_ua = $&bnc"
echo "i_source_ua = $&source"
echo "i_detector_ua = $&detector"
.endc
.end
