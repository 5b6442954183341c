# =============================================================================
# lookup.test   gm/id lookup in the device tables
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root build tests lookup]
file mkdir $runs

proc case {name} {
    return [file join $::cases $name]
}

# numbers agree to a part in 1e9
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc grid {quantity args} {
    return [orcalu::lookup::value [orcalu::lookup::open [case table_grid.tsv]] $quantity {*}$args]
}

proc peaks {quantity args} {
    return [orcalu::lookup::value [orcalu::lookup::open [case table_peaks.tsv]] $quantity {*}$args]
}

# -----------------------------------------------------------------------------
# Values at grid points
# -----------------------------------------------------------------------------

# table_grid.tsv has a finger width of 2 um.  Its curve at L 0.5, VSB 0,
# VDS 0.5 is
#
#     vgs     0.4     0.6     0.8     1       1.2
#     id      1e-6    4e-6    1e-5    2e-5    3.4e-5
#     gm      2.5e-5  6e-5    1e-4    1.2e-4  1.36e-4
#     gm/id   25      15      10      6       4
#
# and the other curves scale it: L 1 halves the currents and doubles the
# capacitances, VSB 0.4 takes 0.8 of the currents, VDS 1 takes 1.2 of id,
# gm and gmbs and 0.5 of gds.  vth is 0.45, plus 0.02 at L 1, plus 0.1 at
# VSB 0.4, less 0.02 at VDS 1.

test lookup-1.1 {every base quantity at a grid point is the table's own} -body {
    lmap quantity {ID GM GDS GMBS VTH VDSAT CGG CGS CGD CDD} {
        grid $quantity L 0.5 VDS 0.5 VGS 0.8
    }
} -match near -result {1e-5 1e-4 5e-6 2e-5 0.45 0.25 1.4e-15 8e-16 3e-16 4e-16}

# id 3.4e-5 * 0.5 * 0.8 * 1.2, vth 0.45 + 0.02 + 0.1 - 0.02, cgg 1.8e-15 * 2
test lookup-1.2 {values at the top corner of every axis} -body {
    lmap quantity {ID VTH CGG} {
        grid $quantity L 1 VDS 1 VSB 0.4 VGS 1.2
    }
} -match near -result {1.632e-5 0.55 3.6e-15}

# id/W is 1e-5 / 2
test lookup-1.3 {W, VGS and ID_W at a grid point} -body {
    lmap quantity {W VGS ID_W} {
        grid $quantity L 0.5 VDS 0.5 VGS 0.8
    }
} -match near -result {2 0.8 5e-6}

test lookup-1.4 {quantity and point names are case-insensitive} -body {
    grid id_w l 0.5 Vds 0.5 vgs 0.8
} -match near -result 5e-6

# -----------------------------------------------------------------------------
# Interpolation between grid points
# -----------------------------------------------------------------------------

# 4e-6 + 0.25 * (1e-5 - 4e-6)
test lookup-2.1 {id between two vgs points} -body {
    grid ID L 0.5 VDS 0.5 VGS 0.65
} -match near -result [expr {4e-6 * 2.5 ** 0.25}]

# 1e-5 * (1.2e-5 / 1e-5) ** 0.75
test lookup-2.2 {id between two vds points} -body {
    grid ID L 0.5 VDS 0.875 VGS 0.8
} -match near -result [expr {1e-5 * 1.2 ** 0.75}]

# log L 0.625 lies log(1.25) / log(2) of the way from 0.5 to 1, and
# 0.5 ** (log(1.25) / log(2)) is 1 / 1.25, so id falls as 1 / L: 1e-5 / 1.25
test lookup-2.3 {id between two lengths} -body {
    grid ID L 0.625 VDS 0.5 VGS 0.8
} -match near -result 8e-6

# 0.45 + 0.25 * (0.55 - 0.45)
test lookup-2.4 {vth between two vsb points} -body {
    grid VTH L 0.5 VDS 0.5 VSB 0.1 VGS 0.8
} -match near -result 0.475

