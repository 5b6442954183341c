# =============================================================================
# tables.test   device and passive tables against the kit
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root   [file dirname [file dirname [file normalize [info script]]]]
set limits [file join $root signoff preamp.limits.toml]
set tables [file join $root build tables]
set runs   [file join $root build tests tables]
source [file join $root tests project.tcl]
file delete -force $runs
file mkdir $runs

proc slurp {path} {
    return [orcalu::text $path "$path cannot be read"]
}

proc near {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

proc error_of {value reference} {
    return [format %+.2f%% [expr {100.0 * ($value - $reference) / $reference}]]
}

# A tiny grid that every corner sweeps in a few seconds.
set tiny {lengths {0.15 1} vgs {0 1.8 0.6} vds {0.1 1.7 0.8} vsb {0 0.45}}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

test tables-1.1 {the grid holds 73 gate, 24 drain and 7 body voltages and 33 lengths} -body {
    set grid [orcalu::tables::grid]
    list [llength [orcalu::tables::axis vgs [dict get $grid vgs]]] \
        [llength [orcalu::tables::axis vds [dict get $grid vds]]] \
        [llength [dict get $grid vsb]] [llength [dict get $grid lengths]]
} -result {73 24 7 33}

test tables-1.2 {a sweep whose step does not divide its range fails} -body {
    orcalu::tables::axis vgs {0 1.8 0.07}
} -returnCodes error -result {grid sweep vgs: step 0.07 does not divide 0 to 1.8}

test tables-1.3 {a falling sweep fails} -body {
    orcalu::tables::axis vds {1.8 0.05 0.05}
} -returnCodes error -match glob -result {grid sweep vds must rise*}

test tables-1.4 {a sweep of text fails} -body {
    orcalu::tables::axis vds {0.05 high 0.05}
} -returnCodes error -result {grid sweep vds holds 'high', not a number}

test tables-1.5 {an unknown grid setting fails} -body {
    orcalu::tables::grid {vbs {0 0.3}}
} -returnCodes error -result {unknown grid setting 'vbs'}

test tables-1.6 {an empty list of lengths fails} -body {
    orcalu::tables::grid {lengths {}}
} -returnCodes error -result {grid setting lengths is empty}

test tables-1.7 {a device without a table fails} -body {
    orcalu::tables::grid {devices {nfet_01v8 nfet_g5v0d10v5}}
} -returnCodes error -match glob -result {no table is swept for device 'nfet_g5v0d10v5'*}

test tables-1.8 {lengths are split so that every worker gets three runs} -body {
    set lengths [dict get [orcalu::tables::grid] lengths]
    lmap workers {8 16 1000} {
        lmap group [orcalu::tables::groups $lengths 10 $workers] {llength $group}
    }
} -result [list {11 11 11} {7 7 7 6 6} [lrepeat 33 1]]

test tables-1.8.1 {a deck holds at most 11 lengths, however few the workers} -body {
    set lengths [dict get [orcalu::tables::grid] lengths]
    lmap workers {1 2} {
        lmap group [orcalu::tables::groups $lengths 10 $workers] {llength $group}
    }
} -result {{11 11 11} {11 11 11}}

test tables-1.8.2 {12 lengths on one worker make two decks, 11 make one} -body {
    list [llength [orcalu::tables::groups [lrepeat 12 1] 10 1]] \
        [llength [orcalu::tables::groups [lrepeat 11 1] 10 1]]
} -result {2 1}

test tables-1.9 {groups keep every length once and in order} -body {
    set lengths [dict get [orcalu::tables::grid] lengths]
    expr {[concat {*}[orcalu::tables::groups $lengths 10 16]] eq $lengths}
} -result 1

test tables-1.10 {the step writes a table for every device and corner} -body {
    set files [orcalu::tables::files]
    list [llength $files] [lindex $files 0] [lindex $files end]
} -result {20 build/tables/nfet_01v8/tt.tsv build/tables/cap_mim_m3_1/ff_hot.tsv}

test tables-1.11 {a sweep of segments steps finely, then coarsely} -body {
    orcalu::tables::axis vds {{0.05 0.2 0.05} {0.3 0.5 0.1}}
} -result {0.05 0.1 0.15 0.2 0.3 0.4 0.5}

test tables-1.12 {segments that overlap fail} -body {
    orcalu::tables::axis vds {{0.05 0.6 0.05} {0.6 1.8 0.1}}
} -returnCodes error -match glob -result {grid sweep vds must rise from one segment to the next*}

test tables-1.13 {a segment of two numbers fails} -body {
    orcalu::tables::axis vds {{0.05 0.6 0.05} {0.7 1.8}}
} -returnCodes error -result {grid sweep vds must be start, stop and step, got '0.7 1.8'}

test tables-1.14 {the drain follows an index through the segment ends, negated for the pfet} -body {
    lindex [orcalu::tables::index_sources pfet_01v8 {vgs {0 1.8 0.6} vds {{0.05 0.6 0.05} {0.7 1.8 0.1}}}] 0
} -result {{vi i 0 dc 0} {bg g 0 v = pwl(v(i), 0, 0, 3, -1.8)} {vj j 0 dc 0} {bd d 0 v = pwl(v(j), 0, -0.05, 11, -0.6, 12, -0.7, 23, -1.8)}}

test tables-1.15 {an axis of one value gets a map of two points and a sweep of one} -body {
    orcalu::tables::index_sources nfet_01v8 {vgs {0.8 0.8 0.1} vds {0.05 1.8 0.05}}
} -result {{{vi i 0 dc 0} {bg g 0 v = pwl(v(i), 0, 0.8, 1, 0.8)} {vj j 0 dc 0} {bd d 0 v = pwl(v(j), 0, 0.05, 35, 1.8)}} {dc vi 0 0 1 vj 0 35 1}}

test tables-1.16 {the reference refuses a sweep of segments} -body {
    orcalu::tables::sweep_command nfet_01v8 {vgs {0 1.8 0.025} vds {{0.05 0.6 0.05} {0.7 1.8 0.1}}}
} -returnCodes error -match glob -result {the reference sweeps vds in one step*}

test tables-1.17 {lengths written over several lines come back as one line} -body {
    dict get [orcalu::tables::grid [list lengths "0.15 0.18\n        0.25   1\n"]] lengths
} -result {0.15 0.18 0.25 1}

# -----------------------------------------------------------------------------
# Sweep output
# -----------------------------------------------------------------------------

# A wrdata file of two instances on a grid of two gate and two drain
# voltages, each value made from its place so a row can be told apart.
proc sweep_file {name {edit {set lines}}} {
    set instances {{l0v0 0.15 0 b0} {l0v1 0.15 0.45 b1}}
    set names v-sweep
    lappend names vgs_read vds_read
    foreach instance $instances {
        foreach {quantity formula} $orcalu::tables::formulas {
            lappend names ${quantity}_[lindex $instance 0]
        }
    }
    set lines [list " [join $names {  }]"]
    set point 0
    foreach drain {0.1 0.9} {
        foreach gate {0 0.6} {
            set row [list [format %.4e $gate] [format %.4e $gate] [format %.4e $drain]]
            foreach instance {1 2} {
                foreach column {1 2 3 4 5 6 7 8 9 10} {
                    lappend row [format %.4e [expr {$instance * 100 + $column + $point / 10.0}]]
                }
            }
            lappend lines " [join $row {  }]"
            incr point
        }
    }
    set lines [apply [list lines $edit] $lines]
    set path [file join $::runs $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $path $instances [dict create vgs_values {0 0.6} vds_values {0.1 0.9}]]
}

test tables-2.1 {a sweep gives each instance its rows in drain and gate order} -body {
    lassign [sweep_file good] path instances grid
    set rows [orcalu::tables::read_sweep $path $instances $grid]
    list [dict keys $rows] [llength [dict get $rows {0.15 0.45}]] [lindex [dict get $rows {0.15 0.45}] 2]
} -result [list {{0.15 0} {0.15 0.45}} 4 [join {0.15 0.45 0.9 0 2.0120e+02 2.0220e+02 2.0320e+02 2.0420e+02
    2.0520e+02 2.0620e+02 2.0720e+02 2.0820e+02 2.0920e+02 2.1020e+02} \t]]

test tables-2.2 {a sweep one row short fails with both counts} -body {
    lassign [sweep_file short {lrange $lines 0 end-1}] path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs short.txt] holds 3 points where the grid has 4"

test tables-2.3 {an empty sweep fails} -body {
    lassign [sweep_file empty {list}] path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs empty.txt]: columns are not the expected vectors"

test tables-2.4 {a missing sweep fails} -body {
    lassign [sweep_file gone] path instances grid
    file delete $path
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs gone.txt] is missing"

test tables-2.5 {a word in a row fails with its line} -body {
    lassign [sweep_file word {lreplace $lines 2 2 [string map {2.0110e+02 nan} [lindex $lines 2]]}] \
        path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs word.txt]:3: not a row of 23 numbers"

test tables-2.6 {a row without its last value fails with its line} -body {
    lassign [sweep_file cut {lreplace $lines 4 4 [lrange [lindex $lines 4] 0 end-1]}] path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs cut.txt]:5: not a row of 23 numbers"

test tables-2.7 {rows out of gate order fail} -body {
    lassign [sweep_file swapped {lreplace $lines 1 2 [lindex $lines 2] [lindex $lines 1]}] \
        path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -match glob -result "[file join $runs swapped.txt]:2: gate 6.0000e-01 V and drain*where the grid has 0 V and 0.1 V"

test tables-2.9 {a sweep that repeats one point fails and names the instance} -body {
    lassign [sweep_file flat {
        set header [lindex $lines 0]
        set last [lindex $lines end]
        list $header [lreplace [lindex $lines 1] 3 12 {*}[lrange $last 3 12]] \
            [lreplace [lindex $lines 2] 3 12 {*}[lrange $last 3 12]] [lindex $lines 3] $last
    }] path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs flat.txt]: the drain current of l0v0 does not rise along\
    the gate sweep at drain 0.1 V (1.0130e+02 to 1.0130e+02 A)"

test tables-2.10 {a gate value 2 uV off the grid fails and one 0.5 uV off passes} -body {
    set off {}
    foreach {name value} {far 2.0000e-06 near 5.0000e-07} {
        lassign [sweep_file $name "lreplace \$lines 1 1 \[lreplace \[lindex \$lines 1\] 1 1 $value\]"] \
            path instances grid
        if {[catch {orcalu::tables::read_sweep $path $instances $grid} message]} {
            lappend off [regexp {:2: gate 2.0000e-06 V and drain} $message]
        } else {
            lappend off 0
        }
    }
    set off
} -result {1 0}

test tables-2.8 {a sweep of other vectors fails} -body {
    lassign [sweep_file renamed {lreplace $lines 0 0 [string map {gm_l0v1 gmx_l0v1} [lindex $lines 0]]}] \
        path instances grid
    orcalu::tables::read_sweep $path $instances $grid
} -returnCodes error -result "[file join $runs renamed.txt]: columns are not the expected vectors"

# -----------------------------------------------------------------------------
# Table step
# -----------------------------------------------------------------------------

# A stand-in for ngspice, first on PATH, for runs that the real one cannot
# be made to give.
proc stand_in {name body} {
    set bin [file join $::runs bin_$name]
    file mkdir $bin
    set path [file join $bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $bin
}

proc with_path {bin script} {
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

set tiny_folder [file join $runs tiny]
set tiny_result [orcalu::tables::build folder $tiny_folder grid $tiny]

test tables-3.1 {the step on a tiny grid makes every table} -body {
    list [dict get $tiny_result points] \
        [lsort [glob -tails -directory $tiny_folder */*.tsv]]
} -result [list [expr {2 * 5 * 2 * 2 * 3 * 4}] [lsort [lmap file [orcalu::tables::files] {
    string range $file [string length build/tables/] end}]]]

test tables-3.2 {a table header names device, corner, model files, finger width and grid} -body {
    set lines [split [slurp [file join $tiny_folder pfet_01v8 ss_cold.tsv]] \n]
    set header {}
    foreach line [lrange $lines 0 9] {
        regexp {^# (\S+)\s+(.*)$} $line -> key value
        dict set header $key $value
    }
    set models [dict get $header models]
    list [dict get $header device] [dict get $header corner] [dict get $header conditions] \
        [llength [lsearch -all $models *parameters_fet_ss.spice]] \
        [llength [lsearch -all $models *parameters_res_high.spice]] \
        [dict get $header finger_width] [dict get $header l] [dict get $header vsb] \
        [dict get $header vds] [dict get $header vgs] [lindex $lines 10]
} -result [list sky130_fd_pr__pfet_01v8 ss_cold {ss fets, res high, cap high, 1.71 V, -40 C} 1 1 \
    2 {0.15 1} {0 0.45} {0.1 0.9 1.7} {0 0.6 1.2 1.8} \
    [join {l vsb vds vgs id gm gds gmbs vth vdsat cgg cgs cgd cdd} \t]]

test tables-3.3 {rows follow length, body, drain and gate voltage} -body {
    set lines [lrange [split [string trim [slurp [file join $tiny_folder nfet_01v8 tt.tsv]]] \n] 11 end]
    list [llength $lines] [lrange [split [lindex $lines 0] \t] 0 3] \
        [lrange [split [lindex $lines 5] \t] 0 3] [lrange [split [lindex $lines end] \t] 0 3]
} -result {48 {0.15 0 0.1 0} {0.15 0 0.9 0.6} {1 0.45 1.7 1.8}}

test tables-3.4 {the pfet table holds magnitudes} -body {
    set row [split [lindex [split [string trim [slurp [file join $tiny_folder pfet_01v8 tt.tsv]]] \n] end] \t]
    lassign [lrange $row 4 9] id gm gds gmbs vth vdsat
    list [expr {$id > 1e-5}] [expr {$gm > 0}] [expr {$vth > 0.3}] [expr {$vdsat > 0}]
} -result {1 1 1 1}

test tables-3.5 {a failed run fails the step and names device and corner} -body {
    with_path [stand_in failed {echo "Error: model not found"; exit 1}] {
        orcalu::tables::build folder [file join $runs failed] grid $tiny passives 0
    }
} -returnCodes error -match glob -result "table step failed*nfet_01v8-tt-0: Error: model not found*"

test tables-3.6 {a run that prints no data fails the step and names device and corner} -body {
    with_path [stand_in silent {echo "points = 12"}] {
        orcalu::tables::build folder [file join $runs silent] grid $tiny passives 0
    }
} -returnCodes error -match glob -result "table step failed*nfet_01v8-tt-0: *sweep.txt is missing*"

test tables-3.7 {a run that leaves a row short fails the step and names device and corner} -body {
    set real [exec sh -c {command -v ngspice}]
    with_path [stand_in short "$real \"\$@\" && sed -i '\$d' sweep.txt"] {
        orcalu::tables::build folder [file join $runs short] grid $tiny passives 0
    }
} -returnCodes error -match glob -result "table step failed*nfet_01v8-tt-0: *sweep.txt holds 11 points where the grid has 12*"

test tables-3.8 {a failed step keeps the earlier tables whole} -body {
    set folder [file join $runs kept]
    file mkdir [file join $folder nfet_01v8]
    set channel [open [file join $folder nfet_01v8 tt.tsv] w]
    puts $channel "earlier table"
    close $channel
    catch {with_path [stand_in kept {echo "Error: model not found"; exit 1}] {
        orcalu::tables::build folder $folder grid $tiny passives 0
    }}
    slurp [file join $folder nfet_01v8 tt.tsv]
} -result "earlier table\n"

test tables-3.9 {a table of the made-up kit nokit fails and names it} -body {
    orcalu::tables::build folder [file join $runs nokit] grid $tiny kit nokit
} -returnCodes error -match glob -result {kit nokit has no continuous models under PDK_ROOT*}

test tables-3.10 {an unknown option fails} -body {
    orcalu::tables::build folder [file join $runs option] grids $tiny
} -returnCodes error -result {unknown table option 'grids'}

test tables-3.11 {the reference arrangement gives the same tables} -body {
    set folder [file join $runs reference]
    orcalu::tables::build folder $folder grid $tiny arrangement reference passives 0
    set same {}
    foreach file [glob -tails -directory $folder *_01v8/*.tsv] {
        lappend same [expr {[slurp [file join $folder $file]] eq [slurp [file join $tiny_folder $file]]}]
    }
    lsort -unique $same
} -result 1

test tables-3.12 {one worker sweeps a table in three decks of 11 lengths and every body voltage} -body {
    set saved $orcalu::pool::workers
    set orcalu::pool::workers 1
    try {
        set folder [file join $runs one_worker]
        set result [orcalu::tables::build folder $folder passives 0 \
            grid {vgs {0 1.8 0.9} vds {0.05 1.85 0.9}}]
    } finally {
        set orcalu::pool::workers $saved
    }
    set deck [slurp [file join $folder runs nfet_01v8-tt-0 deck.sp]]
    list [dict get $result runs] [regexp -all -line {^x\S+ d g 0 } $deck] [dict get $result points]
} -result [list 30 77 [expr {10 * 231 * 3 * 3}]]

# -----------------------------------------------------------------------------
# Make
# -----------------------------------------------------------------------------

# A project copy with empty tables newer than every source, so make has
# nothing to sweep until a source or a table changes.
proc table_project {name} {
    set folder [copy_project [file join $::runs $name]]
    foreach file [orcalu::tables::files] {
        file mkdir [file join $folder [file dirname $file]]
        close [open [file join $folder $file] w]
    }
    after 1100
    foreach file [orcalu::tables::files] {
        file mtime [file join $folder $file] [clock seconds]
    }
    return $folder
}

proc make_plan {folder} {
    lassign [run $folder make -n tables] status output
    return [expr {[regexp -line {orcalu tables$} $output] ? "sweep" : "none"}]
}

test tables-4.1 {make sweeps nothing when every table is newer than its sources} -body {
    make_plan [table_project make_fresh]
} -result none

test tables-4.2 {make sweeps again after the grid changes} -body {
    set folder [table_project make_grid]
    file mtime [file join $folder lib orcalu grid.tcl] [expr {[clock seconds] + 5}]
    make_plan $folder
} -result sweep

test tables-4.3 {make sweeps again when a table is missing} -body {
    set folder [table_project make_missing]
    file delete [file join $folder build tables pfet_01v8 ff_hot.tsv]
    make_plan $folder
} -result sweep

# The kit here is installed with old file times, so a kit of one model
# file stands in for an updated one.
test tables-4.4 {make sweeps again when the kit's models are newer} -body {
    set folder [table_project make_kit]
    set kit [file join $::runs kit_update]
    set models [file join $kit sky130A libs.tech combined continuous]
    file mkdir $models
    close [open [file join $models models_fet.spice] w]
    file mtime [file join $models models_fet.spice] [expr {[clock seconds] + 5}]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kit
    try {
        make_plan $folder
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result sweep

# -----------------------------------------------------------------------------
# Tables against a second simulation
# -----------------------------------------------------------------------------

# The built tables of `make tables` at the probe points, beside a direct
# operating point and an AC gate-current run of the same finger.
set probes {}
foreach corner {tt ss_cold} {
    foreach {device kind point} $orcalu::tables::probes {
        lappend probes [list $device $corner $point $kind]
    }
}
set probe_error ""
if {[catch {orcalu::tables::probe [lmap probe $probes {lrange $probe 0 2}] \
        [file join $runs probes]} direct]} {
    set probe_error $direct
    set direct {}
}

proc compared {device corner kind} {
    if {$::probe_error ne ""} {
        error "direct runs failed: $::probe_error"
    }
    foreach probe $::probes figures $::direct {
        lassign $probe probe_device probe_corner point probe_kind
        if {$probe_device eq $device && $probe_corner eq $corner && $probe_kind eq $kind} {
            set table [orcalu::lookup::table $device $corner $::tables]
            set result [dict create]
            foreach quantity {id gm gds cgg} {
                dict set result $quantity [orcalu::lookup::value $table [string toupper $quantity] {*}$point]
                dict set result ${quantity}_direct [dict get $figures $quantity]
            }
            dict set result cgg_ac [dict get $figures cgg_ac]
            return $result
        }
    }
    error "no probe $device $corner $kind"
}

# Quantities outside their tolerance, each with its error
proc misses {device corner kind tolerance} {
    set result [compared $device $corner $kind]
    set off {}
    foreach {quantity limit} [list id $tolerance gm $tolerance gds 0.10] {
        set value [dict get $result $quantity]
        set reference [dict get $result ${quantity}_direct]
        if {![near $value $reference $limit]} {
            lappend off $quantity [error_of $value $reference]
        }
    }
    if {![near [dict get $result cgg] [dict get $result cgg_ac] 0.10]} {
        lappend off cgg [error_of [dict get $result cgg] [dict get $result cgg_ac]]
    }
    return $off
}

foreach corner {tt ss_cold} {
    foreach device {nfet_01v8 pfet_01v8} {
        test tables-5.1-$device-$corner "$device at $corner on the grid: id and gm within 1 %,\
                gds within 10 %, Cgg within 10 % of the AC run" -body {
            misses $device $corner grid 0.01
        } -result {}

        test tables-5.2-$device-$corner "$device at $corner between grid voltages: id and gm\
                within 2 %, gds within 10 %, Cgg within 10 % of the AC run" -body {
            misses $device $corner between 0.02
        } -result {}

        test tables-5.4-$device-$corner "$device at $corner between the coarse drain\
                steps: id and gm within 2 %, gds within 10 %, Cgg within 10 % of the AC run" -body {
            misses $device $corner coarse 0.02
        } -result {}

        test tables-5.3-$device-$corner "$device at $corner between two lengths: id and gm\
                within 2 %, gds within 10 %, Cgg within 10 % of the AC run" -body {
            misses $device $corner lengths 0.02
        } -result {}

        test tables-5.8-$device-$corner "$device at $corner at 0.21 um, between two lengths\
                below the 0.25 um bin edge: id and gm within 2 %, gds within 10 %, Cgg within\
                10 % of the AC run" -body {
            misses $device $corner short 0.02
        } -result {}

        test tables-5.9-$device-$corner "$device at $corner at 0.29 um, between two lengths\
                above the 0.25 um bin edge: id and gm within 2 %, gds within 10 %, Cgg within\
                10 % of the AC run" -body {
            misses $device $corner above_edge 0.02
        } -result {}
    }
}

test tables-5.5 {nfet of 2 um by 0.15 um at 0.8 V and 0.9 V, tt: Cgg with overlaps is 2.42 fF} -body {
    set result [compared nfet_01v8 tt grid]
    list [near [dict get $result cgg] 2.42e-15 0.05] [near [dict get $result cgg_ac] 2.42e-15 0.05]
} -result {1 1}

test tables-5.6 {the table's Cgg is well above the intrinsic cgg of the operating point} -body {
    set handle [orcalu::lookup::table nfet_01v8 tt $tables]
    set cgg [orcalu::lookup::value $handle CGG L 0.15 VGS 0.8 VDS 0.9 VSB 0]
    expr {$cgg > 1.45e-15 * 1.5}
} -result 1

test tables-5.7 {near tells a value just past its tolerance in both directions} -body {
    list [near 1.0099 1 0.01] [near 1.0101 1 0.01] [near 0.9899 1 0.01] [near 0.9901 1 0.01]
} -result {1 0 0 1}

# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------

proc passive {device corner} {
    set path [file join $::tables $device $corner.tsv]
    set lines [split [string trim [orcalu::text $path "$path is missing; run make tables"]] \n]
    set rows {}
    set columns {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$columns eq ""} {
            set columns [split $line \t]
            continue
        }
        set row {}
        foreach column $columns value [split $line \t] {
            if {![string is double -strict $value]} {
                error "$path: '$line' is not a row of numbers"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# The body's tc1 and tc2 about its tnom, as the kit's resistor models give
# them.
proc kit_temperature_factor {temp} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]
    set text [orcalu::text $path "$path cannot be read"]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set body [string first "rsh = \{sw_sky130_fd_pr__res_high_po_rs*" $text]
    if {![regexp "tc1sky130_fd_pr__res_generic_pobody\\s*=\\s*($number)" $text -> tc1]
            || ![regexp "tc2sky130_fd_pr__res_generic_pobody\\s*=\\s*($number)" $text -> tc2]
            || $body < 0
            || ![regexp "tnom\\s*=\\s*($number)" [string range $text $body end] -> tnom]} {
        error "[file tail $path] has no readable tc1, tc2 or tnom for the res_high_po body"
    }
    set delta [expr {$temp - $tnom}]
    return [expr {1 + $tc1 * $delta + $tc2 * $delta ** 2}]
}

proc kit_mim_area {spelling} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous \
        parameters_cap_$spelling.spice]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "sw_cap_mim_ca\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" \
            [orcalu::text $path "$path cannot be read"] -> base step]} {
        error "[file tail $path] has no readable sw_cap_mim_ca"
    }
    return [expr {$base + $step}]
}

foreach corner [limits_corners $limits] {
    set name [dict get $corner name]
    test tables-6.1-$name "res_high_po sheet resistance at $name within 1 % of the kit's" -body {
        set row [lindex [passive res_high_po $name] end]
        set kit [expr {[kit_sheet [res_spelling $corner]] * [kit_temperature_factor [dict get $corner temp]]}]
        list [dict get $row width] [near [dict get $row sheet] $kit 0.01]
    } -result {5.73 1}

    test tables-6.2-$name "cap_mim_m3_1 area capacitance at $name within 2 % of the kit's" -body {
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        set spelling [dict get {typical nom high high low low} $cap]
        near [dict get [lindex [passive cap_mim_m3_1 $name] 0] area] [kit_mim_area $spelling] 0.02
    } -result 1
}

# The head of a 5.73 um resistor by hand from the kit's subcircuit at tt:
# weff = 5.73 - 0.001 = 5.729 um, the head is 345.8312 / (weff + 0.1558)
# and the body's length offset of 0.247 um adds 0.247 / weff squares, so
# 58.766 + 325 * 0.998469 * 0.247 / 5.729 = 72.757 Ohm.
test tables-6.3 {res_high_po head resistance at tt against a hand calculation} -body {
    near [dict get [lindex [passive res_high_po tt] end] head] 72.757 0.005
} -result 1

# The kit draws the MIM as area * (w + dw) (l + dw), so its fringe per um of
# perimeter is area * dw / 2: 2.23e-15 * 0.245 / 2 = 2.732e-16 F at ss_cold.
test tables-6.4 {cap_mim_m3_1 fringe at ss_cold against a hand calculation} -body {
    near [dict get [lindex [passive cap_mim_m3_1 ss_cold] 0] fringe] 2.732e-16 0.005
} -result 1

test tables-6.5 {a garbled passive table fails} -body {
    set folder [file join $runs garbled res_high_po]
    file mkdir $folder
    set channel [open [file join $folder tt.tsv] w]
    puts $channel "# device sky130_fd_pr__res_high_po\nwidth\tsheet\thead\n0.35\tabc\t963"
    close $channel
    set ::tables [file join $runs garbled]
    try {
        passive res_high_po tt
    } finally {
        set ::tables [file join $::root build tables]
    }
} -returnCodes error -match glob -result {*tt.tsv: '0.35*abc*963' is not a row of numbers}

# -----------------------------------------------------------------------------
# Comparison of two tables
# -----------------------------------------------------------------------------

proc small_table {name rows} {
    set path [file join $::runs compare $name.tsv]
    file mkdir [file dirname $path]
    set lines [list "# device sky130_fd_pr__nfet_01v8" [join {l vsb vds vgs id gm} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set base_rows {{0.15 0 0.05 0 1e-9 2e-8} {0.15 0 0.05 0.025 2e-9 4e-8} {0.15 0 0.1 0 3e-9 6e-8}}

test tables-8.1 {equal tables share every point and differ nowhere} -body {
    set path [small_table equal $base_rows]
    set result [orcalu::tables::compare $path $path]
    list [dict get $result shared] [dict get $result differ] [dict get $result relative]
} -result {3 0 0.0}

test tables-8.2 {one value off gives its point, column and relative difference} -body {
    set one [small_table one $base_rows]
    set two [small_table two [lreplace $base_rows 1 1 {0.15 0 0.05 0.025 2e-9 5e-8}]]
    set result [orcalu::tables::compare $one $two]
    list [dict get $result differ] [dict get $result point] [dict get $result column] \
        [format %.3f [dict get $result relative]]
} -result {1 {0.15 0 0.05 0.025} gm 0.200}

test tables-8.3 {the worse of two differences is reported, in both orders} -body {
    set small {0.15 0 0.05 0 1.1e-9 2e-8}
    set large {0.15 0 0.1 0 3e-9 9e-8}
    set first [small_table first [lreplace [lreplace $base_rows 0 0 $small] 2 2 $large]]
    set second [small_table second [lreplace [lreplace $base_rows 0 0 {0.15 0 0.05 0 1.5e-9 2e-8}] 2 2 {0.15 0 0.1 0 3.1e-9 6e-8}]]
    set base [small_table base $base_rows]
    list [dict get [orcalu::tables::compare $base $first] point] \
        [dict get [orcalu::tables::compare $base $second] point]
} -result {{0.15 0 0.1 0} {0.15 0 0.05 0}}

test tables-8.4 {a coarser table is compared at the points it shares} -body {
    set fine [small_table fine $base_rows]
    set coarse [small_table coarse [lrange $base_rows 0 0]]
    dict get [orcalu::tables::compare $coarse $fine] shared
} -result 1

test tables-8.5 {tables without a shared point fail} -body {
    orcalu::tables::compare [small_table left [lrange $base_rows 0 0]] [small_table right [lrange $base_rows 1 1]]
} -returnCodes error -match glob -result {*share no grid point}

test tables-8.6 {a missing table fails} -body {
    orcalu::tables::compare [file join $runs compare gone.tsv] [small_table here $base_rows]
} -returnCodes error -result "[file join $runs compare gone.tsv] is missing"

test tables-8.7 {a short row fails with its line} -body {
    orcalu::tables::compare [small_table cut [lreplace $base_rows 2 2 {0.15 0 0.1 0 3e-9}]] [small_table whole $base_rows]
} -returnCodes error -result "[file join $runs compare cut.tsv]:5: not a row of 6 values"

test tables-8.8 {a word in a shared value fails} -body {
    orcalu::tables::compare [small_table word [lreplace $base_rows 0 0 {0.15 0 0.05 0 high 2e-8}]] [small_table plain $base_rows]
} -returnCodes error -match glob -result {*holds 'high' or '1e-9' at 0.15 0 0.05 0, not a number}

# -----------------------------------------------------------------------------
# CPU time
# -----------------------------------------------------------------------------

test tables-7.1 {the CPU time counts a reaped child} -body {
    set before [orcalu::tables::cpu]
    exec sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}
    set spent [expr {[orcalu::tables::cpu] - $before}]
    expr {$spent > 0.05 && $spent < 60}
} -result 1

cleanupTests
