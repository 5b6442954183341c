# =============================================================================
# pending.test   rows of the pending list against the lock
# =============================================================================

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set pending [file join $root signoff pending]
set locked  [file join $root tests fixtures locked_pending]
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

# signoff lock compares a project with the lock in ../shared beside it, so
# a small tree is built with the locked list of the fixture as its lock.
proc lock_verdict {pending_text} {
    global root runs locked
    file delete -force $runs
    set lock [file join $runs shared lock signoff]
    set project [file join $runs project signoff]
    file mkdir $lock $project
    file copy [file join $root signoff preamp.limits.toml] $lock
    file copy [file join $root signoff preamp.limits.toml] $project
    file copy $locked [file join $lock pending]
    put [file join $project pending] $pending_text

    set home [pwd]
    cd [file dirname $project]
    try {
        set status [catch {exec signoff lock 2>@1} output]
    } finally {
        cd $home
    }
    set verdicts [regexp -all -inline -line {^LOCK \S+} $output]
    if {[llength $verdicts] != 1} {
        error "signoff lock gave no verdict: $output"
    }
    return [list [lindex $verdicts 0] $status]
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

test pending-1.3 {the crossing row and the draws of seed 20261223 stand on the pending list} -body {
    set rows [rows $pending]
    lmap key {crossing:idd_active_ss_cold_rlow draw:startup_short draw:switch_half} {dict exists $rows $key}
} -result {1 1 1}

test pending-1.4 {a row without a reason fails the reader} -body {
    file mkdir $runs
    put [file join $runs bare] "stretch:dnl\n"
    rows [file join $runs bare]
} -returnCodes error -result "bare:1: a row needs a key and a reason"

# -----------------------------------------------------------------------------
# Lock
# -----------------------------------------------------------------------------

test pending-2.1 {signoff lock passes on the pending list} -body {
    lock_verdict [slurp $pending]
} -result {{LOCK PASS} 0}

test pending-2.2 {signoff lock fails on a row that the lock does not hold} -body {
    lock_verdict "[slurp $pending]preamp:spec:zin_1mhz    not on the lock\n"
} -result {{LOCK FAIL} 1}

test pending-2.3 {signoff lock fails on a met preamplifier row} -body {
    lock_verdict "[slurp $pending]preamp:spec:gain_code16    met today\n"
} -result {{LOCK FAIL} 1}

cleanupTests
