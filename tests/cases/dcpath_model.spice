* =============================================================================
* dcpath_model.spice   diode of a model the check does not know
* =============================================================================

.subckt clamp vdd vss a
xn a a vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xd vss a sky130_fd_pr__diode_pw2nd_05v5 area=1e-12
.ends clamp
