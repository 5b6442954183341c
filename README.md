# Orcalu

Orcalu is a Tcl sizing tool for the SKY130 1.8 V devices nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po. It turns a front-end specification into sized,
simulated and laid-out blocks for photodetector readout in power-pulsed
calorimeters. Its first block is a current-mode charge preamplifier with a
regulated-cascode input and a 6-bit binary current mirror.

## 1 Set-up

Two commands cover the project:

    make        sizes the preamplifier from its default specification, writes its views and draws its layout
    make test   runs the tests

`make` writes everything under build/. The committed views under views/ are
copies of the built ones, refreshed with `make commit-views` after a change
that moves them.

## 2 Requirements

The tools below must be on the PATH, with `PDK_ROOT` pointing at a folder
that holds the sky130A kit.

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the tool itself and its tests (tcltest) |
| ngspice 45 | corner runs of the tests |
| Magic 8.3 | layout generation and extraction |
| netgen | LVS inside `signoff` |
| KLayout | the kit's DRC deck inside `signoff` |
| `signoff` | the machine's tested sign-off command |

`signoff` is the project's sign-off. A block counts as signed off only when
the last line of `signoff run signoff/preamp.toml` reads SIGNOFF PASS. Rows
that are not met yet stand in signoff/pending, which CI prints. The tools the
plan names for later releases (xschem, OpenVAF, Verilator and Icarus) are
also on this machine.

## 3 Repository

The folders follow the flow, one folder a concern.

| path | holds |
|---|---|
| bin/orcalu | the command: `orcalu size`, `views`, `commit`, `layout` and `dcpath`, each with a block name |
| lib/orcalu/ | kit facts and corner headers, readers, netlist writer, job pool, power-down check, layout primitives |
| blocks/preamp/ | specification, sizing, schematic writer, bench templates and layout generator |
| views/preamp/ | the committed schematic and bench decks, generated |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, their own cases, fixtures from elsewhere, and the planted faults |
| doc/ | the design review |
