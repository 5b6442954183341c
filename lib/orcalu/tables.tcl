# =============================================================================
# tables.tcl   device and passive tables swept with ngspice
# =============================================================================

namespace eval orcalu::tables {
    variable columns {l vsb vds vgs id gm gds gmbs vth vdsat cgg cgs cgd cdd}

    # The operating point gives the intrinsic capacitances without overlaps
    # and in the BSIM sign convention, so the overlap and junction terms are
    # added here.  The pfet's id, vth and vdsat are stored as magnitudes.
    variable formulas {
        id     {abs(@[id])}
        gm     {@[gm]}
        gds    {@[gds]}
        gmbs   {@[gmbs]}
        vth    {abs(@[vth])}
        vdsat  {abs(@[vdsat])}
        cgg    {@[cgg] + @[cgso] + @[cgdo] + @[cgbo]}
        cgs    {-@[cgs] + @[cgso]}
        cgd    {-@[cgd] + @[cgdo]}
        cdd    {@[cdd] + @[cgdo] + @[capbd]}
    }
    variable reads {id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo cgbo capbd}

    # most lengths a table deck holds
    variable deck_lengths 11

    # points against a direct operating point: on the grid, between grid
    # points in every voltage, between two lengths as well, and between grid
    # points where the drain step is coarse
    #
    # The short and above_edge points sit between two lengths where the
    # length study found the largest errors of the first grid.  The nfet is
    # read there on the voltage grid in moderate inversion, which leaves
    # only the length axis to interpolate.
    variable probes {
        nfet_01v8 grid        {L 0.15 VGS 0.8    VDS 0.9   VSB 0}
        nfet_01v8 between     {L 0.5  VGS 0.9125 VDS 0.625 VSB 0.525}
        nfet_01v8 lengths     {L 0.42 VGS 0.9125 VDS 0.625 VSB 0.525}
        pfet_01v8 grid        {L 0.5  VGS 0.9    VDS 0.9   VSB 0}
        pfet_01v8 between     {L 1    VGS 0.9125 VDS 0.625 VSB 0.525}
        pfet_01v8 lengths     {L 0.42 VGS 0.9125 VDS 0.625 VSB 0.525}
        nfet_01v8 coarse      {L 0.5  VGS 1.2125 VDS 0.95  VSB 0.225}
        pfet_01v8 coarse      {L 1    VGS 1.2125 VDS 0.95  VSB 0.225}
        nfet_01v8 short       {L 0.21 VGS 0.7    VDS 0.6   VSB 0}
        pfet_01v8 short       {L 0.21 VGS 0.9125 VDS 0.625 VSB 0.525}
        nfet_01v8 above_edge  {L 0.29 VGS 0.7    VDS 0.6   VSB 0}
        pfet_01v8 above_edge  {L 0.29 VGS 0.9125 VDS 0.625 VSB 0.525}
    }
}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

# The grid of grid.tcl with any setting replaced.  A sweep is checked
# here, so a run never starts on a grid ngspice would step differently.
proc orcalu::tables::grid {{overrides {}}} {
    set grid [dict merge $orcalu::grid::settings $overrides]
    dict for {key value} $overrides {
        if {![dict exists $orcalu::grid::settings $key]} {
            error "unknown grid setting '$key'"
        }
    }
    foreach key {vgs vds} {
        axis $key [dict get $grid $key]
    }
    foreach key {lengths vsb resistor_widths resistor_lengths} {
        set values [dict get $grid $key]
        if {![llength $values]} {
            error "grid setting $key is empty"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value < 0} {
                error "grid setting $key holds '$value', not a length or voltage"
            }
        }

        # a list written over several lines compares as its one-line form
        dict set grid $key [lrange $values 0 end]
    }
    foreach device [dict get $grid devices] {
        short $device
    }
    return $grid
}

# The values of a sweep given as start, stop and step, or as a list of
# such segments that must rise from one to the next.
proc orcalu::tables::axis {name sweep} {
    set values {}
    foreach segment [segments $name $sweep] {
        lassign $segment start stop step
        set count [expr {round(($stop - $start) / $step) + 1}]
        for {set index 0} {$index < $count} {incr index} {
            set value [format %.6g [expr {$start + $index * $step}]]
            if {[llength $values] && $value <= [lindex $values end]} {
                error "grid sweep $name must rise from one segment to the next, got '$sweep'"
            }
            lappend values $value
        }
    }
    return $values
}

