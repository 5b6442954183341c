=====================================
Device tables and lookup of Orcalu
=====================================

1 Design
========

The sizing core reads its devices from tables. ngspice sweeps one 2 um
finger of nfet_01v8 and pfet_01v8 over gate, drain and body voltage at
every length of the grid and at each of the five corners of
signoff/preamp.limits.toml. Small runs at each corner give the sheet and
head resistance of res_high_po and the area and fringe capacitance of
cap_mim_m3_1. ``make tables`` (``orcalu tables``) writes them to
build/tables/DEVICE/CORNER.tsv, and ``make`` and ``make test`` rebuild them
when a table is missing or older than lib/orcalu/grid.tcl, the sweep code,
the limits file or the kit's model files.

Each deck covers one device, one corner and a group of lengths, with an
instance for every length and body voltage on one gate and one drain
source. The lengths are split into groups so that every worker of the job
pool gets at least three runs. A worker runs ngspice and then
``orcalu rows``, which checks every row of the sweep against the grid and
writes each instance's rows, so the parent only joins the blocks in grid
order. A run that fails, writes no sweep or leaves a row short stops the
step with the run folder, which names the device and corner, and the
earlier tables stay untouched.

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
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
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

5 Accuracy
==========

The table below gives the error of the lookup at the points of
tests/tables.test against a direct operating point of the same finger,
and of Cgg against the gate current of an AC run at 1 MHz. The figures are
from ``make bench-tables`` on commit cf19494 with 8 workers. Id and gm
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
     - L 0.5, VGS 1.2125, VDS 0.95, VSB 0.225
     - -0.05 %
     - -0.04 %
     - +0.40 %
     - +1.11 %
   * - nfet
     - tt
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - -2.27 %
     - -1.52 %
     - -2.55 %
     - +0.59 %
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
     - L 1, VGS 1.2125, VDS 0.95, VSB 0.225
     - -0.60 %
     - -0.60 %
     - -0.24 %
     - +0.18 %
   * - pfet
     - tt
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - +5.90 %
     - +6.23 %
     - +0.47 %
     - +0.81 %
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
     - L 0.5, VGS 1.2125, VDS 0.95, VSB 0.225
     - -0.08 %
     - -0.05 %
     - +0.31 %
     - +1.30 %
   * - nfet
     - ss_cold
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - -2.42 %
     - -2.24 %
     - -2.57 %
     - +0.45 %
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
     - L 1, VGS 1.2125, VDS 0.95, VSB 0.225
     - -1.22 %
     - -1.91 %
     - -0.77 %
     - -0.08 %
   * - pfet
     - ss_cold
     - L 0.42, VGS 0.9125, VDS 0.625, VSB 0.525
     - +6.34 %
     - +6.57 %
     - +15.63 %
     - +1.33 %

Between two lengths of the grid the lookup misses the 2 % bound, by up to
6.6 % for the pfet. These four cases stand in tests/misses, and sizing must
take its lengths from the grid until the length axis is denser. At the
nfet point of 2 um by 0.15 um, 0.8 V and 0.9 V at tt the table gives
Cgg = 2.43 fF and the AC run 2.42 fF, where the operating point's own cgg
is 1.45 fF.

The passive tables are held by tests/tables.test against the kit's
parameter files at each corner: the res_high_po sheet resistance at
5.73 um within 1 % of the kit's value with its temperature coefficients,
and the MIM area capacitance within 2 % of the kit's. The head resistance
at tt (72.76 Ohm) and the MIM fringe at ss_cold (0.273 fF/um) agree with a
hand calculation from the kit's subcircuits within 0.5 %.

6 Cost
======

``make bench-tables`` runs the table step as ``make tables`` does and then
the per-length arrangement of the gm/ID starter kit's sweep scripts (one
run for each device, corner and length, with a nested sweep at each body
voltage) on the plain grid of 25 mV and 50 mV steps. The runs of commit
cf19494 with 8 workers and of commit fe3a2d2 with 2 workers (whose decks
are the same at 2 workers) are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 16 13 13

   * - workers
     - table step wall, CPU
     - reference wall, CPU
     - runs
     - grid points
     - wall ratio
     - CPU ratio
   * - 8
     - 9.8 s, 70.3 s
     - 21.1 s, 161.0 s
     - 35 and 110
     - 1349040 and 2023560
     - 2.15
     - 2.29
   * - 8
     - 9.9 s, 69.9 s
     - 20.7 s, 156.8 s
     - 35 and 110
     - 1349040 and 2023560
     - 2.09
     - 2.24
   * - 8
     - 12.4 s, 90.5 s
     - 22.8 s, 173.5 s
     - 35 and 110
     - 1349040 and 2023560
     - 1.84
     - 1.92
   * - 2
     - 35.1 s, 67.1 s
     - 66.3 s, 131.2 s
     - 15 and 110
     - 1349040 and 2023560
     - 1.89
     - 1.96

The table step includes the five passive runs, which the reference leaves
out. The target of a table step at least twice as fast as the reference
was met in two of the three runs with 8 workers and missed in the third
and with 2 workers. The machine's own timing moved by a third between
runs (the same table step took 57.7 to 94.0 s of CPU in runs of the same
day), so a single run decides little. At the 1349040 points the two
arrangements share, one value differs, by 6.7e-5 of itself, and their
errors at the test points agree within 0.4 % (gds).

On the plain grid the ratio was 1.30 in wall time and 1.56 in CPU time,
in a run made before commit da555ff while the drain step was 50 mV
throughout. A sweep costs about the same per finger in both arrangements,
about 0.065 s of CPU for 2628 points, so the table step saves only the
model loads of 0.43 s each.
The coarser drain step, copying the workers' row files without reading
them in the parent and three runs a worker brought the ratio to about 2.