# The scalings are separable, so the eight corners give the product of the
# four interpolations: 4e-6 * 2.5 ** 0.25, then 0.8 for L, 0.8 ** 0.25 for
# VSB and 1.2 ** 0.75 for VDS.
test lookup-2.5 {id between grid points on all four axes} -body {
    grid ID L 0.625 VDS 0.875 VSB 0.1 VGS 0.65
} -match near -result [expr {4e-6 * 2.5 ** 0.25 * 0.8 * 0.8 ** 0.25 * 1.2 ** 0.75}]

# A ratio is interpolated as a ratio: (15 + 10) / 2, where gm and id taken
# apart would give 8e-5 / 7e-6.
test lookup-2.6 {gm/id between two vgs points} -body {
    grid GM_ID L 0.5 VDS 0.5 VGS 0.7
} -match near -result 12.5

# 1.2e-4 / 2.5e-6, and 1.5e-6 / 1.2e-5 at L 1, VDS 1, VGS 1
test lookup-2.7 {ratios of two quantities} -body {
    list [grid GM_GDS L 0.5 VDS 1 VGS 0.8] [grid GDS_ID L 1 VDS 1 VGS 1]
} -match near -result {48 0.125}

# -----------------------------------------------------------------------------
# Keys gm/id and id/W
# -----------------------------------------------------------------------------

# gm/id 14 lies 0.2 of the way from 15 (vgs 0.6) to 10 (vgs 0.8), so id is
# 4e-6 * 2.5 ** 0.2 and id/W half of it.
test lookup-3.1 {id/W at a gm/id between grid points} -body {
    grid ID_W GM_ID 14 L 0.5 VDS 0.5
} -match near -result [expr {2e-6 * 2.5 ** 0.2}]

test lookup-3.2 {vgs and gm/id at that gm/id} -body {
    list [grid VGS GM_ID 14 L 0.5 VDS 0.5] [grid GM_ID GM_ID 14 L 0.5 VDS 0.5]
} -match near -result {0.64 14}

# id/W 6e-6 is id 1.2e-5, log(1.2) / log(2) = 0.263034 of the way in log id
# from 1e-5 (vgs 0.8) to 2e-5 (vgs 1), so gm/id is 10 - 0.263034 * 4 and vgs
# 0.8 + 0.263034 * 0.2.
test lookup-3.3 {gm/id and vgs at an id/W between grid points} -body {
    list [grid GM_ID ID_W 6e-6 L 0.5 VDS 0.5] [grid VGS ID_W 6e-6 L 0.5 VDS 0.5]
} -match near -result [list [expr {10 - 4 * log(1.2) / log(2)}] [expr {0.8 + 0.2 * log(1.2) / log(2)}]]

# gm/id does not change with length here, so 0.8 of the value at L 0.5
test lookup-3.4 {id/W at a gm/id between two lengths} -body {
    grid ID_W GM_ID 14 L 0.625 VDS 0.5
} -match near -result [expr {1.6e-6 * 2.5 ** 0.2}]

test lookup-3.5 {the peak gm/id and the lowest id/W are met at the first vgs} -body {
    list [grid VGS GM_ID 25 L 0.5 VDS 0.5] [grid VGS ID_W 5e-7 L 0.5 VDS 0.5]
} -match near -result {0.4 0.4}

# -----------------------------------------------------------------------------
# Falling branch of gm/id
# -----------------------------------------------------------------------------

# table_peaks.tsv holds two gm/id curves over vgs 0, 0.1 ... 0.4:
#
#     early   10  20  16  12  8     (L 1 at VDS 0.1, L 2 at VDS 0.2)
#     late    10  14  18  12  6     (L 2 at VDS 0.1, L 1 at VDS 0.2)
#
# A gm/id of 15 is met on the early curve at vgs 0.2 + 0.25 * 0.1 and on
# the late curve at vgs 0.2 + 0.5 * 0.1.  L 1.25 weighs L 2 by
# log(1.25) / log(2) = 0.321928 and L 1 by the rest.

# 14 is halfway from 16 to 12, where the rising side would give vgs 0.04
test lookup-4.1 {gm/id is met on the falling side of its peak} -body {
    peaks VGS GM_ID 14 L 1 VDS 0.1
} -match near -result 0.25

