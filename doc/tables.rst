=====================================
Device tables and lookup of Orcalu
=====================================

1 Design
========

ngspice sweeps one 2 um finger of nfet_01v8 and pfet_01v8 over gate,
drain and body voltage at every length of the grid and at each of the five
corners of signoff/preamp.limits.toml. Small runs at each corner give the
sheet and head resistance of res_high_po and the area and fringe
capacitance of cap_mim_m3_1. ``make tables`` (``orcalu tables``) writes them to
build/tables/DEVICE/CORNER.tsv, and ``make`` and ``make test`` rebuild them
when a table is missing or older than lib/orcalu/grid.tcl, the sweep code,
the limits file or the kit's model files.

Each deck covers one device, one corner and a group of lengths, with an
instance for every length and body voltage on one gate and one drain
source. The lengths are split into groups of at most 11 lengths, and into
more groups where needed for every worker of the job pool to get at least
three runs. A worker runs ngspice and then
``orcalu rows``, which checks every row of the sweep against the grid and
writes each instance's rows, so the parent only joins the blocks in grid
order. A run that fails, writes no sweep or leaves a row short stops the
step with the run folder, which names the device and corner, and the
earlier tables stay untouched.

The tables and the lookup are built and held by tests/tables.test and
tests/lookup.test, but no block reads them yet. Until the equation layer is
added, the first-cut sizing of blocks/preamp/size.tcl works from its own
device constants, read off operating points at tt, and nothing under
blocks/ calls the lookup.

2 Grid
======

The grid is set in lib/orcalu/grid.tcl. It is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - axis
     - values
   * - finger width
     - 2 um
   * - L
     - 0.15, 0.155, 0.16, 0.165, 0.175, 0.18, 0.185, 0.19, 0.195, 0.2,
       0.205, 0.215, 0.225, 0.24, 0.245, 0.25, 0.265, 0.285, 0.315, 0.355,
       0.405, 0.475, 0.495, 0.5, 0.515, 0.55, 0.635, 0.79, 1, 1.35, 2, 3
       and 4 um (33 values)
   * - VGS
     - 0 to 1.8 V in 25 mV steps (73 values)
   * - VDS
     - 0.05 to 0.6 V in 50 mV steps, then 0.7 to 1.8 V in 0.1 V steps (24
       values)
   * - VSB
     - 0 to 0.9 V in 0.15 V steps (7 values)
   * - res_high_po
     - widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, lengths 5 and 25 um
   * - cap_mim_m3_1
     - 10 by 10, 20 by 20 and 10 by 30 um

The body is stepped twice as finely as the plan's first grid, because 0.3 V
steps left the drain current read between two body voltages up to 2.5 %
off a direct operating point in moderate inversion. The drain steps by
0.1 V above 0.6 V, where the curves are smooth. A 50 mV gate step above
1 V was tried and dropped, because it left the pfet's drain current at
ss_cold 3 % off. The gate and drain of each deck follow index sources
through a piecewise-linear behavioural source, so one nested DC sweep
holds both steps.

The kit's fet models are binned in length, with bin edges at 0.18, 0.25,
0.5, 1, 2 and 4 um for a 2 um finger, and the operating point steps at
each edge. The largest step over the six bias points of section 5.1 and the
five corners, between a finger 0.1 nm below the edge and one on it, is
given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - edge (um)
     - id
     - gm
     - gds
   * - 0.18
     - 55 %
     - 56 %
     - 94 %
   * - 0.25
     - 20 %
     - 20 %
     - 38 %
   * - 0.5
     - 3.3 %
     - 2.8 %
     - 44 %
   * - 1
     - 0.4 %
     - 0.3 %
     - 2.2 %
   * - 2
     - 0.4 %
     - 0.3 %
     - 1.0 %
   * - 4
     - 0.1 %
     - 0.1 %
     - 0.5 %

The largest steps at 0.18 and 0.25 um are those of the pfet in weak
inversion at ff_cold. Each edge at 0.18, 0.25 and 0.5 um is held together
with the drawn length 5 nm below it, so no interpolation between two
lengths on the 5 nm grid spans a step. A length off that grid between the
two (0.179 um) is read across the step and can be off by as much. The
steps at 1, 2 and 4 um are interpolated across within the bounds of
section 5. The other lengths were placed by the study of section 5.1 and
are densest below 0.3 um, where the threshold moves fastest with length.

3 Table format
==============

A table starts with comment lines naming the device, the corner and its
conditions, the model files, the finger width and the four axes, followed
by one header line and one row per grid point in the order L, VSB, VDS,
VGS. The columns are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - column
     - unit
     - content
   * - l, vsb, vds, vgs
     - um, V
     - the grid point; the pfet's voltages are magnitudes
   * - id, gm, gds, gmbs
     - A, S
     - from the operating point; the pfet's id is a magnitude
   * - vth, vdsat
     - V
     - magnitudes
   * - cgg
     - F
     - cgg + cgso + cgdo + cgbo
   * - cgs
     - F
     - -cgs + cgso
   * - cgd
     - F
     - -cgd + cgdo
   * - cdd
     - F
     - cdd + cgdo + capbd

