* transfer: output over detector current to 1 GHz, at rest and with standing detector current, @@DETECTOR_PF@@ pF detector

vdd  vdd 0 {vdd}
vpd  pd  0 0
vg0  g0  0 0
vg1  g1  0 0
vg2  g2  0 0
vg3  g3  0 0
vg4  g4  0 0
vg5  g5  0 0
vout out 0 0.9
idet in 0 dc 0 ac 1
cdet in 0 @@DETECTOR_PF@@p

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

.control
set num_threads=1
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(vdd) i(vout)
op
let vh = v(vdd)
set vhigh = "$&vh"
@@RUNS@@
.endc
.end