test lookup-4.2 {the shorter length peaks earlier} -body {
    peaks VGS GM_ID 15 L 1.25 VDS 0.1
} -match near -result [expr {0.225 + 0.025 * log(1.25) / log(2)}]

test lookup-4.3 {the longer length peaks earlier} -body {
    peaks VGS GM_ID 15 L 1.25 VDS 0.2
} -match near -result [expr {0.25 - 0.025 * log(1.25) / log(2)}]

# 7 lies 5/6 of the way from 12 to 6 on the late curve, but below the
# early curve's falling branch
test lookup-4.4 {only the grid corners that the point needs are searched} -body {
    peaks VGS GM_ID 7 L 2 VDS 0.1
} -match near -result 0.38333333333333336

test lookup-4.5 {a gm/id that one needed corner cannot reach fails} -body {
    peaks VGS GM_ID 7 L 1.25 VDS 0.1
} -returnCodes error -result "[case table_peaks.tsv]: GM_ID 7 at L 1.25, VDS 0.1, VSB 0\
    is outside the table (gm/id 8 to 20 at L 1, VDS 0.1, VSB 0)"

# -----------------------------------------------------------------------------
# Interpolation scale
# -----------------------------------------------------------------------------

test lookup-4.6 {positive values meet halfway at their geometric mean} -body {
    list [orcalu::lookup::blend 1 4 0.5 log] [orcalu::lookup::mix {0.5 1 0.5 4} log]
} -match near -result {2 2}

test lookup-4.7 {a zero or negative value is interpolated linearly} -body {
    list [orcalu::lookup::blend 0 4 0.5 log] [orcalu::lookup::blend -1 3 0.25 log] \
        [orcalu::lookup::mix {0.5 0 0.5 4} log] [orcalu::lookup::mix {0.75 -2 0.25 2} log]
} -match near -result {2 0 2 -1}

test lookup-4.8 {voltages and gm/id are interpolated linearly} -body {
    list [orcalu::lookup::blend 1 4 0.5 linear] [orcalu::lookup::mix {0.5 1 0.5 4} linear]
} -match near -result {2.5 2.5}

# -----------------------------------------------------------------------------
# Points outside the table
# -----------------------------------------------------------------------------

set number 0
foreach {name value range} {
    L    0.4     {L 0.5 to 1}
    L    1.001   {L 0.5 to 1}
    VDS  0.4     {VDS 0.5 to 1}
    VDS  1.001   {VDS 0.5 to 1}
    VSB  -0.1    {VSB 0 to 0.4}
    VSB  0.401   {VSB 0 to 0.4}
    VGS  0.3     {VGS 0.4 to 1.2}
    VGS  1.201   {VGS 0.4 to 1.2}
} {
    set point [dict create L 0.5 VDS 0.5 VSB 0 VGS 0.8]
    dict set point $name $value
    dict with point {
        set message "[case table_grid.tsv]: VGS $VGS at L $L, VDS $VDS, VSB $VSB\
            is outside the table ($range)"
    }
    test lookup-5.[incr number] "$name $value is outside the table" -body {
        grid ID {*}$point
    } -returnCodes error -result $message
}

test lookup-5.9 {a gm/id above the peak fails} -body {
    grid ID_W GM_ID 30 L 0.5 VDS 0.5
} -returnCodes error -result "[case table_grid.tsv]: GM_ID 30 at L 0.5, VDS 0.5, VSB 0\
    is outside the table (gm/id 4 to 25 at L 0.5, VDS 0.5, VSB 0)"

test lookup-5.10 {an id/W above the top fails} -body {
    grid GM_ID ID_W 2e-5 L 0.5 VDS 0.5
} -returnCodes error -result "[case table_grid.tsv]: ID_W 2e-5 at L 0.5, VDS 0.5, VSB 0\
    is outside the table (id/W 5e-07 to 1.7e-05 at L 0.5, VDS 0.5, VSB 0)"

test lookup-5.11 {an axis of one value allows only that value} -body {
    peaks VGS GM_ID 14 L 1 VDS 0.1 VSB 0.1
} -returnCodes error -result "[case table_peaks.tsv]: GM_ID 14 at L 1, VDS 0.1, VSB 0.1\
    is outside the table (VSB 0 only)"

