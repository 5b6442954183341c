========================================
Design review of the charge preamplifier
========================================

1 Findings
==========

Each finding below names the case that fails without its fix, how severe it
is, the fix or the reason there is none yet, and the test or run that covers
it. DR1 to DR12 come from the review of the plan and DR13 to DR17 from the
review of the mirror-input change. Figures marked "sign-off" are from
``signoff run signoff/preamp.toml`` of commit 5d077b2 on the layout
extracted with wire resistance (parasitics "rc") at the five corners
(build/signoff/preamp/spec/values.csv), and figures marked "sign-off, c"
from the run of commit e4eefd2 on the layout extracted with capacitance
only. Figures marked "bench run" are from the sign-off run of commit
d6cd6d0 in CI, on the layout extracted with wire resistance, and its
wakeup bench's per-case figures from ``orcalu post preamp wakeup`` on that
run's folders. Figures marked "schematic run" are from ngspice runs of
views/preamp/preamp.spice with the headers of lib/orcalu/kit.tcl, which no
bench repeats yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - ss_cold at rest: a plain 16-unit diode at nd leaves M1 7 mV of drain
       voltage, so Zin is 11 to 15 kOhm.
     - blocks sign-off
     - Level-shifted mirror input: follower MF in its own p-well with its
       body on pg, unit of 4 fingers of 2 um by 1 um (W/L 8). The first-cut
       sizing prints the four headroom margins at tt in predicted.txt. The
       sizing test just past zero margin comes with the equation layer.
     - zin and gain benches at ss_cold (sign-off: 152.5 Ohm, gain 1.013);
       release1:equation_layer is pending.
   * - DR2
     - tt: the Zin formula without M1's drain load gives 149 Ohm where
       ngspice gives 272 to 383 Ohm.
     - blocks sign-off
     - size.tcl predicts Zin with the full expression (RL, A from the real
       Rc, ro2 and roP2). MP2 beside Rc carries most of M2's current.
     - zin bench at the five corners (sign-off: 74.8 to 152.5 Ohm, and
       42.0 to 115.3 Ohm with c, see F9); the prediction test is pending
       (release1:prediction_test).
   * - DR3
     - pd high: Rc still joins vdd to the clamped vg1 and draws 50 uA.
     - blocks sign-off
     - Series switch MPD opens Rc in power-down.
     - tests/dcpath.test (the block has no DC path, the copy without MPD
       reports one); ``orcalu dcpath`` in every ``make``; supply bench
       (sign-off: idd_pd 0.298 uA at ff_hot).
   * - DR4
     - ff_hot, code 63: a constant-gm core rises 42 %, and the supply
       reaches 103 uA.
     - blocks sign-off
     - The bias core references VGS over a high-resistance poly resistor,
       and every branch is ratioed from it. Schematic runs give the core
       current -6 % from tt to ff_hot and +29 % at ff_cold.
     - supply bench at the five corners (sign-off: 55.7 to 91.4 uA, worst
       at ff_cold).
   * - DR5
     - tt, release from code 0 to 16: 81 fC land on nd and a pulse at the
       release loses 36 %.
     - blocks sign-off
     - The switches join each group to the driven line pg, and the code is
       set at the wake command, so the block has no release. The wakeup
       bench's pulses fall 125 ns + k 250 ns after the wake command. The
       release of DR5's case, and its pulses 0 to 40 ns after it, is not
       run, as no circuit here releases a code.
     - wakeup bench at codes 16 and 63 (bench run: the first pulse, 125 ns
       after the wake command, reads 609 to 995 % of a response low at
       code 63, as the output's rest current is not yet up, and code 63 is
       within 1 % from 1.375 us at ff_cold to 2.125 us at ss_cold).
       preamp:spec:wake_time and wake_error are pending.
   * - DR6
     - The kit's library has no section for ss or ff with high or low res
       and cap; ``.lib ss`` alone gives 325 instead of 370 Ohm/sq.
     - breaks the flow
     - lib/orcalu/kit.tcl assembles each corner's header from the parameter
       files and the continuous models.
     - tests/kit.test (sheet resistance 325, 370 and 277 Ohm/sq at the five
       corners, ss and ff operating points equal to plain ``.lib`` runs, kit
       nokit fails).
   * - DR7
     - A short on a diode or dummy unit changes no net, so LVS passes.
     - breaks the flow
     - The planted fault short_mirror_gate shorts the bit-0 output unit,
       which joins gl0 to out.
     - signoff's faults check (caught by lvs); tests/fault.test (one net
       fewer after extraction).
   * - DR8
     - Operating-point capacitances leave out the overlaps (1.45 fF against
       2.42 fF).
     - degrades margin
     - The tables store Cgg = cgg + cgso + cgdo + cgbo, Cgs = -cgs + cgso,
       Cgd = -cgd + cgdo and Cdd = cdd + cgdo + capbd.
     - tests/tables.test (Cgg 2.43 fF against 2.42 fF from an AC run at
       that point, and within 1.4 % of the AC run at every test point at tt
       and ss_cold, ``make bench-tables`` of commit cf19494).
   * - DR9
     - 4800 fC at tt: the input dips to 0.29 V and a small sink leaves
       saturation.
     - degrades margin
     - MB1 is 28 fingers of 2 um by 1 um at 22 uA.
     - linearity bench at the five corners, printing the lowest v(in) and
       MB1's saturation margin at 4800 fC (sign-off: v(in) at least
       0.323 V and MB1 at least 0.244 V above its saturation voltage, both
       at ff_hot and code 63; INL 0.23 to 0.40 % at code 16).
   * - DR10
     - A 2 um by 1 um unit gives a code-16 spread of 2.05 %.
     - degrades margin
     - Units of 8 um², each its own instance in schematic and layout.
     - match bench, 40 fixed-seed samples at tt (bench run: sigma/mean of
       the code-16 gain 1.13 %, stretch row gain_spread met);
       ``make mc RUNS=200`` (section 8).
   * - DR11
     - One run for each device, corner, L and VSB is 440 runs.
     - degrades the CI budget
     - One deck for each device, corner and group of lengths, 25 runs with
       the passives, through the job pool. The runs cost 0.43 s of model
       load and not 0.11 s, and a sweep costs the same per instance in
       either arrangement, so the step is about twice as fast as one run a
       length only with the coarser drain step of section 7 (K4).
     - CI prints the step's time (``make tables``); ``make bench-tables``
       of commit cf19494 on 8 workers: 9.8 to 12.4 s against 20.7 to
       22.8 s, a ratio of 1.84 to 2.15 in wall time over three runs.
   * - DR12
     - tt at rest: MF with its body on vss leaves MD 0.10 V, and the loop
       peaks 3.1 times near 32 MHz.
     - blocks sign-off
     - MF sits in deep n-well with its body on pg. C_nd follows the damping
       rule at code 16 (1.84 pF).
     - transfer bench at the five corners (sign-off, without standing
       current: at most 0.49 dB at code 16, ss_cold, and 2.64 dB at code 63,
       ff_cold). With signal current the loop rings, see DR13.
   * - DR13
     - Code 16, 10 pF detector, standing detector current: the input loop
       peaks 5.8 to 6.2 dB at ff_hot with 300 to 480 uA once M1's gm rises
       with the signal.
     - blocks sign-off
     - No fix in the block yet. The changed plan's series input resistor of
       about 45 Ohm, with the coupling capacitor from nd to pg, kept
       schematic runs at or below 1.14 dB. Neither is drawn.
     - transfer bench at codes 16 and 63, at rest and with 100 to 480 uA
       standing, at the five corners (sign-off: 6.74 to 11.74 dB at code 16
       and 9.02 to 11.60 dB at code 63, worst at ff_cold).
       preamp:spec:peaking and peaking_code63 are pending.
   * - DR14
     - Code 63 at ff_cold: any error of I1 less the bleed reaches the supply
       1 + 63/16 times, and 40 mismatch samples of an earlier schematic
       gave a worst of 96.9 uA, 2.3 sigma from the 100 uA row.
     - degrades margin
     - None in this block; the input stage's change is the next issue's.
     - own row mc_idd_active, the supply bench over 40 fixed-seed samples
       at ff_cold (bench run: mean 91.7 uA, sigma 5.34 uA, worst 101.6 uA
       in sample 22, two samples above 100 uA). preamp:spec:mc_idd_active
       is pending.
   * - DR15
     - With a coupling capacitor from nd to pg, pd high carries pg's step
       onto nd, which sat at 2.2 V through the sleep; a bench that starts
       from a DC operating point never shows it.
     - degrades margin (device reliability)
     - The block has no coupling capacitor yet, so no nd switch either.
       Every run of the wakeup bench starts awake and goes to sleep before
       each wake, and the bench prints the highest V(nd) - vdd of every
       sleep.
     - wakeup bench (bench run: wake_nd_over_vdd_v at most -0.152 V, at
       ff_hot; nd stays below the supply in every sleep).
   * - DR17
     - A wakeup bench with second and aborted wakes at both codes took
       about 78 s a corner on the schematic, beyond its share of CI.
     - breaks the flow
     - The sign-off form runs the second and aborted wakes at code 63
       only, hosts the first wake's readings in the second wake's runs,
       and integrates the charge on a bench capacitor; ``make crossings``
       runs the full form.
     - bench run on the layout extracted with wire resistance: the
       sign-off form took 311 to 341 s a corner (39 us simulated), the
       schematic 14 s at tt. The full form took 669 to 868 s a crossing in
       ``make crossings`` (section 9), on a machine shared with another run.