proc orcalu::tables::segments {name sweep} {
    if {[llength [lindex $sweep 0]] == 1} {
        set sweep [list $sweep]
    }
    foreach segment $sweep {
        if {[llength $segment] != 3} {
            error "grid sweep $name must be start, stop and step, got '$segment'"
        }
        foreach value $segment {
            if {![string is double -strict $value]} {
                error "grid sweep $name holds '$value', not a number"
            }
        }
        lassign $segment start stop step
        if {$step <= 0 || $stop < $start} {
            error "grid sweep $name must rise from start to stop in a positive step, got '$segment'"
        }
        set count [expr {round(($stop - $start) / $step) + 1}]
        if {abs($start + ($count - 1) * $step - $stop) > 1e-9} {
            error "grid sweep $name: step $step does not divide $start to $stop"
        }
    }
    return $sweep
}

proc orcalu::tables::short {device} {
    regsub {^sky130_fd_pr__} $device {} name
    if {$name ni {nfet_01v8 pfet_01v8}} {
        error "no table is swept for device '$device' (nfet_01v8 or pfet_01v8)"
    }
    return $name
}

proc orcalu::tables::limits {limits} {
    if {$limits eq ""} {
        return [file join $orcalu::root signoff preamp.limits.toml]
    }
    return $limits
}

proc orcalu::tables::corners {{limits ""}} {
    set limits [limits $limits]
    set corners [orcalu::spec::corners $limits]
    if {![llength $corners]} {
        error "$limits names no corner"
    }
    return $corners
}

# Lengths split into groups of nearly equal size, enough of them that every
# worker gets at least three runs, which keeps the last round short.  A
# deck also holds at most deck_lengths lengths, because ngspice's time a
# finger grows with the deck: one deck of all 33 lengths took 5.1 s of CPU
# a length, against 3.4 s in decks of 11.
proc orcalu::tables::groups {lengths tables workers} {
    variable deck_lengths
    set count [expr {max(int(ceil([llength $lengths] / double($deck_lengths))),
                         int(ceil(3.0 * $workers / $tables)))}]
    set count [expr {min([llength $lengths], max(1, $count))}]
    set size [expr {[llength $lengths] / $count}]
    set extra [expr {[llength $lengths] % $count}]
    set groups {}
    set first 0
    for {set index 0} {$index < $count} {incr index} {
        set last [expr {$first + $size + ($index < $extra ? 1 : 0) - 1}]
        lappend groups [lrange $lengths $first $last]
        set first [expr {$last + 1}]
    }
    return $groups
}

# The files a build writes, relative to the project's root.
proc orcalu::tables::files {{grid {}} {limits ""}} {
    set grid [grid $grid]
    set files {}
    foreach device [concat [dict get $grid devices] {res_high_po cap_mim_m3_1}] {
        foreach corner [corners $limits] {
            lappend files build/tables/[regsub {^sky130_fd_pr__} $device {}]/[dict get $corner name].tsv
        }
    }
    return $files
}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

proc orcalu::tables::model_files {header} {
    set files {}
    foreach {line file} [regexp -all -inline -line {^\.include "([^"]+)"} $header] {
        lappend files $file
    }
    return $files
}

# The pfet is swept with its source on ground, so gate and drain go
# negative and its bulk positive.
proc orcalu::tables::polarity {device} {
    return [expr {[short $device] eq "pfet_01v8" ? -1 : 1}]
}

# The plain nested sweep of gate and drain sources, as the reference runs
# it, which needs a single step on each axis.
proc orcalu::tables::sweep_command {device grid} {
    set sign [polarity $device]
    set command dc
    foreach {source key} {vg vgs vd vds} {
        set segments [segments $key [dict get $grid $key]]
        if {[llength $segments] != 1} {
            error "the reference sweeps $key in one step, got '[dict get $grid $key]'"
        }
        lassign [lindex $segments 0] start stop step
        lappend command $source [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]
    }
    return $command
}

# Gate and drain of the table decks follow index sources through a
# piecewise-linear map, so one nested sweep can take a finer step where
# the curves bend and a coarser one where they are smooth.
proc orcalu::tables::index_sources {device grid} {
    set sign [polarity $device]
    set lines {}
    set command dc
    foreach {node key index} {g vgs i d vds j} {
        set points {}
        set position 0
        foreach segment [segments $key [dict get $grid $key]] {
            lassign $segment start stop step
            set last [expr {$position + round(($stop - $start) / $step)}]
            lappend points $position [expr {$sign * $start}]
            if {$last > $position} {
                lappend points $last [expr {$sign * $stop}]
            }
            set position [expr {$last + 1}]
        }
        # a map needs two points even for an axis of one value
        if {[llength $points] == 2} {
            lappend points 1 [lindex $points 1]
        }
        lappend lines "v$index $index 0 dc 0" "b$node $node 0 v = pwl(v($index), [join $points {, }])"
        lappend command v$index 0 [expr {$position - 1}] 1
    }
    return [list $lines $command]
}