test lookup-5.12 {a point within the tolerance of the top is on the grid} -body {
    grid ID L 1.0000000001 VDS 0.5 VGS 0.8
} -match near -result 5e-6

# -----------------------------------------------------------------------------
# Table files
# -----------------------------------------------------------------------------

test lookup-6.1 {a garbled number fails with its line} -body {
    orcalu::lookup::open [case table_garbled.tsv]
} -returnCodes error -result "[case table_garbled.tsv]:12: gm '1O0e-6' is not a finite number"

test lookup-6.2 {a number with two points fails with its line} -body {
    orcalu::lookup::open [case table_malformed.tsv]
} -returnCodes error -result "[case table_malformed.tsv]:14: vth '0.4.3' is not a finite number"

test lookup-6.3 {a number too large for a double fails} -body {
    orcalu::lookup::open [case table_overflow.tsv]
} -returnCodes error -result "[case table_overflow.tsv]:12: gm '1e999' is not a finite number"

test lookup-6.4 {a short row fails with its line} -body {
    orcalu::lookup::open [case table_short_row.tsv]
} -returnCodes error -result "[case table_short_row.tsv]:14: 13 columns, 14 expected"

test lookup-6.5 {a row out of grid order fails with its line} -body {
    orcalu::lookup::open [case table_order.tsv]
} -returnCodes error -result "[case table_order.tsv]:11: row at l 0.5, vsb 0, vds 0.5,\
    vgs 0.8 is out of grid order (l 0.5, vsb 0, vds 0.5, vgs 0.4 expected)"

test lookup-6.6 {a table without its last row fails} -body {
    orcalu::lookup::open [case table_cut.tsv]
} -returnCodes error -result "[case table_cut.tsv]: 3 rows, 4 expected from the grid\
    (1 l, 1 vsb, 2 vds, 2 vgs)"

test lookup-6.7 {a table cut within its last row fails} -body {
    orcalu::lookup::open [case table_cut_line.tsv]
} -returnCodes error -result "[case table_cut_line.tsv]:14: 6 columns, 14 expected"

test lookup-6.8 {a missing header key fails} -body {
    orcalu::lookup::open [case table_no_width.tsv]
} -returnCodes error -result "[case table_no_width.tsv]: header key finger_width is missing"

test lookup-6.9 {an unknown column set fails} -body {
    orcalu::lookup::open [case table_columns.tsv]
} -returnCodes error -match glob -result "[case table_columns.tsv]:10: unknown column set *vt vdsat*"

test lookup-6.10 {grid values in rows are compared as numbers} -body {
    orcalu::lookup::value [orcalu::lookup::open [case table_spelled.tsv]] ID L 0.5 VDS 1 VGS 0.8
} -match near -result 1.2e-5

test lookup-6.11 {a header naming another device fails} -body {
    orcalu::lookup::open [case table_grid.tsv] pfet_01v8
} -returnCodes error -result "[case table_grid.tsv]: the table is for\
    sky130_fd_pr__nfet_01v8, not pfet_01v8"

test lookup-6.12 {a header naming another corner fails} -body {
    orcalu::lookup::open [case table_grid.tsv] nfet_01v8 ff_hot
} -returnCodes error -result "[case table_grid.tsv]: the table is for corner tt, not ff_hot"

test lookup-6.13 {a table filed under another device fails} -body {
    orcalu::lookup::table pfet_01v8 tt [case table_folder]
} -returnCodes error -result "[case table_folder/pfet_01v8/tt.tsv]: the table is for\
    sky130_fd_pr__nfet_01v8, not pfet_01v8"

test lookup-6.14 {a table filed under another corner fails} -body {
    orcalu::lookup::table nfet_01v8 ss_cold [case table_folder]
} -returnCodes error -result "[case table_folder/nfet_01v8/ss_cold.tsv]: the table is for\
    corner tt, not ss_cold"