2 Findings of this work
=======================

The cases below failed in schematic runs while the block was first sized
and drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - tt: one pfet finger of 8 um and four of 2 um carry current densities
       that differ by 60 %, because the kit's models are binned by finger
       width. Bias ratios across unequal fingers were off by up to 14 %.
     - blocks sign-off
     - Every ratioed device is a whole number of 2 um fingers at equal
       length.
     - gain bench at the five corners (sign-off: code-16 gain 0.997 to
       1.020).
   * - F2
     - ss_hot, code 16, 160 fC: with minimum gate switches pg sits at
       0.92 V where both switch devices are near threshold, the group's gate
       lags pg, and the exponential mirror returns 14 % less charge.
     - blocks sign-off
     - Each group's switch has one 2 um finger a unit, so every gate sees the
       same time constant below 1 ns. The schematic run then gives 0.995 to
       1.011 of the charge at 160 fC.
     - linearity bench at the five corners (sign-off: 160.3 to 162.5 fC out
       of 160 fC at code 16).
   * - F3
     - ff_hot, wake from pd: the bias core settled into a slow relaxation
       oscillation with the start-up device switching.
     - blocks sign-off
     - A 392 fF MIM capacitor on the core's high-impedance node and a
       start-up kill device driven from that node. Schematic runs settle
       within 1 us at the five corners, also from a supply ramp.
     - wakeup bench at the five corners (bench run: code 16 within 1 % from
       0.875 to 1.375 us); startup bench.
   * - F4
     - pd high: the power-down clamps of the bias core fought the core's own
       devices, so the DC-path check could not decide two core nets.
     - degrades margin
     - A series switch in the core's follower branch, off in power-down.
     - tests/dcpath.test and ``orcalu dcpath`` in every ``make``.
   * - F5
     - ff_hot: with MB1 and MBL copied from two branches of the core, the
       mirror input's rest current fell to 0.3 uA (5.7 uA at ss_cold).
     - blocks sign-off
     - MB1 and MBL are ratioed from the same bias branch at equal length.
       Schematic runs give 3.3 to 6.0 uA at the five corners.
     - gain bench at the five corners (sign-off).
   * - F6
     - ff_cold and ff_hot, mismatch: the rest current of the mirror input is
       the small difference of I1 and the bleed, and with a bleed reference
       branch of 1.6 uA its mean less 4 sigma fell to 0.47 and 0.52 uA
       (review case M4 below).
     - degrades margin
     - The bleed's reference branch runs at four times the core current on
       four times the area. A rest-point mismatch run of 200 fixed seeds
       (1 to 200) on the schematic, made while sizing, then gave a mean less
       4 sigma of 2.23, 2.57 and 1.76 uA at tt, ff_cold and ff_hot.
     - own row mc_mirror_rest over 40 samples at every corner;
       ``make mc RUNS=200`` repeats the 200 seeds on the extracted layout
       (section 8).
   * - F7
     - First-cut sizing (build/preamp/predicted.txt) gives Rout2·C2 of
       23.3 ns against Zin·Cin of 0.87 ns, so the plan's stability rule
       fails on paper, while runs of the extracted netlist peak at most
       0.49 dB at code 16 and 2.64 dB at code 63.
     - degrades margin
     - The closed form misses the loading at nd.
     - transfer bench (sign-off: at most 0.49 dB at rest and code 16, but
       11.74 dB with standing current, see DR13); release1:prediction_test
       is pending.
   * - F8
     - The linearity bench takes 63 to 70 s a corner on the netlist
       extracted with capacitance only, against the plan's 20 s a bench and
       corner. The extracted netlist holds one transistor a finger (813,
       against 181 instances in the schematic), which makes each run about
       nine times slower, and the bench makes four 8 us transients. With
       wire resistance (F9) it takes 182 to 233 s a corner even with KLU.
     - degrades the CI budget
     - None. The whole sign-off run with wire resistance took 9 minutes on
       8 cores and 44 minutes of CPU. The pulses stay 1 us apart because in
       a schematic run at ss_hot the output was still 0.7 uA off its rest
       0.5 us after 4800 fC at code 63.
     - No test. The times come from the decks of the sign-off run of commit
       5d077b2, run again two at a time while a third run shared the
       machine.
   * - F9
     - Wire resistance, extracted since commit 5d077b2 because the input net
       and the gate lines run hundreds of microns, raises Zin at 1 MHz by
       34 to 45 Ohm (152.5 Ohm at ss_cold against 107.2 Ohm with c) and the
       worst gain-code DNL from 0.014 to 0.199 LSB at ff_cold, where the
       step from code 31 to 32 is 1.20 LSB. The cause of the DNL was not
       traced further than the layout, whose channel-routed array runs long
       straps to the groups.
     - degrades margin
     - None in this layout. Zin keeps 47 Ohm of margin, which the series
       input resistor of about 45 Ohm planned for the peaking would use up,
       so the compact floorplan and common-centroid array must shorten the
       input net and the source straps.
     - zin and gain benches after extraction with parasitics "rc"; the own
       row dnl_met (0.5 LSB).
   * - F10
     - The extracted netlist with wire resistance has about 7900 resistors
       and over ten thousand nodes. The gain bench kept every node of its 67
       analyses and grew to 7.2 GB a run, so five corners at once were
       killed for memory, and ngspice's default solver made the linearity
       bench take over 12 minutes of CPU a corner.
     - breaks the flow
     - Every bench saves only the vectors it reads (0.7 GB a run), and
       sign-off runs with the KLU solver, which gave the same charges within
       0.0002 % at a third of the time. The header of lib/orcalu/kit.tcl
       sets KLU as well, so hand runs agree with signoff sim.
     - Runs of every bench at ss_hot on the schematic with and without the
       save lists printed the same figures; tests/kit.test holds the header's
       solver equal to the [spice] options of signoff/preamp.toml.
   * - F11
     - The startup bench read the supply current 20 us after a ramp up to
       8 % off its settled value with ngspice's trapezoidal rule, which
       rings in the capacitor currents once the steps grow to 100 ns, while
       every node sat at its operating point.
     - degrades the check
     - The startup decks use Gear integration, which read the operating
       point's current to seven digits in the same run.
     - tests/benches.test (the committed schematic within 2 %, a copy
       without start-up device about 100 % off after every ramp).

