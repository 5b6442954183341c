# =============================================================================
# spec.test   reader of the limits file
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root   [file dirname [file dirname [file normalize [info script]]]]
set limits [file join $root signoff preamp.limits.toml]
set cases  [file join $root tests cases]
set runs   [file join $root build tests spec]
file mkdir $runs

proc case {name} {
    return [file join $::cases $name]
}

# -----------------------------------------------------------------------------
# Limits file of the preamplifier
# -----------------------------------------------------------------------------

test spec-1.1 {the limits file has five corners} -body {
    lmap corner [dict get [orcalu::spec::read $limits] corner] {dict get $corner name}
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test spec-1.2 {every corner has its supply and temperature} -body {
    lmap corner [dict get [orcalu::spec::read $limits] corner] {
        format "%s %.2f %d" [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt 1.80 27} {ss_cold 1.71 -40} {ss_hot 1.71 85} {ff_cold 1.89 -40} {ff_hot 1.89 85}}

test spec-1.3 {every corner has its process, res and cap} -body {
    lmap corner [dict get [orcalu::spec::read $limits] corner] {
        set row [dict get $corner process]
        foreach key {res cap} {
            lappend row [expr {[dict exists $corner $key] ? [dict get $corner $key] : "-"}]
        }
        set row
    }
} -result {{tt - -} {ss high high} {ss high high} {ff low low} {ff low low}}

test spec-1.4 {the limits file has twelve spec rows} -body {
    lmap row [dict get [orcalu::spec::read $limits] spec] {dict get $row name}
} -result [list zin_1mhz gain_code16 gain_code63 gain_code0 inl idd_active \
    idd_pd wake_time wake_error peaking dnl gain_spread]

test spec-1.5 {limits, stretch flags and top-level keys are read} -body {
    set limits_file [orcalu::spec::read $limits]
    set rows [dict get $limits_file spec]
    list [dict get $limits_file kind] [dict get $limits_file kit] \
        [dict get [lindex $rows 1] min] [dict get [lindex $rows 1] max] \
        [lmap row $rows {expr {[dict exists $row stretch] ? [dict get $row name] : [continue]}}]
} -result {analog sky130 0.95 1.05 {dnl gain_spread}}

test spec-1.6 {the smallest limits file reads} -body {
    set small [orcalu::spec::read [case spec_small.toml]]
    list [llength [dict get $small corner]] [llength [dict get $small spec]] \
        [dict get [lindex [dict get $small spec] 0] max]
} -result {1 1 1.0}

# -----------------------------------------------------------------------------
# Missing and garbled files
# -----------------------------------------------------------------------------

test spec-2.1 {a missing limits file fails} -body {
    orcalu::spec::read [case spec_missing.toml]
} -returnCodes error -match glob -result "*spec_missing.toml is missing*"

test spec-2.2 {a key without its equals sign fails with its line} -body {
    orcalu::spec::read [case spec_garbled_line.toml]
} -returnCodes error -match glob -result "*spec_garbled_line.toml:8: cannot read 'vdd       1.80'"

test spec-2.3 {a garbled number fails} -body {
    orcalu::spec::read [case spec_garbled_value.toml]
} -returnCodes error -match glob -result "*spec_garbled_value.toml:13: cannot read value '2O0'"

test spec-2.4 {a string without its closing quote fails} -body {
    orcalu::spec::read [case spec_open_string.toml]
} -returnCodes error -match glob -result "*spec_open_string.toml:6: cannot read value*"

test spec-2.5 {an unknown table fails} -body {
    orcalu::spec::read [case spec_unknown_table.toml]
} -returnCodes error -match glob -result "*unknown table*corners*"

test spec-2.6 {a corner without its temperature fails} -body {
    orcalu::spec::read [case spec_corner_without_temp.toml]
} -returnCodes error -match glob -result "*a corner lacks 'temp'"

test spec-2.7 {a file without corners fails} -body {
    orcalu::spec::read [case spec_no_corner.toml]
} -returnCodes error -match glob -result "*no \\\[\\\[corner\\\]\\\] table"

# Each key of a corner is left out of the smallest file in turn.
set number 0
foreach key {name process vdd temp} {
    set channel [open [case spec_small.toml]]
    set text [read $channel]
    close $channel
    set path [file join $runs without_$key.toml]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line "^$key\\s*=.*\$" $text ""]
    close $channel
    test spec-2.8.[incr number] "a corner without '$key' fails" -body {
        orcalu::spec::read $path
    } -returnCodes error -match glob -result "*a corner lacks '$key'"
}

test spec-2.9 {a quoted string holding a hash sign reads whole} -body {
    dict get [lindex [dict get [orcalu::spec::read [case spec_hash_in_string.toml]] spec] 0] about
} -result "current gain at code #16"

# -----------------------------------------------------------------------------
# Corners by name
# -----------------------------------------------------------------------------

test spec-3.1 {a corner is found by its name} -body {
    set corner [orcalu::spec::corner $limits ss_hot]
    list [dict get $corner process] [dict get $corner temp] [dict get $corner res]
} -result {ss 85 high}

test spec-3.2 {a corner of an unknown name fails} -body {
    orcalu::spec::corner $limits sf_hot
} -returnCodes error -match glob -result "*has no corner 'sf_hot'"

test spec-3.3 {a corner name must match whole} -body {
    orcalu::spec::corner $limits ss
} -returnCodes error -match glob -result "*has no corner 'ss'"

test spec-3.4 {a corner name must match in case} -body {
    orcalu::spec::corner $limits TT
} -returnCodes error -match glob -result "*has no corner 'TT'"

test spec-3.5 {the corners of a missing file fail} -body {
    orcalu::spec::corners [case spec_missing.toml]
} -returnCodes error -match glob -result "*is missing*"

cleanupTests
