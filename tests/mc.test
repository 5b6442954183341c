# =============================================================================
# mc.test   the summary of `make mc` on written sample folders
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests mc]
file delete -force $runs
file mkdir $runs

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A `signoff sim --out` folder of one bench at one corner, a sample a list
# of "name = value" lines.
proc samples {folder bench corner lines} {
    set sample 0
    foreach sample_lines $lines {
        incr sample
        put [file join $folder spec $bench ${corner}_sample_$sample run.log] [join $sample_lines \n]\n
    }
    return $folder
}

# Gains 1, 2, 3 and 4 have mean 2.5 and sigma sqrt(5/3) = 1.290994 over
# n - 1, so sigma/mean is 0.516398.
test mc-1.1 {mean and sigma over n - 1 of four values} -body {
    set stats [orcalu::mc::stats {1 1.0 2 2.0 3 3.0 4 4.0}]
    list [format %.6f [dict get $stats mean]] [format %.6f [dict get $stats sigma]]
} -result {2.500000 1.290994}

test mc-1.2 {the least and greatest with their samples, the least first} -body {
    set stats [orcalu::mc::stats {1 0.9 2 3.0 3 1.5}]
    list [dict get $stats least_at] [dict get $stats least] [dict get $stats greatest_at]
} -result {1 0.9 2}

test mc-1.3 {the least and greatest with their samples, the least last} -body {
    set stats [orcalu::mc::stats {1 3.0 2 1.5 3 0.9}]
    list [dict get $stats least_at] [dict get $stats least] [dict get $stats greatest_at]
} -result {3 0.9 1}

test mc-1.4 {one sample gives no sigma} -body {
    orcalu::mc::stats {1 2.0}
} -returnCodes error -result "1 samples give no sigma; at least 2 are needed"

test mc-1.5 {a garbled sample fails} -body {
    orcalu::mc::stats {1 2.0 2 x}
} -returnCodes error -result "sample 2: 'x' is not a finite number"

# -----------------------------------------------------------------------------
# Sample folders
# -----------------------------------------------------------------------------

proc match_lines {gain rest} {
    return [list "gain_code16 = $gain" "gain_code63 = [expr {$gain * 63 / 16.0}]" "mirror_rest_ua = $rest"]
}

test mc-2.1 {the figures of every sample, in sample order} -body {
    set folder [samples [file join $runs good] match tt [list [match_lines 1.0 3.0] \
        [match_lines 1.1 2.0] [match_lines 0.9 4.0]]]
    set figures [orcalu::mc::figures $folder match tt 3 {gain_code16 mirror_rest_ua}]
    list [dict keys $figures] [dict get $figures 2 mirror_rest_ua]
} -result {{1 2 3} 2.0}

test mc-2.2 {fewer samples than asked for fail} -body {
    orcalu::mc::figures [file join $runs good] match tt 4 gain_code16
} -returnCodes error -match glob -result "*holds 3 samples of match at tt, not 4"

test mc-2.3 {a sample missing from the run fails} -body {
    set folder [file join $runs gap]
    samples $folder match tt [list [match_lines 1.0 3.0] [match_lines 1.1 2.0] [match_lines 0.9 4.0]]
    file rename [file join $folder spec match tt_sample_2] [file join $folder spec match tt_sample_4]
    orcalu::mc::figures $folder match tt 3 gain_code16
} -returnCodes error -match glob -result "*has no sample 2 of match at tt"

test mc-2.4 {a sample whose figure is missing fails} -body {
    set folder [samples [file join $runs short] match tt [list [match_lines 1.0 3.0] {"gain_code16 = 1.0"}]]
    orcalu::mc::figures $folder match tt 2 {gain_code16 mirror_rest_ua}
} -returnCodes error -result "match at tt, sample 2: figure mirror_rest_ua is missing"

test mc-2.5 {a sample whose figure is garbled fails} -body {
    set folder [samples [file join $runs garbled] match tt [list [match_lines 1.0 3.0] [match_lines 1.0 3.0.1]]]
    orcalu::mc::figures $folder match tt 2 {gain_code16 mirror_rest_ua}
} -returnCodes error -result "match at tt, sample 2: figure mirror_rest_ua has no readable value: 'mirror_rest_ua = 3.0.1'"

test mc-2.6 {a bench that was not run fails} -body {
    orcalu::mc::figures [file join $runs nothing] match tt 2 gain_code16
} -returnCodes error -match glob -result "*spec/match is missing; the match bench was not run"

test mc-2.7 {a sample folder of another corner is not counted} -body {
    set folder [samples [file join $runs corners] match tt [list [match_lines 1.0 3.0] [match_lines 1.0 3.0]]]
    samples $folder match ff_cold [list [match_lines 1.0 3.0]]
    dict size [orcalu::mc::figures $folder match tt 2 gain_code16]
} -result 2

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

# Gains 0.98, 1.00 and 1.02 give sigma/mean 0.02; the least rest current is
# sample 3's at tt and sample 1's at ff_cold; the supply's 88, 90 and
# 95 uA give mean 91 and sigma 3.605551.
proc summary_folder {} {
    set folder [file join $::runs summary]
    file delete -force $folder
    samples [file join $folder match] match tt [list [match_lines 0.98 3.5] \
        [match_lines 1.00 2.5] [match_lines 1.02 1.5]]
    samples [file join $folder match] match ff_cold [list [match_lines 1.0 1.2] \
        [match_lines 1.0 2.2] [match_lines 1.01 3.2]]
    samples [file join $folder supply] supply ff_cold [list {"idd_active_ua = 88"} \
        {"idd_active_ua = 95"} {"idd_active_ua = 90"}]
    return $folder
}

test mc-3.1 {the summary's line for each corner} -body {
    set text [orcalu::mc::summary [summary_folder] 3 {tt ff_cold}]
    lmap line [split $text \n] {
        if {![regexp {^(tt|ff_cold) } $line]} continue
        set line
    }
} -result [list [format "%-10s %12.5f %12.5f %16.4f %12s" tt 1.0 0.02 1.5 3] \
    [format "%-10s %12.5f %12.5f %16.4f %12s" ff_cold [expr {3.01 / 3}] \
        [expr {sqrt((2 * (0.01 / 3) ** 2 + (0.02 / 3) ** 2) / 2) / (3.01 / 3)}] 1.2 1]]

test mc-3.2 {the summary's supply at ff_cold} -body {
    lindex [split [orcalu::mc::summary [summary_folder] 3 {tt ff_cold}] \n] end
} -result "supply at ff_cold, code 63: mean 91.000 uA, sigma 3.606 uA, greatest 95.000 uA (sample 2)"

test mc-3.3 {a corner the match bench did not run fails the summary} -body {
    orcalu::mc::summary [summary_folder] 3 {tt ss_hot}
} -returnCodes error -match glob -result "*holds 0 samples of match at ss_hot, not 3"

cleanupTests