test lookup-6.15 {a missing table asks for make tables} -body {
    orcalu::lookup::table nfet_01v8 ff_hot $runs
} -returnCodes error -result "[file join $runs nfet_01v8 ff_hot.tsv] is missing,\
    run make tables to build it"

test lookup-6.16 {a missing file given by path fails} -body {
    orcalu::lookup::open [case table_missing.tsv]
} -returnCodes error -result "[case table_missing.tsv]: table is missing or unreadable"

test lookup-6.17 {short and full device names open the same table} -body {
    expr {[orcalu::lookup::open [case table_grid.tsv] nfet_01v8 tt] eq
        [orcalu::lookup::open [case table_grid.tsv] sky130_fd_pr__nfet_01v8 tt]}
} -result 1

test lookup-6.18 {a table is read once for every spelling of its path} -body {
    set first [orcalu::lookup::open [case table_grid.tsv]]
    set again [orcalu::lookup::open [file join $cases table_folder .. table_grid.tsv]]
    expr {$first eq $again}
} -result 1

test lookup-6.19 {a rewritten table is read again} -setup {
    set path [file join $runs rewritten.tsv]
    file copy -force [case table_tiny.tsv] $path
} -body {
    set before [orcalu::lookup::value [orcalu::lookup::open $path] ID L 0.5 VDS 0.5 VGS 0.8]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"\t1e-5\t1e-4" "\t1.5e-5\t1e-4"} $text]
    close $channel
    set after [orcalu::lookup::value [orcalu::lookup::open $path] ID L 0.5 VDS 0.5 VGS 0.8]
    list $before $after
} -match near -result {1e-5 1.5e-5}

test lookup-6.20 {a table that no longer reads leaves no handle} -setup {
    set path [file join $runs spoiled.tsv]
    file copy -force [case table_tiny.tsv] $path
} -body {
    set handle [orcalu::lookup::open $path]
    file copy -force [case table_cut.tsv] $path
    catch {orcalu::lookup::open $path}
    orcalu::lookup::value $handle ID L 0.5 VDS 0.5 VGS 0.8
} -returnCodes error -result "no opened table has the handle 'table*'" -match glob

# table_folder/nfet_01v8/tt.tsv holds id 1.2e-6 at VDS 1, VGS 0.4
test lookup-6.21 {lookup by device and corner reads the default folder} -setup {
    set saved $orcalu::lookup::default_folder
    set orcalu::lookup::default_folder [case table_folder]
} -body {
    orcalu::lookup sky130_fd_pr__nfet_01v8 tt ID L 0.5 VDS 1 VGS 0.4
} -cleanup {
    set orcalu::lookup::default_folder $saved
} -match near -result 1.2e-6

test lookup-6.22 {the default folder is build/tables} -body {
    expr {$orcalu::lookup::default_folder eq [file join $root build tables]}
} -result 1

# -----------------------------------------------------------------------------
# Known devices and corners
# -----------------------------------------------------------------------------

proc with_limits {path script} {
    set saved $orcalu::lookup::limits
    set orcalu::lookup::limits $path
    try {
        uplevel 1 $script
    } finally {
        set orcalu::lookup::limits $saved
    }
}

