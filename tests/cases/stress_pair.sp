* stress: the pair's drain driven from 0 to 1.93 V and to -0.2 V, gate at 0
vdd vdd 0 1.8
vd  d   0 pwl(0 0 10n 1.93 20n 1.93 30n -0.2 40n -0.2)
vg  g   0 0
xcell d g vdd 0 pair

.control
set num_threads=1
*stress: save
tran 0.5n 40n
*stress: measure ramp
.endc
.end
