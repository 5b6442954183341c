* @@BENCH@@: wake from a sleep reached from the awake block with the code already set, @@CHARGE@@ fC pulses from 125 ns after the wake command every 250 ns and one at @@READY@@ us, against runs that stay awake, @@CASES@@, @@DETECTOR_PF@@ pF detector

vdd  vdd 0 {vdd}
vpd  pd  0 dc 0 pwl(0 0 1n 0)
vg0  g0  0 0
vg1  g1  0 0
vg2  g2  0 0
vg3  g3  0 0
vg4  g4  0 0
vg5  g5  0 0
vout out 0 0.9
idet in 0 dc 0 pwl(0 0 1n 0)
cdet in 0 @@DETECTOR_PF@@p

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

* qout integrates the output current less its value at the awake operating
* point, which each run sets on iqsub.  The simulator's own integration
* reads a 250 ns charge to about 0.1 % where a measure's sum over the
* output current's samples moved by 0.5 % with the time step.
fq    0    qout vout 1
iqsub qout 0    dc 0
cq    qout 0    @@QOUT_F@@
rq    qout 0    1e12
.ic v(qout)=0

* Gear, as in the startup bench, because the responses are charges over
* 250 ns that must agree between runs to a tenth of the error limit.
.options method=gear
* the initial solution of each run is not printed, as it lists every node
.options noinit

.control
set num_threads=1
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(vdd) i(vout) v(xdut.nd) v(qout)
op
let vh = v(vdd)
set vhigh = "$&vh"
@@RUNS@@
.endc
.end
