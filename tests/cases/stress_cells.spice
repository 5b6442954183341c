* =============================================================================
* stress_cells.spice   cells that the stress reading must refuse
* =============================================================================

.subckt nofets a b
xr1 a b sky130_fd_pr__res_high_po_0p35 l=5
.ends nofets

.subckt nopins
.ends nopins

.subckt short a b
xn1 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends short

.subckt nowidth a b
xn1 a b b b sky130_fd_pr__nfet_01v8 l=0.15
.ends nowidth

.subckt badwidth a b
xn1 a b b b sky130_fd_pr__nfet_01v8 w=-1 l=0.15
.ends badwidth

.subckt open a b
xn1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