3 Second review of the plan
===========================

The second review read the plan and the specification. Its cases are listed
below with what was run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - finding
     - state
   * - 1
     - The damping rule of the mirror input holds at rest only, and large
       pulses at code 63 ring.
     - Still open. A schematic transient undershoots 7.7 % after 640 fC at
       code 63 (ff_cold) and up to 3.6 % at code 16. The transfer bench
       peaks 11.74 dB at code 16 and 11.60 dB at code 63 with standing
       current at ff_cold (sign-off). Listed under preamp:spec:peaking and
       peaking_code63.
   * - 2
     - The sequencer has no defined return to power-down.
     - The sequencer is not built yet (release2:sequencer holds the rule).
       The wakeup bench runs a second wake, after 4 us awake and 1 us
       asleep, and an aborted wake, asleep again 0.5 us after the wake
       command, each from a sleep reached from the awake block (bench
       run: both as slow as the first wake at code 63, 1.375 to 2.125 us).
   * - 3
     - The wakeup bench can miss the slowest release, at code 63.
     - The block has no release; the code is set at the wake command. The
       wakeup bench runs code 63 in every wake case, and code 63 is the
       slower (bench run: 2.125 us at ss_cold against 1.375 us at code 16).
       Listed under preamp:spec:wake_time.
   * - 4
     - Gain is checked only with out at 0.9 V.
     - Fixed. The gain bench also runs codes 16 and 63 with out at 0.6 V
       and 1.2 V, held by own rows (sign-off: 0.985 to 1.028 at code 16,
       3.886 to 4.059 at code 63).
   * - 5
     - Writing the register while awake can wake a channel with ready high.
     - Not built yet. The rule is in the pending row release2:gain_register.

