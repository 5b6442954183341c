* match: current gain at 100 kHz at codes 16 and 63, and the mirror input's rest current read as the code-16 output's current with out at nd's voltage, one mismatch sample, @@DETECTOR_PF@@ pF detector

vdd  vdd 0 {vdd}
vpd  pd  0 0
vg0  g0  0 0
vg1  g1  0 0
vg2  g2  0 0
vg3  g3  0 0
vg4  g4  0 0
vg5  g5  0 0
* out sits at 0.9 V while eout's gain is 0, and at nd's voltage once it is 1
vout out mid 0.9
eout mid 0 xdut.nd 0 0
idet in 0 dc 0 ac 1
cdet in 0 @@DETECTOR_PF@@p

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

.control
set num_threads=1
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(vdd) i(vout) v(xdut.nd) v(out)
op
let vh = v(vdd)
set vhigh = "$&vh"
@@RUNS@@
.endc
.end
