* =============================================================================
* standin_planted_bit.sp   preamplifier stand-in whose bit 5 weighs 32.3 units
* =============================================================================

* The output is the input current times the set bits' weights over 16, with
* bit 5 at 32.3 units instead of 32.
.subckt preamp vdd vss in out pd g0 g1 g2 g3 g4 g5
vhold hold vss 0.3
vsense hold in 0
bout vdd out i = i(vsense) * ((v(g0) > 0.9 ? 1 : 0) + (v(g1) > 0.9 ? 2 : 0)
+ + (v(g2) > 0.9 ? 4 : 0) + (v(g3) > 0.9 ? 8 : 0) + (v(g4) > 0.9 ? 16 : 0)
+ + (v(g5) > 0.9 ? 32.3 : 0)) / 16
.ends preamp