4 Review of the level-shifted mirror input
==========================================

The level-shifted mirror input had one review of its own, given only the
plan, the limits and the schematic. It worked its cases at the five corners
with ngspice runs on the schematic, before the bleed fix of F6. Its decks
are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - Code 63, wake with the release at 1.5 us and ready at 2.0 us: the
       group gates lift pg to about 1.5 V, only MFS pulls it back, and the
       output needs 545 to 678 ns to settle. The first pulse after ready is
       off by +1.8 % (tt), +3.3 % (ss_cold) and -32 % (ss_hot). Code 16
       holds.
     - blocks sign-off
     - The code is set at the wake command, so no release follows the
       wake. Code 63 still settles last: after extraction it is within 1 %
       from 2.125 us at ss_cold, and its single pulse at ready reads
       1.56 % low at ss_hot.
     - wakeup bench at code 63, every wake case (bench run);
       preamp:spec:wake_time and wake_error are pending.
   * - M2
     - 4800 fC: pg slews 1.2 to 3 mV/ns, MF cuts off, nd falls to within
       5 to 8 mV of in, M1 leaves saturation for 54 to 151 ns and the mirror
       peaks at 66 to 202 uA, never the 484 uA of the budgets. The charge
       gain compresses 3 % (code 16) and 4 % (code 63), and after the pulse
       the mirror input falls to 0.38 uA at ff_cold.
     - degrades margin
     - No fix yet. A feed-forward capacitor from nd to pg (an ideal 10 pF
       in one trial) or a pull-down on pg driven by nd's fall changes the
       architecture and needs its own review.
     - linearity bench at 4800 fC (sign-off: M1 0.24 to 0.44 V short of
       saturation and MF cut off at every corner, the output peaking at
       10 to 19 % of the ideal at code 63 and its charge 2.2 to 3.0 % short).
       The INL rows still pass, at most 0.41 % (code 16, out at 0.6 V, tt).
   * - M3
     - The nd, MF, pg, MD loop peaks 3.9 to 12.7 dB once the mirror carries
       16 to 480 uA (worst ff_cold, code 63), and a pulse on a standing
       current rings for ten half-cycles. At rest and code 16 it peaks
       0.48 dB at most.
     - degrades margin
     - No fix yet (the same feed-forward path as M2). This is case 1 of the
       second review.
     - transfer bench (sign-off: 9.02 to 11.60 dB at code 63 with standing
       current); preamp:spec:peaking and peaking_code63 are pending.
   * - M4
     - Mismatch: mean less 4 sigma of the mirror input's rest current is
       0.47 uA at ff_cold and 0.52 uA at ff_hot (400 seeds).
     - degrades margin
     - Fixed as F6.
     - own row mc_mirror_rest, at least 1 uA in each of 40 fixed-seed
       samples of the match bench at every corner (bench run: least
       2.64 uA, ss_hot, sample 6); ``make mc RUNS=200`` (section 8).
   * - M5
     - Code 63: the supply is highest at ff_cold (82.1 uA), not at ff_hot
       (60.9 uA) where the plan budgets it.
     - degrades margin
     - None needed while the row holds at every corner.
     - supply bench at the five corners.

