* stress: terminal voltages of every transistor through a sleep of @@SLEEP_US@@ us reached from the awake block and the wake after it, and through the wake @@ASLEEP_US@@ us after the start from the power-down operating point, pd from a sky130_fd_sc_hd__buf_2 on its own rail, @@CASES@@, @@DETECTOR_PF@@ pF detector

*stress: cells sky130_fd_sc_hd
vdd  vdd  0 {vdd}
vlog vlog 0 {vdd}
* each run sets the logic command with alter
vcmd cmd  0 pwl(0 0)
xpd  cmd 0 0 vlog vlog pd sky130_fd_sc_hd__buf_2
vg0  g0   0 0
vg1  g1   0 0
vg2  g2   0 0
vg3  g3   0 0
vg4  g4   0 0
vg5  g5   0 0
vout outs 0 0.9
rout outs out 20
cout out  0 1p
cdet in   0 @@DETECTOR_PF@@p

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

* Gear, as stress is judged with gear or with trap at a step of 10 ps or
* less; trap at a 1 ns step rings on the code lines for a time point.
.options method=gear
.options noinit

.control
set num_threads=1
op
let vh = v(vdd)
set vhigh = "$&vh"
*stress: save
@@RUNS@@
.endc
.end
