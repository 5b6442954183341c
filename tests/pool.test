# =============================================================================
# pool.test   ngspice job pool and figure reader
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests pool]
file delete -force $runs

proc folder {name} {
    return [file join $::runs $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc divider {title top bottom} {
    return [join [list "* $title" \
        "vin in 0 1.8" \
        "rtop in mid $top" \
        "rbot mid 0 $bottom" \
        ".control" "op" "let vmid = v(mid)" "print vmid" ".endc" ".end"] \n]\n
}

# A stand-in for ngspice, placed first on PATH, for the cases that the real
# one cannot produce on demand.
proc stand_in {script body} {
    set bin [file join $::runs bin_$script]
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

proc children {} {
    set names {}
    foreach line [split [exec ps --ppid [pid] -o stat=,comm=] \n] {
        lassign $line state command
        if {$command ne "ps" && $command ne ""} {
            lappend names "$command $state"
        }
    }
    return $names
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

test pool-1.1 {two decks run and return their figures} -body {
    set results [orcalu::pool::run [list \
        [list [folder half] [divider half 1k 1k] vmid] \
        [list [folder third] [divider third 2k 1k] vmid]]]
    list [lsort [dict keys $results]] \
        [format %.4f [dict get $results [folder half] vmid]] \
        [format %.4f [dict get $results [folder third] vmid]]
} -result [list [lsort [list [folder half] [folder third]]] 0.9000 0.6000]

test pool-1.2 {every run folder holds .spiceinit, deck.sp and run.log} -body {
    set deck [divider files 1k 1k]
    orcalu::pool::run [list [list [folder files] $deck vmid]]
    list [slurp [file join [folder files] .spiceinit]] \
        [expr {[slurp [file join [folder files] deck.sp]] eq $deck}] \
        [regexp -line {^vmid = 9\.0+e-01$} [slurp [file join [folder files] run.log]]]
} -result [list "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n" 1 1]

test pool-1.3 {old run files are removed before a run} -body {
    file mkdir [folder stale]
    close [open [file join [folder stale] old.raw] w]
    close [open [file join [folder stale] .old] w]
    orcalu::pool::run [list [list [folder stale] [divider stale 1k 1k] vmid]]
    lsort [concat \
        [glob -nocomplain -tails -directory [folder stale] -types f *] \
        [glob -nocomplain -tails -directory [folder stale] -types {f hidden} *]]
} -result {.spiceinit deck.sp run.log}

test pool-1.4 {no child process is left after a run} -body {
    set jobs {}
    foreach name {a b c d} {
        lappend jobs [list [folder reap_$name] [divider $name 1k 1k] vmid]
    }
    lappend jobs [list [folder reap_bad] "* bad\nfoo bar\n.end\n" vmid]
    catch {orcalu::pool::run $jobs}
    children
} -result {}

test pool-1.5 {an empty job list returns an empty dict} -body {
    orcalu::pool::run {}
} -result {}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

test pool-2.1 {a deck with a syntax error fails and names its folder} -body {
    orcalu::pool::run [list \
        [list [folder good] [divider good 1k 1k] vmid] \
        [list [folder syntax] "* syntax\nvin in 0 1.8\nfoo bar baz\n.end\n" vmid]]
} -returnCodes error -match glob -result "*1 of 2 runs*[folder syntax]: Error*"

test pool-2.2 {a failure report leaves the good folder out} -body {
    catch {orcalu::pool::run [list \
        [list [folder good] [divider good 1k 1k] vmid] \
        [list [folder syntax] "* syntax\nfoo bar baz\n.end\n" vmid]]} message
    string first "[folder good]:" $message
} -result -1

test pool-2.3 {every failed folder is named with its first error line} -body {
    catch {orcalu::pool::run [list \
        [list [folder first] "* first\nfoo bar baz\n.end\n" lost] \
        [list [folder second] [join {
            "* second" "vin in 0 1.8" "rtop in 0 1k"
            .control op "let lost = v(nowhere)" .endc .end
        } \n] lost]]} message
    list [regexp -line "^  [folder first]: Error: not enough parameters in line\$" $message] \
        [regexp -line "^  [folder second]: Error" $message]
} -result {1 1}

test pool-2.4 {a non-zero exit fails even without an error line} -body {
    orcalu::pool::run [list [list [folder quit] \
        "* quit\nvin in 0 1.8\nrtop in 0 1k\n.control\nop\nquit 3\n.endc\n.end\n" done]]
} -returnCodes error -match glob -result "*[folder quit]: exit status 3*"

test pool-2.5 {a run without output fails} -body {
    with_path [stand_in silent "exit 0"] {
        orcalu::pool::run [list [list [folder silent] "* silent\n.end\n" done]]
    }
} -returnCodes error -match glob -result "*[folder silent]: no output*"

test pool-2.6 {an interrupted run fails} -body {
    with_path [stand_in interrupted "echo 'Simulation interrupted'"] {
        orcalu::pool::run [list [list [folder interrupted] "* interrupted\n.end\n" done]]
    }
} -returnCodes error -match glob -result "*[folder interrupted]: Simulation interrupted*"

test pool-2.7 {a lower-case error: line fails} -body {
    with_path [stand_in lower "echo 'vmid = 1'\necho 'deck.sp:3: error: unknown'"] {
        orcalu::pool::run [list [list [folder lower] "* lower\n.end\n" vmid]]
    }
} -returnCodes error -match glob -result "*[folder lower]: deck.sp:3: error: unknown*"

test pool-2.8 {a missing ngspice fails the job, not the pool} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $runs empty_path]
    try {
        orcalu::pool::run [list [list [folder missing] "* missing\n.end\n" done]]
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -match glob -result "*[folder missing]: cannot start ngspice*"

test pool-2.9 {a child waiting on its input gets end of file} -body {
    set script [join {
        "if timeout 20 cat > input.txt"
        "then echo 'input = 0'"
        "else echo 'Error: input left open'"
        "fi"
    } \n]
    with_path [stand_in input $script] {
        dict get [orcalu::pool::run [list [list [folder input] "* input\n.end\n" input]]] [folder input]
    }
} -result {input 0.0}

test pool-2.10 {a job of five parts fails} -body {
    orcalu::pool::run [list [list [folder odd] "* odd\n.end\n" done {echo done = 1} extra]]
} -returnCodes error -match glob -result "a job is a run folder, a deck, the figures*"

test pool-2.11 {two jobs in one folder fail before any run} -body {
    orcalu::pool::run [list [list [folder twice] "* a\n.end\n" done] \
        [list [folder twice]/. "* b\n.end\n" done]]
} -returnCodes error -match glob -result "*given to two jobs*"

test pool-2.12 {a job without figure names fails before any run} -body {
    file delete -force [folder unnamed]
    list [catch {orcalu::pool::run [list [list [folder unnamed] [divider unnamed 1k 1k] {}]]} message] \
        [string match "a job is a run folder, a deck, the figures*" $message] \
        [file exists [folder unnamed]]
} -result {1 1 0}

test pool-2.16 {a save that ngspice refuses for too many names fails the job} -body {
    set names [lrepeat 1200 v(mid)]
    orcalu::pool::run [list [list [folder refused] [join [list "* refused save" "vin in 0 1.8" \
        "rtop in mid 1k" "rbot mid 0 1k" .control "save [join $names { }]" op \
        "let vmid = v(mid)" "print vmid" .endc .end] \n]\n vmid]]
} -returnCodes error -match glob -result "*[folder refused]: save: too many args*"

# -----------------------------------------------------------------------------
# Follow-up commands
# -----------------------------------------------------------------------------

test pool-2.13 {a follow-up command runs in the folder after ngspice and adds figures} -body {
    set results [orcalu::pool::run [list [list [folder then] [divider then 1k 1k] {vmid lines} \
        {sh -c {echo "lines = $(wc -l < deck.sp)"}}]]]
    list [format %.4f [dict get $results [folder then] vmid]] \
        [expr {int([dict get $results [folder then] lines])}]
} -result {0.9000 10}

test pool-2.14 {a failing follow-up command fails the job} -body {
    orcalu::pool::run [list [list [folder then_fails] [divider then_fails 1k 1k] vmid {sh -c {exit 3}}]]
} -returnCodes error -match glob -result "*[folder then_fails]: exit status 3*"

test pool-2.15 {no follow-up command runs after a failed ngspice} -body {
    catch {orcalu::pool::run [list [list [folder then_skipped] "* bad\nfoo bar baz\n.end\n" vmid \
        {sh -c {touch ran}}]]} message
    list [file exists [file join [folder then_skipped] ran]] [string match "*Error*" $message]
} -result {0 1}

# -----------------------------------------------------------------------------
# Workers
# -----------------------------------------------------------------------------

# The stand-in logs its start and end, so the largest number of runs at one
# time can be counted afterwards.
proc overlap {workers count} {
    set log [file join $::runs events_$workers]
    file delete $log
    set ::env(ORCALU_EVENTS) $log
    set jobs {}
    for {set job 0} {$job < $count} {incr job} {
        lappend jobs [list [folder overlap_${workers}_$job] "* overlap\n.end\n" done]
    }
    set saved $orcalu::pool::workers
    set orcalu::pool::workers $workers
    try {
        set script [join {
            {echo start >> "$ORCALU_EVENTS"}
            {sleep 0.3}
            {echo end >> "$ORCALU_EVENTS"}
            {echo 'done = 1'}
        } \n]
        with_path [stand_in overlap $script] {
            orcalu::pool::run $jobs
        }
    } finally {
        set orcalu::pool::workers $saved
    }
    set running 0
    set most 0
    foreach event [split [string trim [slurp $log]] \n] {
        incr running [expr {$event eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    return $most
}

test pool-3.1 {two workers run two jobs at a time and no more} -body {
    overlap 2 5
} -result 2

test pool-3.2 {one worker runs one job at a time} -body {
    overlap 1 3
} -result 1

test pool-3.3 {a worker count of zero fails} -body {
    set saved $orcalu::pool::workers
    set orcalu::pool::workers 0
    try {
        orcalu::pool::run [list [list [folder zero] [divider zero 1k 1k] vmid]]
    } finally {
        set orcalu::pool::workers $saved
    }
} -returnCodes error -match glob -result "*worker count '0'*"

# ORCALU_WORKERS is read when the package loads, so each case loads it in
# a child of its own.
proc workers_in_child {setting} {
    return [exec env {*}$setting [info nameofexecutable] << [join [list \
        [list lappend auto_path [file join $::root lib]] \
        {package require orcalu} \
        {puts [orcalu::pool::limit]}] \n]]
}

test pool-3.4 {ORCALU_WORKERS sets the worker count} -body {
    workers_in_child ORCALU_WORKERS=1
} -result 1

test pool-3.5 {an ORCALU_WORKERS of zero fails} -body {
    workers_in_child ORCALU_WORKERS=0
} -returnCodes error -match glob -result "*worker count '0'*"

test pool-3.6 {a garbled ORCALU_WORKERS fails} -body {
    workers_in_child ORCALU_WORKERS=two
} -returnCodes error -match glob -result "*worker count 'two'*"

test pool-3.7 {the default worker count is the number of cores} -body {
    workers_in_child {-u ORCALU_WORKERS}
} -result [exec nproc]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test pool-4.1 {figures reads print and meas lines} -body {
    orcalu::sim::figures [join {
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "No. of Data Rows : 1"
        "zin_1mhz_ohm        =  6.47e+01"
        "gain_code16 = 1.0078e+00"
        "zin_max_ohm         =  7.040557e+02 at=  1.000000e+04"
        "@m.xn.msky130_fd_pr__nfet_01v8[gm] = 5.1472592568e-04"
        "idd_pd_ua = -3.2e-3"
    } \n] {zin_1mhz_ohm gain_code16 zin_max_ohm @m.xn.msky130_fd_pr__nfet_01v8[gm] idd_pd_ua}
} -result [list zin_1mhz_ohm 64.7 gain_code16 1.0078 zin_max_ohm 704.0557 \
    @m.xn.msky130_fd_pr__nfet_01v8\[gm\] 0.00051472592568 idd_pd_ua -0.0032]

test pool-4.2 {figures returns the names asked for in their order} -body {
    orcalu::sim::figures "b = 2\na = 1\nc = 3\n" {c a}
} -result {c 3.0 a 1.0}

test pool-4.3 {lines of names not asked for are passed over} -body {
    orcalu::sim::figures "Stack = 0 bytes.\nvmid = 9.0e-01\nother = failed\n" vmid
} -result {vmid 0.9}

foreach {number value} {
    1 {failed}
    2 {6.47e+01x}
    3 {1.0e+00,-1.25e-02}
    4 {}
    5 {nan}
    6 {inf}
    7 {6.47e+01 at}
    8 {-nan}
    9 {0x10}
    10 {1e999}
} {
    test pool-4.4.$number "figures fails on the value '$value'" -body {
        orcalu::sim::figures "zin_1mhz_ohm = $value\n" zin_1mhz_ohm
    } -returnCodes error \
        -result "figure zin_1mhz_ohm has no readable value: '[string trim "zin_1mhz_ohm = $value"]'"
}

test pool-4.5 {a figure that is not printed fails} -body {
    orcalu::sim::figures "gain_code16 = 1.0\n" {gain_code16 gain_code63}
} -returnCodes error -result "figure gain_code63 is missing"

test pool-4.6 {figures without names fails} -body {
    orcalu::sim::figures "gain_code16 = 1.0\n" {}
} -returnCodes error -result "no figure names are given"

test pool-4.7 {a figure printed twice with one value is read once} -body {
    orcalu::sim::figures "tok = 2.5e-09\ntok = 2.5e-09\n" tok
} -result {tok 2.5e-9}

# ngspice prints a measure with six digits and the same vector with more,
# so two printings agree within half a unit of the coarser last digit.
foreach {number first second} {
    1 2.23543e-09  2.235434e-09
    2 2.235434e-09 2.23543e-09
    3 2.23543e-09  2.235435e-09
    4 64.7         6.47e+01
} {
    test pool-4.8.$number "$first and $second are one value" -body {
        orcalu::sim::figures "tok = $first\ntok = $second\n" tok
    } -result [list tok [expr {double($first)}]]
}

foreach {number first second} {
    1 2.23543e-09  2.235436e-09
    2 2.235436e-09 2.23543e-09
    3 2.23543e-09  2.235424e-09
    4 1.0          1.06
    5 1.06         1.0
} {
    test pool-4.9.$number "$first and $second are two values" -body {
        orcalu::sim::figures "tok = $first\ntok = $second\n" tok
    } -returnCodes error -result "figure tok is printed twice with different values:\
        'tok = $first' and 'tok = $second'"
}

# -----------------------------------------------------------------------------
# Expected figures through the pool
# -----------------------------------------------------------------------------

proc control_deck {title lines} {
    return [join [concat [list "* $title" "vin in 0 1.8" "rtop in mid 1k" "rbot mid 0 1k" \
        .control op "let vmid = v(mid)"] $lines [list .endc .end]] \n]\n
}

test pool-6.1 {a good deck passes with its figures} -body {
    orcalu::pool::run [list [list [folder expect_good] \
        [control_deck good {"let vtop = v(in)" "print vmid" "print vtop"}] {vmid vtop}]]
} -result [list [folder expect_good] {vmid 0.9 vtop 1.8}]

test pool-6.2 {a failed measure fails the run} -body {
    orcalu::pool::run [list [list [folder expect_meas] [join {
        "* failed measure" "vin in 0 pulse(0 1 1n 1n 1n 5n 20n)" "r1 in out 1k" "c1 out 0 1p"
        .control "tran 0.1n 40n" "meas tran tnever when v(out)=5 rise=1"
        "meas tran tok when v(out)=0.5 rise=1" "print tok" .endc .end
    } \n] {tok}]]
} -returnCodes error -match glob -result "*1 of 1 runs:\n  [folder expect_meas]: *"

test pool-6.3 {a failed measure line alone fails the run} -body {
    set script "echo 'tok = 1e-09'\necho ' meas tran tnever when v(out)=5 rise=1 failed!'"
    with_path [stand_in meas $script] {
        orcalu::pool::run [list [list [folder expect_meas_line] "* meas\n.end\n" tok]]
    }
} -returnCodes error -result "ngspice failed in 1 of 1 runs:\n  [folder expect_meas_line]:\
    meas tran tnever when v(out)=5 rise=1 failed!"

test pool-6.4 {a netlist measure that fails fails the run} -body {
    set script "echo 'tok = 1e-09'\necho ' .meas tran tnever when v(out)=5 rise=1 failed!'"
    with_path [stand_in dotmeas $script] {
        orcalu::pool::run [list [list [folder expect_dotmeas] "* meas\n.end\n" tok]]
    }
} -returnCodes error -result "ngspice failed in 1 of 1 runs:\n  [folder expect_dotmeas]:\
    .meas tran tnever when v(out)=5 rise=1 failed!"

test pool-6.5 {an Error line fails the run although its figures are there} -body {
    orcalu::pool::run [list [list [folder expect_error] \
        [control_deck error {"print vmid" "let lost = v(nowhere)"}] vmid]]
} -returnCodes error -match glob -result "*1 of 1 runs:\n  [folder expect_error]: Error*"

test pool-6.6 {a Fatal line fails the run} -body {
    with_path [stand_in fatal "echo 'vmid = 1'\necho 'Fatal error: out of memory'"] {
        orcalu::pool::run [list [list [folder expect_fatal] "* fatal\n.end\n" vmid]]
    }
} -returnCodes error -result "ngspice failed in 1 of 1 runs:\n  [folder expect_fatal]:\
    Fatal error: out of memory"

test pool-6.7 {a missing figure fails the run} -body {
    orcalu::pool::run [list [list [folder expect_missing] \
        [control_deck missing {"print vmid"}] {vmid vtop}]]
} -returnCodes error -result "ngspice failed in 1 of 1 runs:\n  [folder expect_missing]:\
    figure vtop is missing"

test pool-6.8 {a figure printed twice with different values fails the run} -body {
    orcalu::pool::run [list [list [folder expect_twice] \
        [control_deck twice {"print vmid" "let vmid = vmid * 2" "print vmid"}] vmid]]
} -returnCodes error -result "ngspice failed in 1 of 1 runs:\n  [folder expect_twice]:\
    figure vmid is printed twice with different values: 'vmid = 9.000000e-01'\
    and 'vmid = 1.800000e+00'"

test pool-6.9 {a figure of nan fails the run} -body {
    orcalu::pool::run [list [list [folder expect_nan] \
        [control_deck nan {"print vmid" "echo vtop = nan"}] {vmid vtop}]]
} -returnCodes error -result "ngspice failed in 1 of 1 runs:\n  [folder expect_nan]:\
    figure vtop has no readable value: 'vtop = nan'"

test pool-6.10 {one bad run of three is named alone} -body {
    catch {orcalu::pool::run [list \
        [list [folder expect_a] [control_deck a {"print vmid"}] vmid] \
        [list [folder expect_b] [control_deck b {"print vmid"}] {vmid vtop}] \
        [list [folder expect_c] [control_deck c {"print vmid"}] vmid]]} message
    list [regexp {1 of 3 runs} $message] [string first [folder expect_a]: $message] \
        [regexp "[folder expect_b]: figure vtop is missing" $message] \
        [string first [folder expect_c]: $message]
} -result {1 -1 1 -1}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

test pool-5.1 {a deck holds title, corner header, includes and body in order} -body {
    set corner {name tt process tt vdd 1.80 temp 27}
    set deck [orcalu::sim::deck "* title" $corner "x1 a b c\n.end" [list views/preamp/preamp.spice]]
    set lines [split $deck \n]
    list [lindex $lines 0] \
        [expr {[string first [string trimright [orcalu::kit::header $corner] \n] $deck] == 8}] \
        [lindex $lines end-3] [lindex $lines end-2] [lindex $lines end-1] [lindex $lines end]
} -result [list "* title" 1 ".include \"[file normalize views/preamp/preamp.spice]\"" "x1 a b c" ".end" ""]

test pool-5.2 {a deck title of two lines fails} -body {
    orcalu::sim::deck "* one\n* two" {name tt process tt vdd 1.80 temp 27} ".end"
} -returnCodes error -match glob -result "*one line*"

test pool-5.3 {a deck of an unknown corner process fails} -body {
    orcalu::sim::deck "* title" {name bad process xx vdd 1.80 temp 27} ".end"
} -returnCodes error -match glob -result "*unknown process 'xx'*"

cleanupTests