5 Fault draw
============

A draw of 24 single-device faults on the schematic (seed 20261222: a
1 Ohm short from drain to source or from gate to drain, or one device at
half width) was judged against the rows of the five corners, and three
faults were reported as surviving. A second draw (seed 20261223) reported
two more. Neither draw was repeated here. Each survivor is listed below
with what was run on it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - xmg2_2 at half width: the code-63 gain moves 0.8 % and the step at
       code 4 half an LSB, inside every binding row.
     - test gap
     - Planted as the fault half_bit2_unit. Schematic runs of the gain
       bench with two of the unit's four fingers read a DNL of 0.50 to
       0.52 LSB at the five corners, just past the 0.5 LSB of dnl_met. On
       the layout extracted with wire resistance the patched copy reads
       0.568 to 0.706 LSB (``signoff sim`` of the gain bench, commit
       e129b38 with the patch), at the step from code 31 to 32, because the
       block itself already reads 0.071 to 0.199 LSB there (F9). A layout
       that removes the block's own step will leave the fault near the
       limit again.
     - signoff's faults check (spec:dnl_met); tests/fault.test.
   * - D2
     - xrc_r1, xrc_r3 or xrc_r4 shorted: Zin rises to 121 Ohm at ss_hot,
       inside the 200 Ohm row.
     - test gap
     - None yet.
     - draw:rc_segment_short is pending.
   * - D3
     - xnbn5 shorted from drain to source, reported as having no static
       effect.
     - none
     - Not a survivor. With the short, the bit-5 NAND no longer cuts its
       pull-down in power-down, so xnbp5 and xnan5 fight over enb5 whenever
       g5 is high. Schematic runs of the supply bench (code 63) with 1 Ohm
       from ns5 to vss, made for this table through the job pool, draw
       95.1 uA (ss_cold) to 183.7 uA (ff_hot) powered down, against
       0.0002 to 0.298 uA without the short.
     - The idd_pd row (1 uA) at every corner, so the row left the pending
       list.
   * - D4
     - xsup1 shorted from gate to drain: no bench started the bias core from
       a supply ramp.
     - test gap
     - None needed in the circuit. The startup benches now ramp the supply
       in 1 us and 100 us, with pd low and with a wake after the ramp. In
       schematic runs at the five corners the block with the short starts
       from every ramp, because xsup2 alone still pulls su up, and its
       supply moves 0.26 to 0.53 % at the operating point and after the
       ramps alike, so startup_idd_error reads 0.000 %. No [[fault]] entry
       is kept, since no row catches it. Not run on the extracted layout.
     - draw:startup_short is pending.
   * - D5
     - xswp4 at half width: its parallel nfet carries the switch, and no
       figure moves more than 0.04 %.
     - test gap
     - None yet.
     - draw:switch_half is pending.

