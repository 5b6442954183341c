* =============================================================================
* standin_wake_400n.sp   preamplifier stand-in that settles with 400 ns after a wake
* =============================================================================

* The input sits at 0.3 V.  The output carries w times the sum of 5 uA
* and the detector current, where w is 1 awake and 0 asleep: w falls with
* 1 ns once pd rises past half the supply and rises with 400 ns once pd
* falls below it.  Both the gain and the rest current therefore settle
* with 400 ns after each wake.  nd is held 0.4 V under the supply.
.subckt preamp vdd vss in out pd g0 g1 g2 g3 g4 g5
vhold hold vss 0.3
vsense hold in 0
cw w vss 1
bw vss w i = v(pd) > 0.5 * v(vdd) ? -v(w) / 1n : (1 - v(w)) / 400n
bout vdd out i = v(w) * (5u + i(vsense))
vnd vdd nd 0.4
.ends preamp
