* zin: input impedance of the preamplifier, code 16, no detector

vdd  vdd 0 {vdd}
vpd  pd  0 0
vg0  g0  0 0
vg1  g1  0 0
vg2  g2  0 0
vg3  g3  0 0
vg4  g4  0 {vdd}
vg5  g5  0 0
vout out 0 0.9
itest 0 in dc 0 ac 1

xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp

.control
set num_threads=1
* only the vectors read below are kept, because the extracted netlist with
* its wire resistance has over ten thousand nodes
save v(in)
ac dec 20 10k 1g
let zin = mag(v(in))
meas ac zin_10khz_ohm find zin at=10k
meas ac zin_1mhz_ohm find zin at=1meg
meas ac zin_10mhz_ohm find zin at=10meg
meas ac zin_100mhz_ohm find zin at=100meg
meas ac zin_max_ohm max zin
wrdata zin.dat zin
.endc
.end
