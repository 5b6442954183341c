* linearity: charge out of 10 ns detector pulses from 160 fC to 4800 fC, @@DETECTOR_PF@@ pF detector

vdd  vdd 0 {vdd}
vpd  pd  0 0
vg0  g0  0 0
vg1  g1  0 0
vg2  g2  0 0
vg3  g3  0 0
vg4  g4  0 0
vg5  g5  0 0
vout out 0 0.9
idet in 0 pwl(
@@PULSES@@
+ )
cdet in 0 @@DETECTOR_PF@@p

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

* Single fingers of MB1, M1 and MF on copies of their terminal voltages give
* the saturation voltages and the follower's channel current, which cannot
* be probed on an extracted netlist whose devices are renumbered.
emb1d   rep_mb1d 0 in 0 1
emb1g   rep_mb1g 0 xdut.nb 0 1
xrep_mb1 rep_mb1d rep_mb1g 0 0 sky130_fd_pr__nfet_01v8 @@MB1@@
em1d    rep_m1d 0 xdut.nd 0 1
em1g    rep_m1g 0 xdut.vg1 0 1
em1s    rep_m1s 0 in 0 1
xrep_m1 rep_m1d rep_m1g rep_m1s 0 sky130_fd_pr__nfet_01v8 @@M1@@
emfg    rep_mfg 0 xdut.nd 0 1
emfs    rep_mfs 0 xdut.pg 0 1
xrep_mf vdd rep_mfg rep_mfs rep_mfs sky130_fd_pr__nfet_01v8 @@MF@@

.control
set num_threads=1
option reltol=1e-4
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(vdd) i(vout) v(in) v(xdut.nd) @m.xrep_mb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep_m1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep_mf.msky130_fd_pr__nfet_01v8[id]
op
let vh = v(vdd)
set vhigh = "$&vh"
@@RUNS@@
.endc
.end
