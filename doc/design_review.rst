========================================
Design review of the charge preamplifier
========================================

The charge preamplifier is signed off on its layout extracted with wire
resistance at the five corners of its specification. This table lists each
case that a run or a check has shown to fail, with its severity, its fix or
the reason there is none, and the test or run that covers it. A case is
closed only when its fix is in the project and its covering test or run
passes in the last run. The circuit changes of the plan, sections 5.6 to
5.8 (coupling capacitor, wake boost, series input resistor and degenerated
nb line), are not built.

Figures without a named run come from the CI run of commit 02e0bd2, which
ran ``signoff run signoff/preamp.toml`` on the layout extracted with wire
resistance. ``make crossings`` and ``make mc RUNS=200`` of commit 2ad3501
ran on the same extraction and leave signoff's own tables (spec/table.md
and values.csv) under build/preamp/crossings and build/preamp/mc. DR1 to
DR31 are the cases of the Design review of the Orcalu plan, S1 to S5 are
five further cases against the plan, earlier numbered 1 to 5, N1 to N7
come from a trial of the tool from a fresh clone that followed the README,
and the other ids are kept from earlier versions of this table.

1 Open cases
============

The open cases are listed below by part of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 10 28 10 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - **Input stage**
     -
     -
     -
     -
   * - DR1
     - At ss_cold and at rest a plain diode at nd leaves M1 7 mV of drain
       voltage, so Zin is 11 to 15 kOhm.
     - blocks sign-off
     - The level-shifted mirror input is built and the zin and gain rows
       pass, but M1 leaves saturation at 4800 fC (M2). Sizing checks the
       headroom margins at tt only until the equation layer is built.
     - zin and gain benches, tests/size.test 6.1 and 6.2, and
       release1:equation_layer (pending)
   * - crossing:zin_ss_cold_rlow
     - At ss, -40 C, res and cap low and 1.71 V, Zin at 1 MHz is 241 Ohm
       (``make crossings`` of 2ad3501).
     - blocks sign-off
     - None built. MP2 leaves saturation there (the plan, section 6.1).
       The change of the plan, section 5.7, puts M1's body on its source.
     - ``make crossings`` and the pending row
   * - **Mirror input and gate line**
     -
     -
     -
     -
   * - DR12, DR13, M3, S1, crossing:peaking_detector
     - With standing detector current the loop nd, MF, pg, MD rings, and
       the transfer peaks 11.74 dB at code 16 and 11.60 dB at code 63 at
       ff_cold. With a 30 pF detector at ff_hot it peaks 23.5 and 25.3 dB
       (``make crossings`` of 2ad3501).
     - blocks sign-off
     - DR12's fix (MF's body on pg, C_nd of 1.84 pF) damps the loop at
       rest only. The series input resistor and the coupling capacitor
       (the plan, sections 5.4 and 5.6) are not drawn.
     - transfer bench, ``make crossings`` and the pending peaking rows
   * - M2
     - At 4800 fC MF cuts off, M1 falls 0.24 to 0.44 V short of saturation
       and the code-63 charge comes out 2.2 to 3.0 % short (sign-off of
       5d077b2). INL still holds at 0.40 % (tt).
     - degrades margin
     - None built. The coupling capacitor of the plan, section 5.6, pulls
       pg down during the pulse.
     - linearity bench, which prints M1's and MB1's saturation margins
   * - **Bias core and supply**
     -
     -
     -
     -
   * - DR14, W4
     - At code 63 and ff_cold an error of I1 less the bleed reaches the
       supply 1 + 63/16 times. Over 40 mismatch samples the mean is
       92.5 uA and sigma 4.6 uA, and sample 24 draws 104.1 uA (sign-off
       run of 82ac685).
     - degrades margin
     - None built. The longer bias mirror devices of the plan, sections
       5.4 and 5.8, are not drawn.
     - own row mc_idd_active (pending) and ``make mc RUNS=200``
   * - T1
     - At ss, -40 C, res and cap low, idd_active is 100.8 uA at 1.71 V and
       103.5 uA at 1.89 V (``make crossings`` of 2ad3501).
     - blocks sign-off
     - None built. The core current, about VGS/R, is highest there (the
       plan, section 6.1). The change of section 5.7 is not built.
     - ``make crossings`` and crossing:idd_active_ss_cold_rlow (pending)
   * - **Power-down and wake-up**
     -
     -
     -
     -
   * - DR5, M1, S3, crossing:wake_detector
     - Code 63 settles last. At ss_cold it is within 1 % from the pulse
       at 1.875 us after the first and aborted wakes and 1.625 us after
       the second, within the wake_time rows (sign-off run of d69bdc6). At
       ss_hot a 30 pF detector took 2.375 us with an error of 3.23 %, and
       3 pF 2.125 us (``make crossings`` of 2ad3501, not run since).
     - blocks sign-off
     - The code is set at the wake command, so there is no release and
       DR5's pulses after one are not run. The extracted capacitance sets
       the time (DR28). The wake boost is not built.
     - wakeup bench, ``make crossings`` and crossing:wake_detector
       (pending)
   * - DR15
     - With a coupling capacitor, pd high carries pg's step onto nd, which
       then sits at 2.2 V through the sleep.
     - degrades margin (device reliability)
     - Does not arise without the capacitor. The nd switch of the plan,
       section 5.6, comes with it.
     - wakeup bench, which prints the highest V(nd) - vdd of every sleep
       (-0.152 V at ff_hot, CI run of d6cd6d0)
   * - V3
     - A pd fall faster than the stress bench's takes xpu5 beyond 1.95 V
       gate to drain at ff.
     - degrades margin (device reliability)
     - None in the circuit. README, section 2.5, makes the bench's drive
       a condition of use.
     - No bench.
   * - **Layout**
     -
     -
     -
     -
   * - DR28, DR29
     - The extracted wake is set by capacitance. The schematic of 02e0bd2
       wakes by 0.875 to 1.125 us. The sign-off deck at ss_cold wakes by
       1.125 us with every extracted capacitor removed, and by 1.375 us
       with only the bias core's nets cleared (18 to 219 fF each, cells
       included). The figures are from the plan, section 7.
     - blocks sign-off
     - None drawn. The extracted wake must settle by 1.625 us at every
       corner for the sequencer's count. Routing outside the device cells
       must stay below 50 fF a bias net, and sizing must count the cells'
       own capacitance.
     - wakeup bench, layout:wake_extracted and layout:bias_routing
       (pending)
   * - DR30, DR31
     - The in net runs about 400 um, with 40.3 Ohm from the pin to all its
       terminals, 84 Ohm to M1's sources and 44.5 Ohm to MB1's drains. At
       ss_cold Zin is 152.5 Ohm extracted against 96.7 Ohm on the
       schematic, 105.4 Ohm with one instance a finger, and 116.1 Ohm with
       in at 5 Ohm and vss at 2 Ohm (the plan, section 7).
     - degrades margin
     - None drawn. Both paths around Rs must stay below 5 Ohm besides Rs,
       the input stage's vss return below 2 Ohm, and extracted Zin within
       20 Ohm of the schematic's at every corner.
     - zin bench, layout:in_net, layout:vss_return and
       layout:zin_extracted (pending)
   * - F9
     - Wire resistance raises the worst DNL from 0.014 LSB (sign-off of
       e4eefd2, capacitance only) to 0.199 LSB at ff_cold, at the step
       from code 31 to 32, through the array's long straps.
     - degrades margin
     - None in this layout (release2:common_centroid). Without the
       block's own step, half_bit2_unit sits near the limit again (0.50 to
       0.52 LSB on the schematic).
     - own row dnl_met (0.5 LSB)
   * - **Sizing, tables and flow**
     -
     -
     -
     -
   * - DR2, F7
     - At tt the Zin formula without M1's drain load gave 149 Ohm where
       ngspice gives 272 to 383 Ohm. The first-cut Rout2·C2 of 23.3 ns
       against Zin·Cin of 0.87 ns fails the stability rule on paper while
       the loop is damped at rest.
     - blocks sign-off
     - Sizing uses the full Zin expression, but the stability rule's
       closed form misses the loading at nd. Neither is held to ngspice.
     - release1:prediction_test (pending)
   * - DR16
     - Magic's generator clamps MIM sides above 30 um, and netgen compares
       MIM sizes within 1 %.
     - breaks the flow
     - Not held. Sizing allows sides of 2 to 70 um (mim_side), and C_nd
       is 30.31 um a side, drawn with the kit's generator.
     - None. tests/size.test 5.4 fails only past 70 um.
   * - N1
     - A specification that sizing accepts can miss a row at tt. With
       ``i1_ua 55.0`` the margins table predicts 94.8 uA of supply and the
       schematic draws 104.6 uA at tt (``make sim BENCH=supply`` on that
       specification, commit d239a19).
     - degrades margin
     - None yet. The margins table says that its figures are first-cut
       estimates at tt alone. The equation layer predicts at every corner.
     - release1:equation_layer and release1:prediction_test (pending)
   * - K4
     - The table step was 1.84 to 2.15 times faster than one run a length
       over three runs (``make bench-tables`` of cf19494, 8 workers), so
       the target of 2 was met in two. With 33 lengths in one deck a
       table it fell to 1.36 (b065c7c, 3 workers).
     - degrades the CI budget
     - Decks hold at most 11 lengths, which gave 2.58 in one run
       (ecf0e57, 3 workers). A single run decides little, so the case
       stays open until more runs agree.
     - ``make bench-tables`` and the step's time, printed by CI
   * - F8
     - The linearity bench takes 182 to 233 s a corner extracted with wire
       resistance and KLU (813 transistors against 181 instances, four
       8 us transients). The decks of the sign-off of 5d077b2 were run
       again two at a time on a shared machine.
     - degrades the CI budget
     - None. The pulses stay 1 us apart for the output to settle. CI of a
       clean clone of 02e0bd2 took 608 s on 8 cores and 1907 s on 2.
     - No test.
   * - **Sign-off faults**
     -
     -
     -
     -
   * - D2, D5, draw:cref_half
     - Single faults drawn on the schematic pass every row. They are a
       short of xrc_r1, r3 or r4 (Zin 121 Ohm at ss_hot), xswp4 or xswp1
       at half width (no figure moves more than 0.04 %), and xcref at half
       width (core 4 to 9 % up, idd_active 94.45 uA at ff_cold on the
       schematic of 02e0bd2).
     - test gap
     - None yet.
     - draw:rc_segment_short (seeds 20261222 and 20261224),
       draw:switch_half (20261223 and 20261224) and draw:cref_half
       (20261224), all pending

