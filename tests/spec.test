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
} -returnCodes error -match glob -result "*has no corner 'sf_hot' (corners: tt, ss_cold, ss_hot, ff_cold, ff_hot)"

test spec-3.3 {a corner name must match whole} -body {
    orcalu::spec::corner $limits ss
} -returnCodes error -match glob -result "*has no corner 'ss' (corners: tt, ss_cold, *)"

test spec-3.4 {a corner name must match in case} -body {
    orcalu::spec::corner $limits TT
} -returnCodes error -match glob -result "*has no corner 'TT' (corners: tt, *)"

test spec-3.5 {the corners of a missing file fail} -body {
    orcalu::spec::corners [case spec_missing.toml]
} -returnCodes error -match glob -result "*is missing*"

# -----------------------------------------------------------------------------
# Keys and values of a block's targets
# -----------------------------------------------------------------------------

source [file join $root blocks preamp size.tcl]

proc targets {path} {
    return [orcalu::spec::targets $path $preamp::size::targets]
}

# The default targets of the preamplifier with the text of one line changed.
proc edited_spec {name line text} {
    set channel [open [file join $::root blocks preamp spec.tcl]]
    set spec [read $channel]
    close $channel
    set path [file join $::runs $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line "^(\\s*)$line\\s.*\$" $spec "\\1$text"]
    close $channel
    return $path
}

test spec-4.1 {a unit after a value is named as a word that is no key} -body {
    targets [case spec_extra_word.tcl]
} -returnCodes error -match glob \
    -result "specification */spec_extra_word.tcl: key 'detector_pf' = '10.0' is followed by 'pF', which is no key"

test spec-4.2 {a last key without its value is named} -body {
    targets [case spec_odd_list.tcl]
} -returnCodes error -match glob \
    -result "specification */spec_odd_list.tcl: key 'bits' has no value"

test spec-4.3 {a key followed by another key is named with both} -body {
    targets [case spec_key_without_value.tcl]
} -returnCodes error -match glob \
    -result "specification */spec_key_without_value.tcl: key 'core_ua' has no value before key 'i1_ua'"

test spec-4.4 {a second value is named after the first} -body {
    targets [edited_spec second_value peak_ua "peak_ua 484.0 500.0"]
} -returnCodes error -match glob \
    -result "specification */second_value.tcl: key 'peak_ua' = '484.0' is followed by '500.0', which is no key"

test spec-4.5 {a word after the last value is named} -body {
    targets [edited_spec last_word bits "bits 6 units"]
} -returnCodes error -match glob \
    -result "specification */last_word.tcl: key 'bits' = '6' is followed by 'units', which is no key"

cleanupTests