# Instance lines, the lets that form the table quantities and the vector
# names in column order, for the instances given as {name length vsb
# source}.
proc orcalu::tables::instances {device width instances} {
    variable formulas
    variable reads
    set model sky130_fd_pr__[short $device]
    set lines {}
    set saves {{save v(g) v(d)}}
    set lets {}
    set vectors {vgs_read vds_read}
    foreach instance $instances {
        lassign $instance name length vsb bulk
        lappend lines "x$name d g 0 $bulk $model w=$width l=$length nf=1"
        # one save a finger, because ngspice refuses a save of too many
        # names and then records none of them
        set path @m.x$name.m$model
        lappend saves "save [join [lmap read $reads {string cat $path \[ $read \]}] { }]"
        foreach {quantity formula} $formulas {
            lappend lets "let ${quantity}_$name = [string map [list @ $path] $formula]"
            lappend vectors ${quantity}_$name
        }
    }
    return [list $lines $saves $lets $vectors]
}

# One deck for a group of lengths: an instance for every length and VSB,
# all on one gate and one drain source, each VSB on its own bulk source.
proc orcalu::tables::sweep_deck {device corner lengths grid kit} {
    set sign [polarity $device]
    set instances {}
    set sources {}
    foreach vsb [dict get $grid vsb] index [lsearch -all [dict get $grid vsb] *] {
        lappend sources "vb$index b$index 0 dc [expr {-$sign * $vsb}]"
    }
    foreach length $lengths {
        set position [lsearch -exact [dict get $grid lengths] $length]
        foreach vsb [dict get $grid vsb] index [lsearch -all [dict get $grid vsb] *] {
            lappend instances [list l${position}v$index $length $vsb b$index]
        }
    }
    lassign [instances $device [dict get $grid finger_width] $instances] lines saves lets vectors
    lassign [index_sources $device $grid] drives command

    set deck [list "* orcalu table sweep of [short $device] at [dict get $corner name], L [join $lengths { }]"]
    lappend deck [string trimright [orcalu::kit::header $corner kit $kit] \n]
    lappend deck {*}$lines {*}$sources {*}$drives
    lappend deck .control {*}$saves $command
    lappend deck "let vgs_read = abs(v(g))" "let vds_read = abs(v(d))" {*}$lets
    lappend deck "set wr_singlescale" "set wr_vecnames" "set numdgt=4"
    lappend deck "wrdata sweep.txt [join $vectors { }]"
    lappend deck "let points = length(vgs_read)" "print points" .endc .end
    return [list [join $deck \n]\n $instances]
}

# The per-length arrangement of the gm/ID starter kit's sweep scripts: one
# run for each length, a single instance, its bulk source stepped through
# the VSB values with one nested sweep each.
proc orcalu::tables::reference_deck {device corner length grid kit} {
    set sign [polarity $device]
    set position [lsearch -exact [dict get $grid lengths] $length]
    lassign [instances $device [dict get $grid finger_width] \
        [list [list l$position $length 0 b]]] lines saves lets vectors

    set deck [list "* orcalu reference sweep of [short $device] at [dict get $corner name], L $length"]
    lappend deck [string trimright [orcalu::kit::header $corner kit $kit] \n]
    lappend deck {*}$lines "vb b 0 dc 0" "vg g 0 dc 0" "vd d 0 dc 0"
    lappend deck .control {*}$saves "set wr_singlescale" "set wr_vecnames" "set numdgt=4"
    set instances {}
    foreach vsb [dict get $grid vsb] index [lsearch -all [dict get $grid vsb] *] {
        lappend deck "alter vb dc = [expr {-$sign * $vsb}]" [sweep_command $device $grid]
        lappend deck "let vgs_read = abs(v(g))" "let vds_read = abs(v(d))" {*}$lets
        lappend deck "wrdata sweep$index.txt [join $vectors { }]"
        lappend deck "let points$index = length(vgs_read)" "print points$index"
        lappend instances [list sweep$index.txt [list [list l$position $length $vsb b]]]
    }
    lappend deck .endc .end
    return [list [join $deck \n]\n $instances]
}

# -----------------------------------------------------------------------------
# Sweep output
# -----------------------------------------------------------------------------

