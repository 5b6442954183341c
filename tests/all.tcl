# =============================================================================
# all.tcl   runs every test file and sums the results
# =============================================================================

set tests [file dirname [file normalize [info script]]]
set root  [file dirname $tests]
cd $root

# -----------------------------------------------------------------------------
# Listed misses
# -----------------------------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "[file tail $path]:$number: a miss needs a test name and a reason"
        }
        if {[dict exists $misses $name]} {
            error "[file tail $path]:$number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# -----------------------------------------------------------------------------
# One test file
# -----------------------------------------------------------------------------

# Every file runs in its own tclsh, so a file that leaves state behind or
# dies cannot disturb the others.  Passed tests are listed as well, to tell
# a listed miss that passes again.
proc run_file {file} {
    set command [list [info nameofexecutable] $file -verbose {pass body skip error}]
    set channel [open |[concat $command [list 2>@1]]]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message]} {
        set status $message
    }

    set result [dict create output $output status $status summary {} \
        passed {} failed {} details {}]
    set current ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+)\s.*FAILED$} $line -> name]} {
            if {$current eq $name} {
                dict set result details $name "[dict get $result details $name]$line\n"
                set current ""
                continue
            }
            if {$name ni [dict get $result failed]} {
                dict lappend result failed $name
            }
            set current $name
            dict set result details $name ""
        }
        if {$current ne ""} {
            dict set result details $current "[dict get $result details $current]$line\n"
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict lappend result passed $name
        }
        set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
        if {[regexp $pattern $line -> total passed skipped failed]} {
            dict set result summary [dict create total $total passed $passed \
                skipped $skipped failed $failed]
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

if {[catch {read_misses [file join $tests misses]} misses]} {
    puts "misses: $misses"
    puts "0 passed, 0 failed"
    exit 2
}

set passed 0
set failed 0
set skipped 0
set failures {}
set passes {}
set broken {}
set details {}

foreach file [lsort [glob -directory $tests *.test]] {
    set name [file tail $file]
    set result [run_file $file]
    set summary [dict get $result summary]
    if {$summary eq "" || [dict get $result status] ne "0"} {
        lappend broken $name
        puts [format "%-20s cannot be run" $name]
        puts [string trimright [dict get $result output]]
        if {$summary eq ""} {
            incr failed
            continue
        }
    }
    incr passed  [dict get $summary passed]
    incr failed  [dict get $summary failed]
    incr skipped [dict get $summary skipped]
    lappend failures {*}[dict get $result failed]
    lappend passes {*}[dict get $result passed]
    set details [dict merge $details [dict get $result details]]
    puts [format "%-20s %3d passed, %3d failed, %3d skipped" $name \
        [dict get $summary passed] [dict get $summary failed] [dict get $summary skipped]]
}

set unlisted {}
foreach name $failures {
    if {![dict exists $misses $name]} {
        lappend unlisted $name
    }
}
if {[llength $unlisted]} {
    puts "\nFailures not listed in tests/misses:\n"
    foreach name $unlisted {
        puts -nonewline [dict get $details $name]
    }
}

if {[llength $failures]} {
    puts "\nFailed tests:"
    foreach name $failures {
        puts "    $name[expr {[dict exists $misses $name] ? "  (listed miss)" : ""}]"
    }
}

if {[dict size $misses]} {
    puts "\nListed misses:"
    dict for {name reason} $misses {
        if {$name in $failures} {
            set state "fails"
        } elseif {$name in $passes} {
            set state "passes now"
        } else {
            set state "not run"
        }
        puts [format "    %-24s %-11s %s" $name $state $reason]
    }
}

if {$skipped} {
    puts "\nSkipped tests: $skipped"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
