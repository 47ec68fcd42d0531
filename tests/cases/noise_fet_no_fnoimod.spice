* noise_fet_no_fnoimod.spice  First bin without fnoimod
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
Msky130_fd_pr__nfet_01v8 d g s b bin_model l = 1 w = 1
.model bin_model.1 nmos
+ level = 54 lmin = 1e-6 lmax = 8e-6
+ tnoimod = 1
+ noia = 2.5E42 noib = 0
+ noic = 0 em = 4.1E7 af = 1
+ ef = 0.84 kf = 0
.model bin_model.2 nmos
+ level = 54 lmin = 8e-6 lmax = 2e-5
+ fnoimod = 1 tnoimod = 1
+ noia = 2.5E42 noib = 0
+ noic = 0 em = 4.1E7 af = 1
+ ef = 0.84 kf = 0
.ends sky130_fd_pr__nfet_01v8