The passive tables hold the sheet resistance per square of drawn width and
the head resistance for each width, and the area capacitance, the fringe
capacitance per um of perimeter and a constant for the MIM capacitor.

4 Lookup
========

The lookup follows the gm/ID starter kit. A quantity (a column name such as
ID, GM, CGG, VGS or W, or a ratio such as ID_W, GM_ID, GDS_ID or GM_CGG)
is returned at a given L, VDS and VSB, keyed by VGS, GM_ID or ID_W, for
example::

    orcalu::lookup nfet_01v8 tt ID_W GM_ID 15 L 0.5 VDS 0.6

A GM_ID key is met on the falling side of the curve's peak. Currents,
conductances and capacitances are interpolated linearly in their
logarithm, and the length axis in log L. VGS, VTH, VDSAT, W and GM_ID are
interpolated linearly. A point outside the grid, a key that a needed curve
does not reach, a missing table, a garbled row and a header that names
another device or corner are errors that name the file and the point.
A device that the grid does not sweep (``nfet``) or a corner that the
limits file does not name is refused as unknown, and the known devices or
corners are listed. Only a known device and corner whose table is missing
ask for ``make tables``.

5 Accuracy
==========

The table below gives the error of the lookup at the points of
tests/tables.test against a direct operating point of the same finger,
and of Cgg against the gate current of an AC run at 1 MHz. The figures are
from ``make bench-tables`` on commit b065c7c with 3 workers. Id and gm
must be within 1 % on the grid and 2 % between grid points, gds within
10 % and Cgg within 10 %.

.. list-table::
   :header-rows: 1
   :widths: 12 10 34 11 11 11 11

   * - device
     - corner
     - point (um, V)
     - id
     - gm
     - gds
     - Cgg
   * - nfet
     - tt
     - L 0.15, VGS 0.8, VDS 0.9, VSB 0
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - +0.53 %
   * - nfet
     - tt
     - L 0.5, VGS 0.9125, VDS 0.625, VSB 0.525
     - -0.59 %
     - -0.57 %
     - +0.01 %
     - +0.41 %
   * - nfet
     - tt
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - -0.83 %
     - -0.73 %
     - -0.38 %
     - +0.48 %
   * - pfet
     - tt
     - L 0.5, VGS 0.9, VDS 0.9, VSB 0
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - +0.03 %
   * - pfet
     - tt
     - L 1, VGS 0.9125, VDS 0.625, VSB 0.525
     - +0.02 %
     - +0.35 %
     - +0.17 %
     - +0.07 %
   * - pfet
     - tt
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - +1.02 %
     - +1.22 %
     - +0.22 %
     - +0.12 %
   * - nfet
     - tt
     - L 0.5, VGS 1.2125, VDS 0.95, VSB 0.225
     - -0.05 %
     - -0.04 %
     - +0.40 %
     - +1.11 %
   * - pfet
     - tt
     - L 1, VGS 1.2125, VDS 0.95, VSB 0.225
     - -0.60 %
     - -0.60 %
     - -0.24 %
     - +0.18 %
   * - nfet
     - tt
     - L 0.21, VGS 0.7, VDS 0.6, VSB 0
     - -0.07 %
     - -0.10 %
     - -0.01 %
     - +0.13 %
   * - pfet
     - tt
     - L 0.21, VGS 0.9125, VDS 0.625, VSB 0.525
     - +0.77 %
     - +0.33 %
     - +1.17 %
     - +0.05 %
   * - nfet
     - tt
     - L 0.29, VGS 0.7, VDS 0.6, VSB 0
     - -0.34 %
     - -0.30 %
     - -0.35 %
     - +0.16 %
   * - pfet
     - tt
     - L 0.29, VGS 0.9125, VDS 0.625, VSB 0.525
     - +0.88 %
     - +0.86 %
     - +0.79 %
     - +0.03 %
   * - nfet
     - ss_cold
     - L 0.15, VGS 0.8, VDS 0.9, VSB 0
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - +0.28 %
   * - nfet
     - ss_cold
     - L 0.5, VGS 0.9125, VDS 0.625, VSB 0.525
     - -1.01 %
     - -1.18 %
     - -0.51 %
     - +0.31 %
   * - nfet
     - ss_cold
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - -1.33 %
     - -1.46 %
     - -1.03 %
     - +0.34 %
   * - pfet
     - ss_cold
     - L 0.5, VGS 0.9, VDS 0.9, VSB 0
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - 0.00 %
   * - pfet
     - ss_cold
     - L 1, VGS 0.9125, VDS 0.625, VSB 0.525
     - -0.74 %
     - -0.36 %
     - -0.52 %
     - +0.31 %
   * - pfet
     - ss_cold
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - +0.61 %
     - +0.96 %
     - -0.17 %
     - +0.37 %
   * - nfet
     - ss_cold
     - L 0.5, VGS 1.2125, VDS 0.95, VSB 0.225
     - -0.08 %
     - -0.05 %
     - +0.31 %
     - +1.30 %
   * - pfet
     - ss_cold
     - L 1, VGS 1.2125, VDS 0.95, VSB 0.225
     - -1.22 %
     - -1.91 %
     - -0.77 %
     - -0.08 %
   * - nfet
     - ss_cold
     - L 0.21, VGS 0.7, VDS 0.6, VSB 0
     - -0.04 %
     - -0.04 %
     - -0.05 %
     - +0.03 %
   * - pfet
     - ss_cold
     - L 0.21, VGS 0.9125, VDS 0.625, VSB 0.525
     - +0.98 %
     - +1.04 %
     - +1.48 %
     - +0.16 %
   * - nfet
     - ss_cold
     - L 0.29, VGS 0.7, VDS 0.6, VSB 0
     - -0.36 %
     - -0.33 %
     - -0.37 %
     - +0.05 %
   * - pfet
     - ss_cold
     - L 0.29, VGS 0.9125, VDS 0.625, VSB 0.525
     - +0.77 %
     - +0.93 %
     - +0.87 %
     - +0.27 %

