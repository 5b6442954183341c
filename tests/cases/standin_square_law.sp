* =============================================================================
* standin_square_law.sp   preamplifier stand-in with a square-law charge error
* =============================================================================

* The input sits at 0.3 V and the output carries 5 uA at rest plus the
* detector current and 215.5 /A times its square.  The inner nets that the
* linearity bench probes are held at fixed voltages.
.subckt preamp vdd vss in out pd g0 g1 g2 g3 g4 g5
vhold hold vss 0.3
vsense hold in 0
bout vdd out i = 5u + i(vsense) + 215.5 * i(vsense) * i(vsense)
vnd nd vss 1.4
vvg vg1 vss 1.4
vpg pg vss 0.9
vnb nb vss 0.6
.ends preamp
