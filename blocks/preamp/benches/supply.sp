* supply: supply current at code 63, awake and powered down, @@DETECTOR_PF@@ pF detector

vdd  vdd 0 {vdd}
vpd  pd  0 0
vg0  g0  0 {vdd}
vg1  g1  0 {vdd}
vg2  g2  0 {vdd}
vg3  g3  0 {vdd}
vg4  g4  0 {vdd}
vg5  g5  0 {vdd}
vout out 0 0.9
idet in 0 dc 0
cdet in 0 @@DETECTOR_PF@@p

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

.control
set num_threads=1
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(vdd) i(vdd) i(vout)
op
let idd_active_ua = -i(vdd) * 1e6
let iout_active_ua = i(vout) * 1e6
print idd_active_ua iout_active_ua
alter vpd dc = $&vdd
op
let idd_pd_ua = -i(vdd) * 1e6
let iout_pd_ua = i(vout) * 1e6
print idd_pd_ua iout_pd_ua
.endc
.end