proc limits_file {name corners} {
    set lines {}
    foreach corner $corners {
        lappend lines {[[corner]]} "name = \"$corner\"" {process = "tt"} {vdd = 1.8} {temp = 27}
    }
    set path [file join $::runs $name.toml]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test lookup-8.1 {an unknown device is named and the grid's devices listed} -body {
    orcalu::lookup::table nfet ss_cold $runs
} -returnCodes error -result {unknown device 'nfet' (devices: nfet_01v8, pfet_01v8)}

test lookup-8.2 {a lookup by an unknown device names it} -body {
    orcalu::lookup nfet tt ID L 0.5 VDS 1 VGS 0.4
} -returnCodes error -result {unknown device 'nfet' (devices: nfet_01v8, pfet_01v8)}

test lookup-8.3 {a device of the kit without a table is unknown} -body {
    orcalu::lookup::table sky130_fd_pr__nfet_g5v0d10v5 tt $runs
} -returnCodes error -result {unknown device 'sky130_fd_pr__nfet_g5v0d10v5' (devices: nfet_01v8, pfet_01v8)}

test lookup-8.4 {an unknown corner is named and the specification's corners listed} -body {
    orcalu::lookup::table nfet_01v8 typical $runs
} -returnCodes error -result {unknown corner 'typical' (corners of preamp.limits.toml:\
    tt, ss_cold, ss_hot, ff_cold, ff_hot)}

test lookup-8.5 {a known device and corner without a table ask for make tables} -body {
    orcalu::lookup::table sky130_fd_pr__pfet_01v8 ss_cold $runs
} -returnCodes error -result "[file join $runs pfet_01v8 ss_cold.tsv] is missing,\
    run make tables to build it"

test lookup-8.6 {the corners follow the limits file when it changes} -body {
    set path [limits_file corners {tt}]
    with_limits $path {
        catch {orcalu::lookup::table nfet_01v8 ss_cold $runs} first
        limits_file corners {tt ss_cold}
        catch {orcalu::lookup::table nfet_01v8 ss_cold $runs} second
    }
    list $first $second
} -result [list {unknown corner 'ss_cold' (corners of corners.toml: tt)} \
    "[file join $runs nfet_01v8 ss_cold.tsv] is missing, run make tables to build it"]

test lookup-8.7 {a missing limits file fails} -body {
    with_limits [file join $runs absent.toml] {
        orcalu::lookup::table nfet_01v8 tt $runs
    }
} -returnCodes error -result "limits file [file join $runs absent.toml] is missing or unreadable"

test lookup-8.8 {a garbled limits file fails} -body {
    with_limits [case spec_garbled_line.toml] {
        orcalu::lookup::table nfet_01v8 tt $runs
    }
} -returnCodes error -result "[case spec_garbled_line.toml]:8: cannot read 'vdd       1.80'"

# -----------------------------------------------------------------------------
# Quantity and point names
# -----------------------------------------------------------------------------

test lookup-7.1 {an unknown quantity fails} -body {
    grid VT L 0.5 VDS 0.5 VGS 0.8
} -returnCodes error -match glob -result "[case table_grid.tsv]: unknown quantity VT *"

test lookup-7.2 {a ratio of an unknown quantity fails} -body {
    grid GM_IDS L 0.5 VDS 0.5 VGS 0.8
} -returnCodes error -match glob -result "[case table_grid.tsv]: unknown quantity GM_IDS *"

test lookup-7.3 {a point without a key fails} -body {
    grid ID L 0.5 VDS 0.5
} -returnCodes error -result "[case table_grid.tsv]: the point 'L 0.5 VDS 0.5'\
    needs exactly one of VGS, GM_ID, ID_W"

test lookup-7.4 {a point with two keys fails} -body {
    grid ID L 0.5 VDS 0.5 VGS 0.8 GM_ID 10
} -returnCodes error -result "[case table_grid.tsv]: the point 'L 0.5 VDS 0.5 VGS 0.8 GM_ID 10'\
    needs exactly one of VGS, GM_ID, ID_W"

test lookup-7.5 {a name given twice fails} -body {
    grid ID L 0.5 VDS 0.5 VGS 0.8 vgs 0.7
} -returnCodes error -result "[case table_grid.tsv]: VGS is given twice in the point\
    'L 0.5 VDS 0.5 VGS 0.8 vgs 0.7'"

test lookup-7.6 {a point without its length fails} -body {
    grid ID VDS 0.5 VGS 0.8
} -returnCodes error -result "[case table_grid.tsv]: the point 'VDS 0.5 VGS 0.8' lacks L"

test lookup-7.7 {an unknown point name fails} -body {
    grid ID L 0.5 VDS 0.5 VBS 0 VGS 0.8
} -returnCodes error -match glob -result "[case table_grid.tsv]: unknown name VBS in the point *"

test lookup-7.8 {a point value that is not a number fails} -body {
    grid ID L 0.5 VDS 0.5O VGS 0.8
} -returnCodes error -result "[case table_grid.tsv]: VDS '0.5O' in the point\
    'L 0.5 VDS 0.5O VGS 0.8' is not a number"

cleanupTests
