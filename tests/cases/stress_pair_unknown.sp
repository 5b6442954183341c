* stress: the pair as in stress_pair.sp, beside an instance of a cell that no netlist holds
vdd vdd 0 1.8
vd  d   0 pwl(0 0 10n 1.93 20n 1.93 30n -0.2 40n -0.2)
vg  g   0 0
xcell d g vdd 0 pair
xbad d g nokit_cell

.control
set num_threads=1
*stress: save
tran 0.5n 40n
*stress: measure ramp
.endc
.end
