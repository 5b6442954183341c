* =============================================================================
* dcpath_chain.spice   two-stage inverter chain
* =============================================================================

.subckt chain vdd vss a y
* first stage
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
XN1 m a vss vss SKY130_FD_PR__NFET_01V8 w=0.420 l=0.15 nf=1

* second stage, split over continuation lines
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8
+ w=0.840 l=0.15 nf=1
xn2 y m vss vss
+ sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends chain

* not read when chain is checked
.subckt other vdd vss a
xbuf a vdd vss buffer
.ends other
