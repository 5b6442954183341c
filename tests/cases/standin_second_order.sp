* =============================================================================
* standin_second_order.sp   preamplifier stand-in with a series RL input
* =============================================================================

* With the bench's 10 pF detector, 70 Ohm and 100 nH give
* H = 1/(1 + s*R*C + s^2*L*C), a natural frequency of 159.15 MHz and a
* damping of 0.35.  The output copies the current of the RL branch.
.subckt preamp vdd vss in out pd g0 g1 g2 g3 g4 g5
rs in series 70
ls series sense 100n
vsense vss sense 0
fout vdd out vsense 1
.ends preamp