6 Third review of the landed project
====================================

The third review ran .ci/run on a fresh clone, compared the INL and peaking
figures with a second computation from the run's own data, and ran the
committed schematic further. Its findings are listed below with what
became of each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - finding
     - state
   * - T1
     - At the crossing of ss transistors at -40 C with low res and cap the
       supply reaches 103.8 uA at 1.71 V and 106.3 uA at 1.89 V (schematic
       of commit fe5890a), against 90.4 uA at the five corners' worst.
     - Open. crossing:idd_active_ss_cold_rlow stands in signoff/pending
       until a circuit change of the input stage holds the supply there.
   * - T2
     - No bench starts the bias core from a supply ramp, so a start-up
       fault survives (D4).
     - Fixed as a bench. The startup bench (1 us ramps, own row
       startup_idd_error of 2 %) runs in sign-off in 21 to 23 s a corner
       after extraction, and ``make startup-slow`` runs the 100 us ramps,
       which take 29 to 36 s each, 66 to 69 s a corner together. Sign-off (1 us) and ``make startup-slow`` (100 us), both
       of commit 5d077b2: at most 0.0001 % at the five corners, every probed
       node within 0.001 mV of its operating point.
   * - T3
     - Wire resistance was not extracted.
     - Fixed. parasitics "rc" in signoff/preamp.toml; the figures it moves
       are F9 above.
   * - T4
     - A new user from a fresh clone met a silent wrong Zin without
       ``ngbehavior=hsa``, no way to simulate a changed specification
       without rewriting tracked files, and several terse messages.
     - Fixed. The README states the 64.0 against 69.3 Ohm case and
       documents ``make sim``, the make targets and ORCALU_WORKERS, and
       the tool names the key and word of a broken specification, lists
       corners and benches, and checks the kit before any step.
       tests/trial.test and tests/spec.test hold each message.
   * - T5
     - ``orcalu header`` read other kit files than signoff's decks.
     - Fixed. The header reads the kit's section for the corner's
       transistors with its res and cap files, and KLU, as signoff does.
       The gain bench run by hand and by ``signoff sim --schematic`` gave
       all 64 gains equal to the printed precision at the five corners
       (tests/kit.test repeats tt and ss_cold).

