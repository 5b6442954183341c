* =============================================================================
* dcpath_garbled.spice   inverter with a MOS line short of one node
* =============================================================================

.subckt inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xn y a vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
.ends inv