The points at 0.42, 0.21 and 0.29 um lie between two lengths of the grid.
The ones at 0.21 and 0.29 um were placed where the study of section 5.1
found the earlier grid of 11 lengths furthest off at tt and ss_cold. On
that grid the lookup read the pfet's id 28.9 % high at 0.21 um and 10.9 %
high at 0.29 um, the nfet's 6.6 % low at 0.29 um and the pfet's 5.9 % high
at 0.42 um, all at tt. At the nfet point of 2 um by 0.15 um, 0.8 V and
0.9 V at tt the table gives Cgg = 2.43 fF and the AC run 2.42 fF, where the
operating point's own cgg is 1.45 fF.

The passive tables are held by tests/tables.test against the kit's
parameter files at each corner: the res_high_po sheet resistance at
5.73 um within 1 % of the kit's value with its temperature coefficients,
and the MIM area capacitance within 2 % of the kit's. The head resistance
at tt (72.76 Ohm) and the MIM fringe at ss_cold (0.273 fF/um) agree
within 0.5 % with the values worked out from the kit's subcircuits.

5.1 Lengths
-----------

The lengths of the grid were placed by a study, the study run of this
change, whose scripts are kept outside the repository. Direct operating
points of one 2 um finger were taken through ``orcalu::tables::probe`` at
213 lengths (every 5 nm from 0.15 to 1 um, every 50 nm from 1 to 2 um and
every 0.1 um from 2 to 4 um, with 1.995 and 3.995 um below the bin edges).
Each length was run at the six bias points below and at the five corners,
12780 points in all. The points and their range of gm/ID over the
lengths and corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 24 24 21 21

   * - point
     - nfet VGS, VDS, VSB (V)
     - pfet VGS, VDS, VSB (V)
     - nfet gm/ID (1/V)
     - pfet gm/ID (1/V)
   * - m1
     - 0.7, 0.6, 0
     - 1.0, 0.6, 0
     - 9.2 to 25.6
     - 3.5 to 21.8
   * - m2
     - 0.9, 0.3, 0.3
     - 1.2, 0.3, 0.3
     - 5.0 to 17.8
     - 2.4 to 21.1
   * - s1
     - 1.3, 0.9, 0
     - 1.5, 0.9, 0
     - 2.0 to 2.8
     - 1.5 to 5.0
   * - s2
     - 1.1, 1.5, 0.6
     - 1.4, 1.5, 0.6
     - 3.5 to 7.3
     - 1.8 to 11.3
   * - s3
     - 1.6, 0.2, 0.15
     - 1.7, 0.2, 0.15
     - 0.9 to 1.3
     - 0.8 to 2.2
   * - test
     - 0.9125, 0.625, 0.525
     - 0.9125, 0.625, 0.525
     - 6.1 to 18.7
     - 5.2 to 27.9