7 Device tables
===============

The cases below failed while the tables and the lookup were built. The
figures are errors of the lookup against a direct operating point of the
same finger (``orcalu::tables::probe``). Those of the fixed cases come from
runs of the lookup with the old interpolation or grid, made while the step
was built, which no test repeats. The rest are from the points of
tests/tables.test.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - Linear interpolation of the drain current: L 0.42 um, VGS 0.7125 V,
       VDS 0.625 V, VSB 0.45 V gives +18 % (nfet, tt) and +89 % (pfet,
       ss_cold), and a pfet of L 0.5 um between grid voltages +21 % at tt.
     - degrades margin
     - Currents, conductances and capacitances are interpolated in their
       logarithm and lengths in log L.
     - tests/tables.test 5.2 and 5.4, tests/lookup.test 2.x to 4.8.
   * - K2
     - Body steps of 0.3 V: the nfet at L 0.5 um, VSB 0.45 V, ss_cold is
       read 2.1 % (id) and 2.5 % (gm) low even in log values.
     - degrades margin
     - VSB steps of 0.15 V (7 values).
     - tests/tables.test 5.2 (at most 1.2 % at VSB 0.525 V).
   * - K3
     - Between two lengths of the grid (L 0.42 um) the lookup is 2.3 to
       2.4 % off for the nfet and 5.9 to 6.6 % for the pfet (gds 15.6 % at
       ss_cold).
     - degrades margin
     - None yet. The length grid would need more points between 0.25 and
       1 um. Sizing takes lengths of the grid.
     - tests/tables.test 5.3, four listed misses in tests/misses.
   * - K4
     - On the plain grid the table step was only 1.30 times faster than
       one run a length in wall time (1.56 in CPU), because sweeps and not
       model loads set the time.
     - degrades the CI budget
     - The drain steps by 0.1 V above 0.6 V, and the parent copies the
       workers' row files without reading them, and every worker gets
       three runs. A 50 mV gate step above
       1 V was dropped, because the pfet at ss_cold was then read 3.0 %
       (id) and 4.0 % (gm) low at VGS 1.225 V.
     - ``make bench-tables`` of commit cf19494 on 8 workers (1.84 to 2.15
       in wall time and 1.92 to 2.29 in CPU time over three runs, so the
       target of 2 is met in two of them); tests/tables.test 5.4 at VDS
       0.95 V.
   * - K5
     - Two workers give one deck a table with 77 fingers. ngspice refused
       its single save of 1078 names with "save: too many args", recorded
       no device values and still exited 0, and every row of the tables
       repeated the sweep's last point. The step passed.
     - blocks sign-off
     - One save a finger. The pool fails a run that prints a refused
       command, and the sweep reader fails a curve whose drain current
       does not rise along the gate sweep.
     - tests/tables.test 2.9 and 3.12 (one worker, 77 fingers a deck),
       tests/pool.test 2.16.


8 Wake-up and matching benches
==============================

The cases below failed while the wakeup and match benches were built. The
figures are from hand runs of the extracted layout at tt (commit c7992fe's
layout, the charge read over four 250 ns windows of an awake train at
code 63) and from the bench runs named in section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - A measure's integral of the output current over 250 ns moved by
       0.4 % between maximum steps of 5 and 2 ns and by 3 % at 20 ns. The
       output carries 4 to 23 uA at rest, whose charge over the window is
       up to seven times the 630 fC response at code 63, and the
       simulator holds that current only to its relative tolerance.
     - degrades the check
     - The deck integrates the output current less the awake operating
       point's on a 1 nF capacitor of the bench; the same windows then
       agreed within 0.1 % at steps of 2, 5 and 20 ns.
     - the post script fails when the awake run's pulses from the third on
       differ by more than a tenth of the 1 % limit (bench run: at most
       0.063 %, ss_hot); tests/post.test 9.10, tests/benches.test 6.x.
   * - W2
     - The first pulse of a train, which has no tail of a pulse before it,
       reads 3 % below the later ones at tt and 7.8 % above them at ss_hot,
       code 63 (an undershoot tail running past 250 ns).
     - degrades the check
     - Each train pulse is held to the same pulse of the awake run, and
       the single pulse at ready to the awake run's first pulse, which is
       alone as it is.
     - tests/post.test 9.5.
   * - W3
     - ss_hot, code 63: the train's pulses at 1.875 and 2.125 us read
       +0.56 to +0.61 % and +0.33 to +0.34 %, within the row, while a
       single pulse at ready (2 us) reads -1.56 to -1.57 %.
     - blocks sign-off
     - None here: the bench measures, and the wake boost of the mirror
       input is the next issue's. The single pulse at ready is kept,
       because the train's windows straddle ready.
     - wakeup bench (bench run); preamp:spec:wake_error and its second and
       aborted rows are pending.
   * - W4
     - The supply's mismatch at ff_cold is larger after extraction than
       DR14 found on the schematic: sigma 5.34 uA against 4.0 uA, and 2 of
       40 samples above 100 uA.
     - degrades margin
     - None in this block (DR14).
     - own row mc_idd_active; preamp:spec:mc_idd_active is pending.

