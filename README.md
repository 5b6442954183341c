# Orcalu

Orcalu is a Tcl sizing tool for the SKY130 1.8 V devices nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po. It turns a front-end specification into sized,
simulated and laid-out blocks for photodetector readout in power-pulsed
calorimeters. Its first block is a current-mode charge preamplifier with a
regulated-cascode input and a 6-bit binary current mirror.

## 1 Requirements

The tools below must be on the PATH, with `PDK_ROOT` naming the folder that
holds the kit that signoff/preamp.limits.toml names. That kit is sky130,
whose models and Magic files are read from `$PDK_ROOT/sky130A/libs.tech`,
and it is the only kit the tool knows. `tclsh bin/orcalu kit` checks the
kit and refuses one that is not on the machine, and `make` runs that check
before anything else.

| tool | used for |
|---|---|
| tclsh 8.6 and its tcltest | the tool itself and its tests |
| ngspice 45 | the device tables and the corner runs of the tests |
| Magic 8.3 | layout generation and extraction |
| netgen | LVS inside `signoff` |
| KLayout | the kit's DRC deck inside `signoff` |
| `signoff` | the machine's tested sign-off command |

`signoff` is the project's sign-off. A block counts as signed off only when
the last line of `signoff run signoff/preamp.toml` reads SIGNOFF PASS. Rows
that are not met yet stand in signoff/pending, which CI prints. CI
(.ci/run) builds the tables, runs `make test`, `make` and `signoff run` on a
fresh clone, and prints each step's wall and CPU time and the CPU-minutes
of the whole run and of `signoff run`, from which its time on a machine
with fewer cores can be read. The tools the
plan names for later releases (xschem, OpenVAF, Verilator and Icarus) are
also on this machine.

## 2 Set-up

Two commands cover the project:

    make        sizes the preamplifier from its default specification, writes its views and draws its layout
    make test   runs the tests

`make` writes everything under build/ and ends with a table of the
predicted figures at tt beside the specification's limits and their margins.
These are first-cut estimates from fixed device constants at tt alone, and
the table says so. They can be off at tt as well (a specification with
`i1_ua 55.0` is predicted at 94.8 uA of supply and draws 104.6 uA at tt in
`make sim BENCH=supply` on its schematic), and only `signoff run` judges
the rows at every corner.
The make targets are listed below.

| target | does |
|---|---|
| `make` | checks the kit, sweeps the device tables, sizes, writes the views and draws the layout |
| `make tables` | the device and passive tables at the five corners under build/tables (section 2.3) |
| `make bench-tables` | a benchmark, not a test: the table step against one ngspice run a device, corner and length |
| `make size` | build/preamp/sizes.tcl, predicted.txt and margins.txt from blocks/preamp/spec.tcl |
| `make views` | the schematic and bench decks under build/preamp/views |
| `make layout` | build/preamp/preamp.gds |
| `make commit-views` | copies the built views over the committed ones under views/preamp |
| `make sim BENCH=zin CORNER=tt` | one bench at one corner on the views built from the current specification (section 2.2) |
| `make startup-slow` | the startup bench with 100 us supply ramps on the extracted layout at the five corners, which sign-off leaves out for its run time |
| `make mc RUNS=200` | the match bench at the five corners and the supply bench at ff_cold for RUNS fixed-seed mismatch samples on the extracted layout, then signoff's tables of them (section 2.4) |
| `make crossings` | every bench of sign-off once at each crossing of signoff/crossings.toml and with 3 pF and 30 pF detectors at the five corners, on the extracted layout, then signoff's tables of them (section 2.4) |
| `make signoff` | `make`, then `signoff run signoff/preamp.toml` |
| `make test` | the tables if they are stale, then every test, with the listed misses of tests/misses printed |
| `make clean` | removes build/ |

The tests run their ngspice jobs in a pool of one worker a core, each in its
own run folder with one thread. `ORCALU_WORKERS=N` caps the pool at N
workers, and `make sim`, `startup-slow`, `mc`, `crossings` and `signoff`
pass it to signoff as `-j N`. Without it signoff takes every core.

