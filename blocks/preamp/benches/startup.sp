* @@BENCH@@: supply ramped from 0 V in @@RAMPS@@ us at code 63, awake and woken after the ramp, @@DETECTOR_PF@@ pF detector

vdd  vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vpd  pd  0 dc 0 pwl(0 0 1u 0)
vout out 0 0.9
idet in 0 dc 0
cdet in 0 @@DETECTOR_PF@@p

* the code pins follow the supply, so code 63 holds through the ramp
xdut vdd 0 in out pd vdd vdd vdd vdd vdd vdd preamp

* Gear, because trap rings in the capacitor currents once the steps grow
* long and reads the supply current several uA off its settled value.
.options method=gear

.control
set num_threads=1
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(vdd) i(vdd) v(in) v(xdut.nd) v(xdut.pg) v(xdut.vg1)
op
let vh = v(vdd)
set vhigh = "$&vh"
let idd_op_ua = -i(vdd) * 1e6
let in_op_v = v(in)
let nd_op_v = v(xdut.nd)
let pg_op_v = v(xdut.pg)
let vg1_op_v = v(xdut.vg1)
print idd_op_ua in_op_v nd_op_v pg_op_v vg1_op_v
@@RUNS@@
.endc
.end