The Monte Carlo of ``make mc RUNS=200`` (seeds 1 to 200, on the layout
extracted with wire resistance, commit 2ad3501) gave the figures below. The
code-16 gain spread meets the stretch row at every corner, and sample 119
holds the least rest current of the mirror input at each of them.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - corner
     - code-16 gain, mean
     - code-16 gain, sigma/mean
     - least rest current
     - sample
   * - tt
     - 1.01191
     - 1.215 %
     - 3.052 uA
     - 119
   * - ss_cold
     - 1.01391
     - 1.483 %
     - 3.898 uA
     - 119
   * - ss_hot
     - 0.99727
     - 1.181 %
     - 2.497 uA
     - 119
   * - ff_cold
     - 1.02053
     - 1.485 %
     - 3.915 uA
     - 119
   * - ff_hot
     - 0.99893
     - 1.279 %
     - 2.529 uA
     - 119

The supply at ff_cold and code 63 had a mean of 91.48 uA and a sigma of
4.87 uA over the same 200 seeds, and 7 samples exceeded the 100 uA row,
the highest at 108.57 uA (sample 185).

9 Crossings
===========

``make crossings`` of commit 2ad3501 ran every bench of sign-off, with the
second and aborted wakes at both codes, on the layout extracted with wire
resistance at the nine crossings of signoff/crossings.toml and at the five
corners with 3 pF and 30 pF detectors. It took 65 minutes and 302 minutes
of CPU on 8 cores, sharing them for 37 minutes with ``make mc RUNS=200``.
The table gives each row that a crossing misses, with its worst figure.
Peaking misses at every crossing, as at the five corners (DR13).

.. list-table::
   :header-rows: 1
   :widths: 20 20 22 38

   * - row
     - worst
     - where
     - state
   * - zin_1mhz
     - 241.0 Ohm
     - ss, -40 C, res and cap low, 1.71 V
     - Missed there only (74 Ohm at 1.89 V). On the schematic of commit
       fe5890a the same crossing gave 155.6 Ohm; wire resistance adds the
       rest. Kept as a case in ``make crossings``; no pending row, as the
       locked list holds none for it.
   * - idd_active
     - 103.5 uA
     - ss, -40 C, res and cap low, 1.89 V (100.8 uA at 1.71 V)
     - crossing:idd_active_ss_cold_rlow is pending.
   * - wake_time and its second and aborted rows
     - 2.375 us
     - ss_hot with the 30 pF detector
     - Also 2.125 us at ss_cold with 3 pF and 30 pF and at ss_hot with
       3 pF. Every crossing of the supply, temperature and res and cap
       with the 10 pF detector wakes by 1.875 us (ss_hot_rlow,
       ff_hot_rhigh, tt_lv). Pending with the five corners' rows.
   * - wake_error and its second and aborted rows
     - 3.23 %
     - ss_hot with the 30 pF detector
     - 1.43 % at ss_hot with 3 pF, the pulse at ready in both. Pending with
       the five corners' rows.
   * - peaking and peaking_code63
     - 23.5 and 25.3 dB
     - ff_hot with the 30 pF detector
     - 8.2 and 9.5 dB at worst with 3 pF; pending (DR13).

The rows met with the least margin at a crossing are the charge INL with
the 30 pF detector (1.92 % at ff_hot, out at 1.2 V, against 2 %) and the
code-63 gain at out 1.2 V (3.881 at ss, 85 C, res and cap low, against
3.741). build/preamp/crossings/summary.txt holds the whole table.
