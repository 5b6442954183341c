# =============================================================================
# pending.test   rows of the pending list
# =============================================================================

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set pending [file join $root signoff pending]
set runs    [file join $root build tests pending]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc put {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One row a line: the key, then its reason.
proc rows {path} {
    set rows [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "[file tail $path]:$number: a row needs a key and a reason"
        }
        dict set rows $key $reason
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

test pending-1.1 {the stretch row gain_spread, measured by the match bench and met, has left the list} -body {
    dict exists [rows $pending] stretch:gain_spread
} -result 0

test pending-1.2 {of the draw of seed 20261222 only the survivor no row catches stands on the list} -body {
    set rows [rows $pending]
    lmap key {draw:bit2_unit_half draw:rc_segment_short} {dict exists $rows $key}
} -result {0 1}

test pending-1.3 {the crossing row and the draw of seed 20261223 stand on the pending list} -body {
    set rows [rows $pending]
    lmap key {crossing:idd_active_ss_cold_rlow draw:switch_half} {dict exists $rows $key}
} -result {1 1}

test pending-1.8 {the start-up short of seed 20261223 has left the list with xsup1} -body {
    dict exists [rows $pending] draw:startup_short
} -result 0

test pending-1.5 {the misses of make crossings at 2ad3501 stand on the list by name} -body {
    set rows [rows $pending]
    lmap key {crossing:zin_ss_cold_rlow crossing:wake_detector crossing:peaking_detector} {dict exists $rows $key}
} -result {1 1 1}

test pending-1.6 {the supply row of the crossing no longer speaks of Zin} -body {
    string match -nocase *zin* [dict get [rows $pending] crossing:idd_active_ss_cold_rlow]
} -result 0

test pending-1.7 {the survivors of the draw of seed 20261224 stand on the list} -body {
    set rows [rows $pending]
    list [dict exists $rows draw:cref_half] \
        [string match *xswp1* [dict get $rows draw:switch_half]] \
        [string match *20261224* [dict get $rows draw:rc_segment_short]]
} -result {1 1 1}

test pending-1.4 {a row without a reason fails the reader} -body {
    file mkdir $runs
    put [file join $runs bare] "stretch:dnl\n"
    rows [file join $runs bare]
} -returnCodes error -result "bare:1: a row needs a key and a reason"

cleanupTests