The first five points lie on the voltage grid, where a table holds the
direct values at each of its lengths, so the error of a candidate grid
between two of its lengths follows from the direct points alone. The test
point of tests/tables.test lies between grid voltages, and its table values
at each length were read from tables of its grid cell swept at all 213
lengths. The grid with the fewest lengths that holds id and gm within 2 %
and gds within 10 % at every study length and corner was found by a
shortest-path search over the 213 lengths, with 1 and 2 um required and,
among grids of equal size, the one with the most margin kept. It has 33
lengths. The five points on the voltage grid alone would need 24. The test
point needs the other nine, because the lookup reads it between grid
voltages with up to 1.5 % of error of its own (nfet gm at ss_cold), which
leaves less room for the length axis.

The tables of ``make tables`` on commit b065c7c were then read at all
12780 points against the direct ones. The largest errors at each corner,
for those tables and for the tables of 11 lengths of commit 02e0bd2, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - id, 11 lengths
     - gm, 11 lengths
     - gds, 11 lengths
     - id, 33 lengths
     - gm, 33 lengths
     - gds, 33 lengths
   * - tt
     - +28.9 %
     - +23.4 %
     - +69.3 %
     - +1.49 %
     - +1.77 %
     - +6.62 %
   * - ss_cold
     - +17.8 %
     - +18.8 %
     - +39.7 %
     - -1.76 %
     - -1.75 %
     - +6.19 %
   * - ss_hot
     - +11.3 %
     - +9.2 %
     - -30.8 %
     - +1.38 %
     - +1.38 %
     - +5.61 %
   * - ff_cold
     - +93.9 %
     - +96.1 %
     - +198.8 %
     - +1.85 %
     - +1.84 %
     - +8.97 %
   * - ff_hot
     - +22.5 %
     - +10.0 %
     - +60.4 %
     - +1.50 %
     - +1.31 %
     - -7.59 %

On 11 lengths the largest errors were those of the pfet at the test point
near 0.21 um, where it is in weak inversion and its threshold rises by
about 0.2 V from 0.15 to 0.25 um, and those of lengths just below a bin
edge. On 33 lengths the largest id and gm errors are at the pfet's test
point and the largest gds errors between 0.5 and 1.35 um. Between 1 and
4 um the study took a length every 50 nm or 0.1 um, where the error
changes smoothly with length, so there the bounds are shown at the study
lengths and not at every length of the 5 nm grid. Cgg was within 3.5 % of
the AC run at every study point.

6 Cost
======

``make bench-tables`` runs the table step as ``make tables`` does and then
the per-length arrangement of the gm/ID starter kit's sweep scripts (one
run for each device, corner and length, with a nested sweep at each body
voltage) on the plain grid of 25 mV and 50 mV steps. The runs on the grid
of 11 lengths (commit 02e0bd2), on the grid of 33 lengths in one deck a
table (commit b065c7c) and on the same grid in decks of at most 11 lengths
(commit ecf0e57), all with 3 workers, are given below.

.. list-table::
   :header-rows: 1
   :widths: 9 12 15 15 12 17 10 10

   * - lengths
     - commit
     - table step wall, CPU
     - reference wall, CPU
     - runs
     - grid points
     - wall ratio
     - CPU ratio
   * - 11
     - 02e0bd2
     - 14.7 s, 37.5 s
     - 29.7 s, 86.9 s
     - 15 and 110
     - 1349040 and 2023560
     - 2.02
     - 2.32
   * - 33
     - b065c7c
     - 66.5 s, 166.8 s
     - 90.2 s, 264.7 s
     - 15 and 330
     - 4047120 and 6070680
     - 1.36
     - 1.59
   * - 33
     - ecf0e57
     - 37.0 s, 109.0 s
     - 95.4 s, 280.4 s
     - 35 and 330
     - 4047120 and 6070680
     - 2.58
     - 2.57

With 3 workers the first grouping swept each device and corner of the grid
of 33 lengths in one deck of 231 fingers, and such a deck costs more per
finger: 5.1 s of CPU a length against 3.4 s on the grid of 11. The step
then took 4.5 times the wall time of the grid of 11 and missed the target
of a table step at least twice as fast as the reference. A deck now holds
at most 11 lengths, so each table is three decks, and the step takes 2.5
times the wall time and 2.9 times the CPU time of the grid of 11, 2.58
times faster than the reference.

The table step includes the five passive runs, which the reference leaves
out. At the 4047120 points the two arrangements share, one value differs,
by 4.1e-5 of itself, and their errors at the test points agree within
0.4 % (gds). Earlier runs with 8 workers (commit cf19494) showed the
machine's own timing moving by a third between runs of the same day, so a
single run decides little.

On the plain grid the ratio was 1.30 in wall time and 1.56 in CPU time,
in a run made before commit da555ff while the drain step was 50 mV
throughout. A sweep then cost about the same per finger in both
arrangements, about 0.065 s of CPU for 2628 points, so the table step
saved only the model loads of 0.43 s each. The coarser drain step, copying
the workers' row files without reading them in the parent and three runs
a worker brought the ratio to about 2 on the grid of 11 lengths.