# Rows of the instances of one wrdata file, as a dict from "length vsb" to
# the row text in vds and vgs order.  The file's own gate and drain columns
# must step through the grid.
proc orcalu::tables::read_sweep {path instances grid} {
    variable formulas
    if {![file exists $path]} {
        error "$path is missing"
    }
    set lines [split [string trimright [orcalu::text $path "$path cannot be read"] \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected {vgs_read vds_read}
    foreach instance $instances {
        foreach {quantity formula} $formulas {
            lappend expected ${quantity}_[lindex $instance 0]
        }
    }
    if {[lrange $names 1 end] ne $expected} {
        error "$path: columns are not the expected vectors"
    }

    set vgs [dict get $grid vgs_values]
    set vds [dict get $grid vds_values]
    set points [expr {[llength $vgs] * [llength $vds]}]
    set count [expr {[llength $lines] - 1}]
    if {$count != $points} {
        error "$path holds $count points where the grid has $points"
    }

    set width [expr {[llength $expected] + 1}]
    set prefixes {}
    foreach drain $vds {
        foreach gate $vgs {
            lappend prefixes "$drain\t$gate"
        }
    }
    # a line of numbers is read as a Tcl list, which is much faster than
    # splitting it with a pattern
    set number 1
    foreach line [lrange $lines 1 end] prefix $prefixes {
        incr number
        if {![regexp {^[-+0-9.eE ]+$} $line] || [catch {llength $line} count] || $count != $width} {
            error "$path:$number: not a row of $width numbers"
        }
        lassign $prefix drain gate
        if {abs([lindex $line 1] - $gate) > 1e-6 || abs([lindex $line 2] - $drain) > 1e-6} {
            error "$path:$number: gate [lindex $line 1] V and drain [lindex $line 2] V\
                where the grid has $gate V and $drain V"
        }
        set column 3
        foreach instance $instances {
            set last [expr {$column + 9}]
            lappend block($column) "[lindex $instance 1]\t[lindex $instance 2]\t$prefix\t[join [lrange $line $column $last] \t]"
            set column [expr {$last + 1}]
        }
    }

    # a sweep whose device values were not recorded repeats one point, so
    # every drain current must rise from the first gate voltage to the last
    set rows [dict create]
    set column 3
    set gates [llength $vgs]
    foreach instance $instances {
        set lines $block($column)
        for {set first 0} {$first < [llength $lines]} {incr first $gates} {
            set low [lindex [split [lindex $lines $first] \t] 4]
            set high [lindex [split [lindex $lines [expr {$first + $gates - 1}]] \t] 4]
            if {$gates > 1 && !($high > $low)} {
                error "$path: the drain current of [lindex $instance 0] does not rise along the\
                    gate sweep at drain [lindex [split [lindex $lines $first] \t] 2] V ($low to $high A)"
            }
        }
        dict set rows [lrange $instance 1 2] $lines
        incr column 10
    }
    return $rows
}

# The follow-up of a table run, in its own worker: each instance's rows
# go to rows-L-VSB.tsv in the run folder.  The spec holds the vgs and vds
# sweeps and the parts, each a wrdata file and its instances.
proc orcalu::tables::split_run {folder spec} {
    foreach key {vgs vds parts} {
        if {![dict exists $spec $key]} {
            error "table run spec lacks '$key'"
        }
    }
    set grid [dict create \
        vgs_values [axis vgs [dict get $spec vgs]] vds_values [axis vds [dict get $spec vds]]]
    set total 0
    foreach part [dict get $spec parts] {
        lassign $part file instances
        dict for {key rows} [read_sweep [file join $folder $file] $instances $grid] {
            lassign $key length vsb
            write [file join $folder rows-$length-$vsb.tsv] [join $rows \n]\n
            incr total [llength $rows]
        }
    }
    return $total
}

# The res and cap of a corner, and its process, supply and temperature for
# the fets.
proc orcalu::tables::conditions {corner {fets 1}} {
    set parts {}
    if {$fets} {
        lappend parts "[dict get $corner process] fets"
    }
    foreach key {res cap} {
        set value typical
        if {[dict exists $corner $key]} {
            set value [dict get $corner $key]
        }
        lappend parts "$key $value"
    }
    if {$fets} {
        lappend parts "[dict get $corner vdd] V"
    }
    lappend parts "[dict get $corner temp] C"
    return [join $parts ", "]
}

# Comment lines of a table head, from keys and values.
proc orcalu::tables::comments {pairs} {
    set lines {}
    foreach {key value} $pairs {
        lappend lines [format "# %-13s %s" $key $value]
    }
    return $lines
}

proc orcalu::tables::header {device corner grid models} {
    variable columns
    set lines [comments [list \
        device       sky130_fd_pr__[short $device] \
        corner       [dict get $corner name] \
        conditions   [conditions $corner] \
        models       [join $models { }] \
        finger_width [dict get $grid finger_width] \
        l            [join [dict get $grid lengths] { }] \
        vsb          [join [dict get $grid vsb] { }] \
        vds          [join [dict get $grid vds_values] { }] \
        vgs          [join [dict get $grid vgs_values] { }] \
        units        "l um, voltages V, id A, gm gds gmbs S, capacitances F"]]
    lappend lines [join $columns \t]
    return [join $lines \n]\n
}

# A table is written to a scratch name and renamed, so a failed step never
# leaves a table that looks whole.
proc orcalu::tables::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------

# Two lengths of res_high_po at each width give sheet and head resistance
# from R = sheet l / w + head.  Three MIM sides give area, fringe and offset
# from C = area w l + fringe 2 (w + l) + offset.
proc orcalu::tables::passive_deck {corner grid kit} {
    set deck [list "* orcalu passive tables at [dict get $corner name]"]
    lappend deck [string trimright [orcalu::kit::header $corner kit $kit] \n]
    set names {}
    foreach width [dict get $grid resistor_widths] wi [lsearch -all [dict get $grid resistor_widths] *] {
        foreach length [dict get $grid resistor_lengths] li [lsearch -all [dict get $grid resistor_lengths] *] {
            lappend deck "xr${wi}_$li r${wi}_$li 0 0 sky130_fd_pr__res_high_po w=$width l=$length"
            lappend deck "vr${wi}_$li r${wi}_$li 0 dc 1"
            lappend names r${wi}_$li
        }
    }
    set sides [dict get $grid capacitor_sides]
    if {[llength $sides] != 3} {
        error "grid setting capacitor_sides must hold three sides, got '$sides'"
    }
    foreach side $sides index {0 1 2} {
        lassign $side width length
        lappend deck "xc$index c$index 0 sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"
        lappend deck "vc$index c$index 0 dc 0 ac 1"
    }
    lappend deck .control "set numdgt=10" op
    foreach name $names {
        lappend deck "let $name = 1 / abs(i(v$name))" "print $name"
    }
    lappend deck "ac lin 1 1e6 1e6"
    foreach index {0 1 2} {
        lappend deck "let c$index = abs(imag(i(vc$index))) / (2 * pi * 1e6)" "print c$index"
        lappend names c$index
    }
    lappend deck .endc .end
    return [list [join $deck \n]\n $names]
}

proc orcalu::tables::passive_tables {folder corner grid models figures} {
    set name [dict get $corner name]
    set common [list corner $name conditions [conditions $corner 0] models [join $models { }]]

    set lengths [dict get $grid resistor_lengths]
    set short [lindex $lengths 0]
    set lines [comments [list device sky130_fd_pr__res_high_po {*}$common \
        lengths [join $lengths { }] \
        units "width um, sheet Ohm per square of drawn width, head Ohm"]]
    lappend lines "width\tsheet\thead"
    foreach width [dict get $grid resistor_widths] index [lsearch -all [dict get $grid resistor_widths] *] {
        set low [dict get $figures r${index}_0]
        set high [dict get $figures r${index}_[expr {[llength $lengths] - 1}]]
        set slope [expr {($high - $low) / ([lindex $lengths end] - $short)}]
        set head [expr {$low - $slope * $short}]
        lappend lines [format "%s\t%.6g\t%.6g" $width [expr {$slope * $width}] $head]
    }
    write [file join $folder res_high_po $name.tsv] [join $lines \n]\n

    lassign [dict get $grid capacitor_sides] first second third
    set rows {}
    foreach side [list $first $second $third] index {0 1 2} {
        lassign $side width length
        lappend rows [list [expr {$width * $length}] [expr {2.0 * ($width + $length)}] 1.0 \
            [dict get $figures c$index]]
    }
    lassign [solve $rows] area fringe offset
    set lines [comments [list device sky130_fd_pr__cap_mim_m3_1 {*}$common \
        sides [join [lmap side [dict get $grid capacitor_sides] {join $side x}] { }] \
        units "area F/um2, fringe F/um of perimeter, offset F"]]
    lappend lines "area\tfringe\toffset" [format "%.6g\t%.6g\t%.6g" $area $fringe $offset]
    write [file join $folder cap_mim_m3_1 $name.tsv] [join $lines \n]\n
}

# Three linear equations, each row a b c and the right-hand side.
proc orcalu::tables::solve {rows} {
    lassign $rows r1 r2 r3
    set determinant [determinant $r1 $r2 $r3]
    if {abs($determinant) < 1e-12} {
        error "capacitor sides give no solution for area, fringe and offset"
    }
    set solution {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row [list $r1 $r2 $r3] {
            lappend replaced [lreplace $row $column $column [lindex $row 3]]
        }
        lappend solution [expr {[determinant {*}$replaced] / $determinant}]
    }
    return $solution
}

proc orcalu::tables::determinant {r1 r2 r3} {
    lassign $r1 a1 b1 c1
    lassign $r2 a2 b2 c2
    lassign $r3 a3 b3 c3
    return [expr {$a1 * ($b2 * $c3 - $c2 * $b3) - $b1 * ($a2 * $c3 - $c2 * $a3)
        + $c1 * ($a2 * $b3 - $b2 * $a3)}]
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

# CPU seconds of this process and of the children it has reaped.
proc orcalu::tables::cpu {} {
    set text [orcalu::text /proc/self/stat "/proc/self/stat cannot be read, so CPU time is unknown"]
    set fields [split [string trim [string range $text [string last ) $text]+2 end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# Every device and passive table at every corner, through the job pool.
# The options are folder, kit, limits, grid (settings to replace) and
# arrangement (sweep, one deck a group of lengths, or reference, one deck
# a length).  The result gives runs, points, wall and cpu seconds.
proc orcalu::tables::build {args} {
    set options [dict merge [dict create \
        folder [file join $orcalu::root build tables] kit sky130A limits "" grid {} \
        arrangement sweep passives 1] $args]
    dict for {key value} $options {
        if {$key ni {folder kit limits grid arrangement passives}} {
            error "unknown table option '$key'"
        }
    }
    set kit [dict get $options kit]
    set folder [dict get $options folder]
    set arrangement [dict get $options arrangement]
    if {$arrangement ni {sweep reference}} {
        error "unknown table arrangement '$arrangement' (sweep or reference)"
    }
    set grid [grid [dict get $options grid]]
    dict set grid vgs_values [axis vgs [dict get $grid vgs]]
    dict set grid vds_values [axis vds [dict get $grid vds]]
    set corners [corners [dict get $options limits]]
    orcalu::kit::continuous $kit

    set start [clock milliseconds]
    set cpu [cpu]
    set runs [file join $folder runs]
    file delete -force $runs
    set devices [dict get $grid devices]
    set groups [groups [dict get $grid lengths] [expr {[llength $devices] * [llength $corners]}] \
        [orcalu::pool::limit]]

    # decks
    set jobs {}
    set blocks [dict create]
    set rows_command [list [info nameofexecutable] [file join $orcalu::root bin orcalu] rows .]
    set sweeps [dict create vgs [dict get $grid vgs] vds [dict get $grid vds]]
    foreach device $devices {
        foreach corner $corners {
            set key [list [short $device] [dict get $corner name]]
            if {$arrangement eq "sweep"} {
                foreach group $groups index [lsearch -all $groups *] {
                    set run [file join $runs [join $key -]-$index]
                    lassign [sweep_deck $device $corner $group $grid $kit] deck instances
                    set parts [list [list sweep.txt $instances]]
                    lappend jobs [list $run $deck {points rows} \
                        [concat $rows_command [list [dict replace $sweeps parts $parts]]]]
                    foreach instance $instances {
                        dict set blocks [concat $key [lrange $instance 1 2]] $run
                    }
                }
            } else {
                foreach length [dict get $grid lengths] index [lsearch -all [dict get $grid lengths] *] {
                    set run [file join $runs [join $key -]-$index]
                    lassign [reference_deck $device $corner $length $grid $kit] deck parts
                    set names rows
                    foreach part $parts vsb [lsearch -all $parts *] {
                        lappend names points$vsb
                        foreach instance [lindex $part 1] {
                            dict set blocks [concat $key [lrange $instance 1 2]] $run
                        }
                    }
                    lappend jobs [list $run $deck $names \
                        [concat $rows_command [list [dict replace $sweeps parts $parts]]]]
                }
            }
        }
    }
    set passives [dict create]
    if {[dict get $options passives]} {
        foreach corner $corners {
            set run [file join $runs passive-[dict get $corner name]]
            lassign [passive_deck $corner $grid $kit] deck names
            lappend jobs [list $run $deck $names]
            dict set passives $run $corner
        }
    }

    # runs
    if {[catch {orcalu::pool::run $jobs} results]} {
        error "table step failed, the run folder names device and corner: $results"
    }
    set points [expr {[llength [dict get $grid vgs_values]] * [llength [dict get $grid vds_values]]}]
    dict for {run figures} $results {
        dict for {name value} $figures {
            if {[string match points* $name] && $value != $points} {
                error "table step failed in $run: [expr {int($value)}] points where the grid has $points"
            }
        }
    }

    # Each worker has checked its rows against the grid and counted them,
    # so the blocks are copied into the tables as they are.
    set count [dict create]
    dict for {key run} $blocks {
        dict incr count $run $points
    }
    dict for {run rows} $count {
        set written [dict get $results $run rows]
        if {$written != $rows} {
            error "table step failed in $run: [expr {int($written)}] rows where the grid has $rows"
        }
    }
    set rows 0
    foreach device $devices {
        set device [short $device]
        foreach corner $corners {
            set name [dict get $corner name]
            set path [file join $folder $device $name.tsv]
            file mkdir [file dirname $path]
            set out [open $path.new w]
            fconfigure $out -translation binary
            try {
                puts -nonewline $out [header $device $corner $grid \
                    [model_files [orcalu::kit::header $corner kit $kit]]]
                foreach length [dict get $grid lengths] {
                    foreach vsb [dict get $grid vsb] {
                        set run [dict get $blocks [list $device $name $length $vsb]]
                        set block [file join $run rows-$length-$vsb.tsv]
                        if {![file exists $block]} {
                            error "table of $device at $name: $block is missing"
                        }
                        set in [open $block rb]
                        fcopy $in $out
                        close $in
                        incr rows $points
                    }
                }
            } on error {message options} {
                close $out
                file delete $path.new
                return -options $options $message
            }
            close $out
            file rename -force $path.new $path
        }
    }
    if {[dict get $options passives]} {
        dict for {run corner} $passives {
            passive_tables $folder $corner $grid \
                [model_files [orcalu::kit::header $corner kit $kit]] [dict get $results $run]
        }
    }

    return [dict create runs [llength $jobs] points $rows \
        wall [expr {([clock milliseconds] - $start) / 1000.0}] cpu [expr {[cpu] - $cpu}]]
}

# -----------------------------------------------------------------------------
# Direct operating points
# -----------------------------------------------------------------------------

# One finger at one point, as a second simulation beside the tables: the
# operating point with the table's formulas, and Cgg from the gate current
# of an AC run at 1 MHz.
proc orcalu::tables::probe_deck {device corner point {kit sky130A} {width ""}} {
    variable formulas
    if {$width eq ""} {
        set width [dict get $orcalu::grid::settings finger_width]
    }
    foreach key {L VGS VDS VSB} {
        if {![dict exists $point $key]} {
            error "probe point lacks $key: $point"
        }
    }
    set sign [polarity $device]
    set model sky130_fd_pr__[short $device]
    set path @m.xp.m$model
    set deck [list "* orcalu probe of [short $device] at [dict get $corner name], $point"]
    lappend deck [string trimright [orcalu::kit::header $corner kit $kit] \n]
    lappend deck "xp d g 0 b $model w=$width l=[dict get $point L] nf=1" \
        "vg g 0 dc [expr {$sign * [dict get $point VGS]}] ac 1" \
        "vd d 0 dc [expr {$sign * [dict get $point VDS]}]" \
        "vb b 0 dc [expr {-$sign * [dict get $point VSB]}]"
    lappend deck .control "set numdgt=8" op
    set names {}
    foreach {quantity formula} $formulas {
        lappend deck "let probe_$quantity = [string map [list @ $path] $formula]" "print probe_$quantity"
        lappend names probe_$quantity
    }
    lappend deck "ac lin 1 1e6 1e6" "let probe_cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)" \
        "print probe_cgg_ac" .endc .end
    lappend names probe_cgg_ac
    return [list [join $deck \n]\n $names]
}

# Figures of each probe, given as {device corner point}, keyed by its place
# in the list.  Figure names drop the probe_ prefix.
proc orcalu::tables::probe {probes folder {kit sky130A} {limits ""}} {
    set jobs {}
    foreach probe $probes index [lsearch -all $probes *] {
        lassign $probe device name point
        set corner [orcalu::spec::corner [limits $limits] $name]
        lassign [probe_deck $device $corner $point $kit] deck names
        lappend jobs [list [file join $folder probe-$index] $deck $names]
    }
    set results [orcalu::pool::run $jobs]
    set figures {}
    foreach job $jobs {
        set values {}
        dict for {name value} [dict get $results [lindex $job 0]] {
            dict set values [string range $name 6 end] $value
        }
        lappend figures $values
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Benchmark
# -----------------------------------------------------------------------------

# Two tables compared at the grid points they share: the count of shared
# points, the points whose values differ in text and the largest relative
# difference of a value, with its point and column.
proc orcalu::tables::compare {first second} {
    set tables {}
    foreach path [list $first $second] {
        set columns ""
        set rows [dict create]
        set number 0
        foreach line [split [string trimright [orcalu::text $path "$path is missing"] \n] \n] {
            incr number
            if {[string index $line 0] eq "#"} {
                continue
            }
            set fields [split $line \t]
            if {$columns eq ""} {
                set columns $fields
                continue
            }
            if {[llength $fields] != [llength $columns]} {
                error "$path:$number: not a row of [llength $columns] values"
            }
            dict set rows [join [lrange $fields 0 3] \t] [lrange $fields 4 end]
        }
        if {$columns eq ""} {
            error "$path holds no table"
        }
        lappend tables $columns $rows
    }
    lassign $tables columns one other two
    if {$columns ne $other} {
        error "$first and $second have other columns"
    }

    set shared 0
    set differ 0
    set worst [dict create relative 0.0 point "" column ""]
    dict for {point values} $one {
        if {![dict exists $two $point]} {
            continue
        }
        incr shared
        set others [dict get $two $point]
        if {$values eq $others} {
            continue
        }
        incr differ
        foreach x $values y $others column [lrange $columns 4 end] {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "$first or $second holds '$x' or '$y' at [join $point { }], not a number"
            }
            set scale [expr {max(abs($x), abs($y))}]
            if {$scale == 0} {
                continue
            }
            set relative [expr {abs($x - $y) / $scale}]
            if {$relative > [dict get $worst relative]} {
                set worst [dict create relative $relative point [join $point { }] column $column]
            }
        }
    }
    if {!$shared} {
        error "$first and $second share no grid point"
    }
    return [dict merge [dict create shared $shared differ $differ] $worst]
}

# Relative errors of the tables in folder at the probes, against the
# direct figures of each.
proc orcalu::tables::errors {folder probes direct} {
    set errors {}
    foreach probe $probes figures $direct {
        lassign $probe device corner point
        set table [orcalu::lookup::table $device $corner $folder]
        set row {}
        foreach quantity {id gm gds cgg} {
            set reference [dict get $figures [expr {$quantity eq "cgg" ? "cgg_ac" : $quantity}]]
            set value [orcalu::lookup::value $table [string toupper $quantity] {*}$point]
            dict set row $quantity [expr {($value - $reference) / $reference}]
        }
        lappend errors $row
    }
    return $errors
}

# The table step as `make tables` runs it, then one run a device, corner
# and length on the same grid, the two sets compared row by row and at the
# probe points against direct operating points.
proc orcalu::tables::bench {{folder ""}} {
    variable probes
    if {$folder eq ""} {
        set folder [file join $orcalu::root build bench-tables]
    }
    file delete -force $folder
    set sweep [build folder [file join $folder sweep]]
    set reference [build folder [file join $folder reference] arrangement reference passives 0 \
        grid [dict get [grid] reference]]

    set grid [grid]
    set lines [list "workers: [orcalu::pool::limit]"]
    foreach name {sweep reference} text {
        "table step, one deck a group of lengths, passives included"
        "reference, one run a device, corner and length"
    } {
        set result [set $name]
        lappend lines [format "%-62s %4d runs %8d points %7.1f s wall %7.1f s CPU" $text \
            [dict get $result runs] [dict get $result points] [dict get $result wall] [dict get $result cpu]]
    }
    lappend lines [format "reference / table step: %.2f in wall time, %.2f in CPU time" \
        [expr {[dict get $reference wall] / [dict get $sweep wall]}] \
        [expr {[dict get $reference cpu] / [dict get $sweep cpu]}]]

    set rows 0
    set differ 0
    set worst 0.0
    foreach device [dict get $grid devices] {
        foreach corner [corners] {
            set file [file join [short $device] [dict get $corner name].tsv]
            set result [compare [file join $folder sweep $file] [file join $folder reference $file]]
            incr rows [dict get $result shared]
            incr differ [dict get $result differ]
            set worst [expr {max($worst, [dict get $result relative])}]
        }
    }
    lappend lines [format "shared grid points %d, points that differ %d, largest relative difference %.3g" \
        $rows $differ $worst]

    set points {}
    foreach corner {tt ss_cold} {
        foreach {device kind point} $probes {
            lappend points [list $device $corner $point $kind]
        }
    }
    set direct [probe [lmap point $points {lrange $point 0 2}] [file join $folder probes]]
    set table_errors [errors [file join $folder sweep] $points $direct]
    set reference_errors [errors [file join $folder reference] $points $direct]
    lappend lines "errors against a direct operating point (Cgg against an AC run), table step / reference:"
    foreach point $points one $table_errors two $reference_errors {
        lassign $point device corner at kind
        set text [format "  %-9s %-7s %-7s %-36s" $device $corner $kind $at]
        foreach quantity {id gm gds cgg} {
            append text [format "  %s %+.2f%% / %+.2f%%" $quantity \
                [expr {100 * [dict get $one $quantity]}] [expr {100 * [dict get $two $quantity]}]]
        }
        lappend lines $text
    }
    set report [join $lines \n]\n
    write [file join $folder report.txt] $report
    puts -nonewline $report
    return [dict create sweep $sweep reference $reference rows $rows differ $differ worst $worst]
}