DR18 to DR22, S2 and S5 concern the sequencer, the gain register, their
co-simulation and the hand-over views, and DR23 to DR27 the slow shaper.
None of these is built (release2: and release3: on the pending list), so
their cases enter this table with their blocks.

2 Closed cases
==============

The closed cases are listed below with the commit that closed each. Their
covering tests and rows pass in the CI run of commit 02e0bd2. V1's rows
device_voltage and device_voltage_forward and W3's wake_error rows
(0.045 % at most) pass in the sign-off run of d69bdc6, and V2's row
device_voltage (1.947 V at most) in that of 82ac685.

======  ===============================================================  ==============
id      what failed                                                      closed by
======  ===============================================================  ==============
DR3     Rc drew 50 uA in power-down through the clamped vg1              c0b3894
DR4     a constant-gm core rose 42 % at ff_hot, the supply to 103 uA     before 7705634
DR6     ``.lib ss`` alone gave res_high_po 325 instead of 370 Ohm/sq     f194da8
DR7     a short on a diode or dummy unit changed no net                  d045937
DR8     table capacitances left out the overlaps                         da555ff
DR9     at 4800 fC the input dipped and a small sink left saturation     5d604e1
DR10    a 2 um by 1 um mirror unit gave a code-16 spread of 2.05 %       2ad3501
DR11    one table run a device, corner, L and VSB made 440 runs          da555ff
DR17    the full wakeup bench took about 78 s a corner on the schematic  2ad3501
F1      bias ratios across unequal fingers were up to 14 % off           before 7705634
F2      minimum gate switches lost 14 % of a 160 fC charge at ss_hot     5d604e1
F3      the bias core woke into a relaxation oscillation at ff_hot       5d077b2
F4      power-down clamps fought the core's own devices                  c0b3894
F5      MB1 and MBL from two branches left 0.3 uA of rest current        before 7705634
F6, M4  the mirror's rest current was 0.47 uA at mean less 4 sigma       2ad3501
F10     the gain bench grew to 7.2 GB a run with wire resistance         5d077b2
F11     the trapezoidal rule read the startup supply up to 8 % off       5d077b2
K1      linear interpolation read the drain current up to 89 % off       da555ff
K2      body steps of 0.3 V read the nfet's id 2.1 % low                 da555ff
K3      between grid lengths the lookup read the pfet's id 6.6 % high    b065c7c
K5      ngspice refused a save of 1078 names and the table step passed   fe3a2d2
M5      the code-63 supply is highest at ff_cold, not at ff_hot          21946ee
S4      the gain was checked only with out at 0.9 V                      d045937
D1      xmg2_2 at half width passed every binding row                    77aaa01
D3      xnbn5 shorted was taken for a survivor, and idd_pd catches it    c70b7fd
T2      no bench started the bias core from a supply ramp                5d077b2
T3      wire resistance was not extracted                                5d077b2
T4      a fresh clone gave a silent wrong Zin without ngbehavior=hsa     5d077b2
T5      ``orcalu header`` read other kit files than signoff's decks      5d077b2
W1      the output's rest current swamped a measured charge integral     2ad3501
W2      the first pulse of a train read apart from the later ones        2ad3501
N2      ``make`` accepted the kit nokit in the limits file               d239a19
N3      ``orcalu header`` refused a crossing of ``make crossings``       d239a19
N4      the header read the fixed-width resistor names a second time     d239a19
N5      a tabled transistor with other fingers than the tables' passed   d239a19
N6      ``make sim`` let signoff take every core                         d239a19
N7      an unknown device or corner in the lookup asked for make tables  5ab30cf
V1      pd edges took xsup2 to 2.83 V and forward-biased su1 0.94 V      d69bdc6
W3      the pulse at ready read 1.568 % low at ss_hot, code 63           d69bdc6
V2      the wake from power-down took xmp2 to 1.981 V, vg1 below vss     82ac685
======  ===============================================================  ==============
