* =============================================================================
* dcpath_divider.spice   resistor divider from vdd to vss
* =============================================================================

.subckt divider vdd vss mid
xtop vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=10
xbottom mid vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends divider
