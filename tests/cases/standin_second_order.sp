* =============================================================================
* standin_second_order.sp   preamplifier stand-in with a series RL input
* =============================================================================

* With the bench's 10 pF detector, 70 Ohm and 100 nH give
* H = 1/(1 + s*R*C + s^2*L*C), a natural frequency of 159.15 MHz and a
* damping of 0.35.  The output copies the current of the RL branch.  The
* inner nets that the linearity bench probes are held at fixed voltages.
.subckt preamp vdd vss in out pd g0 g1 g2 g3 g4 g5
rs in series 70
ls series sense 100n
vsense vss sense 0
fout vdd out vsense 1
vnd nd vss 1.4
vvg vg1 vss 1.4
vpg pg vss 0.9
vnb nb vss 0.6
.ends preamp