The targets of the preamplifier are in blocks/preamp/spec.tcl. Sizing refuses
an unknown or missing key, a key without its value or with an extra word
after it, a value that is not a finite number and a value outside the range
that the generators can draw (the ranges are listed in
blocks/preamp/size.tcl). It also stops, writing no sizes, when a predicted
headroom margin is negative or a predicted figure breaks a row of
signoff/preamp.limits.toml. The number of input units (16) and of bits (6)
are fixed by the drawn mirror, so spec.tcl may only repeat them. The device
tables hold one finger width (2 um), so sizing stops on a transistor drawn
with other fingers, naming the tables' width. Only the switches, the
start-up devices and the logic, which no figure reads from a table, may use
other widths, and size.tcl lists them. A refused
input or a failed step prints one line and exits 1, and `ORCALU_DEBUG=1`
adds the Tcl trace. A command line that names no known command or gives a
command the wrong number of arguments prints one line and exits 2.
`tclsh bin/orcalu help` lists the tool's commands.

The layout is drawn by Magic in build/preamp/layout.new, and its cells,
preamp.gds and layout.log are moved into build/preamp only when the run ends
cleanly. A failed run prints its first error line and keeps its log in
build/preamp/layout.new/layout.log, while the earlier layout stays in place
and is drawn again by the next `make`.

### 2.1 Running a bench by hand

One bench runs at one corner on the committed schematic with

    signoff sim signoff/preamp.toml zin --corner tt --schematic

which prints the bench's figures at each corner and the rows they are held
to. A bench that prints many figures (gain and linearity print over a
hundred) is cut after about thirty with "and N more", and every figure
stands in run.log of the run folder that the last line names
(build/signoff/preamp.sim.gain/spec/gain/tt/run.log for the gain bench at
tt). For a plain ngspice run, `tclsh bin/orcalu header CORNER` prints the
model header of a corner of the specification or a crossing of
signoff/crossings.toml, headed by the .spiceinit lines that ngspice 45
needs to read the kit's models. Without `ngbehavior=hsa` ngspice stops on the models, but with
`ng_nomodcheck` alone it runs on and gives wrong figures without a warning:
the zin bench at tt then prints 64.0 Ohm instead of 69.3 Ohm. The committed
bench decks hold neither models nor the netlist, so both are included after
the deck's title line:

    mkdir -p build/hand && cd build/hand
    tclsh ../../bin/orcalu header tt > tt.spice
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
    { head -1 ../../views/preamp/benches/zin.spice
      echo '.include tt.spice'
      echo '.include ../../views/preamp/preamp.spice'
      tail -n +2 ../../views/preamp/benches/zin.spice; } > zin.sp
    ngspice -b zin.sp

The header reads the files of the kit's library section for the corner's
transistors, with the corner's res and cap files in place of the nominal
ones, and sets the KLU solver, as signoff's decks do. signoff's .spiceinit
prints ten digits where the plain run prints seven. The gain bench run both ways
gave all 64 gains equal to the printed precision at the five corners, and
`make test` repeats the comparison at tt and ss_cold.

