* =============================================================================
* dcpath_cap.spice   decoupling capacitor across the supply
* =============================================================================

.subckt decap vdd vss
xc vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends decap
