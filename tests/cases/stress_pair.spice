* =============================================================================
* stress_pair.spice   an nfet and a pfet on one drain, for the stress reading
* =============================================================================

.subckt pair d g vdd vss
* an nfet and a pfet on the same drain pin, and a resistor that is no
* transistor
xn1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XP1 d g vdd vdd SKY130_FD_PR__PFET_01V8
+ w=2 l=0.15 nf=2
r1 d vss 10k
.ends pair