The gain, linearity, transfer, startup and wakeup benches print raw
measurements, and their post scripts compute dnl_lsb, the inl figures, the
peaking figures, the start-up error and the wake figures from what the deck
wrote in its run folder,
ngspice's output in run.log among it. After `ngspice -b linearity.sp >
run.log` the same figures come from
`SIGNOFF_DIR=$PWD tclsh ../../bin/orcalu post preamp linearity`.
The linearity bench drives single fingers of MB1, M1 and MF from copies of
their terminal voltages, because an extracted netlist renumbers its devices
and their saturation voltages cannot be read from it.

### 2.2 Benches on a changed specification

`signoff sim` and `signoff run` read the committed views, which only
`make commit-views` rewrites. To try a changed spec.tcl without touching
them, run

    make sim BENCH=gain CORNER=ss_cold

which rebuilds build/preamp/views from the specification and runs the bench
on that schematic and deck, through
`signoff sim ... --schematic -D views=build/preamp/views`.

### 2.3 Device tables

`make tables` sweeps one 2 um finger of nfet_01v8 and pfet_01v8 at every
length, gate, drain and body voltage of lib/orcalu/grid.tcl at the five
corners, and small res_high_po and cap_mim_m3_1 runs at each corner, into
build/tables/DEVICE/CORNER.tsv. With 3 workers it took 37.0 s and 109.0 s
of CPU on the grid of 33 lengths in the `make bench-tables` run of commit
ecf0e57, 2.58 times faster than one run a device, corner and length, where
the earlier grid of 11 lengths took 14.7 s and 37.5 s of CPU (commit
02e0bd2). A table is read through the lookup, in the gm/ID
starter kit's convention:

    tclsh
    % lappend auto_path lib
    % package require orcalu
    % orcalu::lookup nfet_01v8 tt ID_W GM_ID 15 L 0.5 VDS 0.6

The grid, the table format, the interpolation, its accuracy against direct
operating points and the cost of the step are given in Device tables and
lookup of Orcalu. At every length of its length study from 0.15 to 4 um
(every 5 nm up to 1 um, every 50 nm or 0.1 um above) the lookup read id
and gm within 2 % and gds within 10 % of a direct operating point at the
five corners and the study's six bias points (section 5.1 of that
document). Tests tables-5.3, tables-5.8 and tables-5.9 of
tests/tables.test hold these bounds between grid lengths at 0.42, 0.21
and 0.29 um at tt and ss_cold. The models step at the bin edges of 0.18,
0.25 and 0.5 um, so a length off the 5 nm grid just below an edge is read
across the step.

### 2.4 Wake-up, mismatch and crossings

The wakeup bench starts every run awake, sends the block to sleep and
wakes it with the code already set, at codes 16 and 63. 160 fC pulses
follow the wake command from 125 ns every 250 ns to 2.375 us, and one more
run a wake holds a single pulse at 2 us, where ready is taken until the
sequencer exists. A response is the output's charge over the 250 ns from
its pulse's start less the awake operating point's quiescent current,
integrated by ngspice on a capacitor of the bench, and it is held to the
same pulse of a run that stays awake. wake_us is the time from the wake
command to the first pulse of the train from which every later one is
within the wake_error row's 1 %, and wake_error_pct the worst error from
ready on, the single pulse included. The output is not valid between the
wake command and ready, because it then carries a spurious charge that the
next stage must discard. Besides the first wake, the block wakes a second
time after 4 us awake and 1 us asleep, and once after an aborted wake
(asleep again 0.5 us after the wake command). Sign-off runs these two at
code 63 only; `make crossings` runs them at both codes. The
bench also prints the highest V(nd) - vdd of every sleep.

The match bench reads the code-16 and code-63 gains at 100 kHz and the rest
current of the mirror input, which no port carries: with out held at nd's
voltage the code-16 group's units sit where the input units do and carry
their current, up to their own mismatch. Sign-off holds the row
gain_spread over 40 fixed-seed samples of it at tt and mc_mirror_rest over
40 at each corner, and mc_idd_active over 40 samples of the supply bench at
ff_cold. `make mc RUNS=N` runs N samples of both outside sign-off with
`signoff sim`, which prints the least and greatest value and the sigma of
each figure at each corner, and then prints signoff's table of the rows
from build/preamp/mc/match/spec/table.md and supply/spec/table.md. Every
sample's value stands in values.csv beside each table.

`make crossings` runs the benches of sign-off, with the full wakeup bench,
at the corners of signoff/crossings.toml that the specification lacks
(supply, temperature and res and cap crossed otherwise than in the five
corners), and at the five corners with 3 pF and 30 pF detectors, whose
decks `orcalu views-detector` writes. A missed row there is a result, so
the target goes on past signoff's exit, but a run that writes no table
fails it. The target ends by printing signoff's table of each run, which
stands in spec/table.md under build/preamp/crossings/ranges and
detector_3pf and detector_30pf, with every value in values.csv beside it.
`tclsh bin/orcalu header CORNER` takes a crossing's name as well, so a
crossing can be run by hand.

### 2.5 Device voltages

The stress bench holds every transistor to the range in which the kit
gives its 1.8 V devices: VDS and VGS from 0 to 1.95 V and VBS from +0.3 to
-1.95 V (SkyWater PDK documentation, device details, 1.8 V NMOS FET and
1.8 V PMOS FET). It runs two cases at codes 16 and 63, with pd from a
sky130_fd_sc_hd__buf_2 on its own rail at the corner's vdd and driven by
edges of 1 ns, out held at 0.9 V through 20 Ohm and 1 pF and 10 pF on in.
The range holds for pd driven as in this bench. A faster fall of pd, from
a stronger buffer or a sharper input edge, takes xpu5 beyond 1.95 V gate
to drain at ff, because the enable lines en0 to en5 dip below vss as pd
falls. No bench in the repository runs such a drive. In the first case
the bench starts awake, sends the block to sleep at 50 ns, wakes it 1 us
later and runs on for 2 us; in still holds its awake voltage at that
wake. In the second it starts at the power-down operating point, where
in has discharged to vss as after a long sleep, wakes the block at 1 us
and runs on for 2 us.
signoff runs it as the command `tclsh bin/orcalu stress preamp VIEWS` at
each corner, which expands views/preamp/benches/stress.spice over the
netlist under judgement: it saves every terminal net of every nfet and
pfet, and ngspice reduces each device to its largest drain-source,
gate-source, gate-drain and gate-body voltage and the reverse and forward
bias of its junctions. The row device_voltage holds the worst of these but
the forward bias to 1.95 V, and device_voltage_forward the forward bias to
0.3 V. stress.txt in the run folder lists every device's worst under its
name in the schematic and the run that gave it: codeN for the first case
and asleep_codeN for the second. The step is at most 0.5 ns: at 1 ns the
wake dip of su at ff_cold read 14 mV short of the figure at 0.05 ns. That
study was one short extracted wake deck at code 16, run outside the
repository while commit d69bdc6 was made, and no committed command repeats
it. In the sign-off run of commit 82ac685 a corner took about 14 min of
one core. The worst was 1.947 V at ff_cold, xcpa drain to source as y
dips below vss at the wake from the power-down operating point, and
1.946 V in the first case there, xpu5 gate to drain at pd's falling edge;
the worst forward bias was 0.101 V at ss_cold.
`signoff sim` of the first case on the layout of commit b3b99cb read
2.83 V (xsup2, with su1 0.94 V above vdd through the sleep).
The bench has no ideal pd edges.

    signoff sim signoff/preamp.toml stress --corner ff_cold

## 3 Repository

The folders follow the flow, one folder a concern.

| path | holds |
|---|---|
| bin/orcalu | the command: `orcalu size`, `views`, `commit`, `layout` and `dcpath`, each with a block name, `orcalu tables`, `table-files` and `bench-tables`, `orcalu header CORNER`, `orcalu post NAME BENCH`, `orcalu stress NAME VIEWS` for the stress bench, `orcalu views-detector`, `orcalu limit-corners` and `orcalu crossing-corners` for `make crossings`, `orcalu kit` and `orcalu help` |
| lib/orcalu/ | kit facts and corner headers, the table grid, sweep and lookup, readers, netlist writer, job pool, INL, DNL, peaking and wake settling, power-down check, device voltages of the stress bench, layout primitives |
| blocks/preamp/ | specification, sizing, schematic writer, bench templates and layout generator |
| views/preamp/ | the committed schematic and bench decks, generated |
| signoff/ | the sign-off configuration, the locked limits, the pending list and the crossings of `make crossings` |
| tests/ | tcltest files, their own cases, fixtures from elsewhere, and the planted faults |
| doc/ | the design review and the description of the device tables |
