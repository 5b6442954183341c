# =============================================================================
# crossings.test   the table of `make crossings` on written values
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests crossings]
file delete -force $runs
file mkdir $runs

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header "row,where,value,unit,netlist"

# Two rows of a max and a min and one of both, as signoff/preamp.toml
# writes them.
set rows {
    {name zin_1mhz figure zin.zin_1mhz_ohm max 200 unit ohm}
    {name gain_code16 figure gain.gain_code16 min 0.95 max 1.05}
    {name mirror figure match.mirror_rest_ua min 1.0 samples 40}
    {name wake_time figure wakeup.wake_us max 2.0 unit us}
}

proc values {name lines} {
    return [put [file join $::runs $name values.csv] [join [concat [list $::header] $lines] \n]\n]
}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

test crossings-1.1 {the crossing configuration holds the specification's corners and its own} -body {
    set config [orcalu::crossings::config [file join $root signoff crossings.toml]]
    set names [lmap corner [dict get $config corner] {dict get $corner name}]
    list [lrange $names 0 4] [expr {"ss_cold_rlow" in $names}] \
        [expr {"wake_time" in [lmap row [dict get $config spec] {dict get $row name}]}]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} 1 1}

test crossings-1.2 {a line that is neither a header nor a key and value fails} -body {
    orcalu::crossings::config [put [file join $runs bad.toml] "kind = \"analog\"\n\[\[spec\]\]\nname \"x\"\n"]
} -returnCodes error -match glob -result "*bad.toml:3: cannot read 'name \"x\"'"

test crossings-1.3 {a missing configuration fails} -body {
    orcalu::crossings::config [file join $runs none.toml]
} -returnCodes error -match glob -result "configuration *none.toml is missing"

# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

test crossings-2.1 {a quoted place with a comma reads as one field} -body {
    lindex [orcalu::crossings::values [values quoted \
        {{gain_spread,"tt, sigma/mean of 40 samples",0.0113,,layout}}]] 0
} -result {gain_spread {tt, sigma/mean of 40 samples} 0.0113}

test crossings-2.2 {a value that is not a number fails} -body {
    orcalu::crossings::values [values text {{zin_1mhz,tt,none,ohm,layout}}]
} -returnCodes error -match glob -result "*values.csv:2: row zin_1mhz at tt has no number but 'none'"

test crossings-2.3 {a line with a field too few fails} -body {
    orcalu::crossings::values [values short {{zin_1mhz,tt,150,layout}}]
} -returnCodes error -match glob -result "*values.csv:2: 4 fields, not 5: 'zin_1mhz,tt,150,layout'"

test crossings-2.4 {a file without the header fails} -body {
    orcalu::crossings::values [put [file join $runs headless values.csv] "zin_1mhz,tt,150,ohm,layout\n"]
} -returnCodes error -match glob -result "*does not start with the header row,where,value,unit,netlist"

test crossings-2.5 {a missing file fails} -body {
    orcalu::crossings::values [file join $runs nothing values.csv]
} -returnCodes error -match glob -result "*values.csv is missing; the run wrote no values"

# -----------------------------------------------------------------------------
# Margins and the table
# -----------------------------------------------------------------------------

test crossings-3.1 {the margin of a row with both limits is the nearer one} -body {
    list [orcalu::crossings::margin {name g min 0.95 max 1.05} 1.04] \
        [orcalu::crossings::margin {name g min 0.95 max 1.05} 0.97]
} -result {0.010000000000000009 0.020000000000000018}

test crossings-3.2 {a row without a limit has no margin} -body {
    orcalu::crossings::margin {name dnl stretch 1} 0.2
} -returnCodes error -result "row dnl has no limit"

proc table {name lines} {
    set path [values $name $lines]
    return [orcalu::crossings::summary $::rows [list [list "" $path {a b}]] {zin gain wakeup}]
}

proc row_line {text row} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $row} {
            return [string trim $line]
        }
    }
    return ""
}

test crossings-3.3 {the worst of a max row, the larger value first} -body {
    row_line [table max_first {
        zin_1mhz,a,190,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,1.0,,layout gain_code16,b,1.0,,layout
        wake_time,a,1.0,us,layout wake_time,b,1.0,us,layout}] zin_1mhz
} -result [format "%-22s %-22s %12.6g %-6s  %-26s %s" zin_1mhz "max 200" 190 ohm a met]

test crossings-3.4 {the worst of a max row, the larger value last} -body {
    row_line [table max_last {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,201,ohm,layout
        gain_code16,a,1.0,,layout gain_code16,b,1.0,,layout
        wake_time,a,1.0,us,layout wake_time,b,1.0,us,layout}] zin_1mhz
} -result [format "%-22s %-22s %12.6g %-6s  %-26s %s" zin_1mhz "max 200" 201 ohm b missed]

test crossings-3.5 {a two-sided row's worst is its value nearest a limit, either side} -body {
    list [row_line [table low {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,0.96,,layout gain_code16,b,1.045,,layout
        wake_time,a,1.0,us,layout wake_time,b,1.0,us,layout}] gain_code16] \
        [row_line [table high {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,1.045,,layout gain_code16,b,0.96,,layout
        wake_time,a,1.0,us,layout wake_time,b,1.0,us,layout}] gain_code16]
} -result [list [format "%-22s %-22s %12.6g %-6s  %-26s %s" gain_code16 "min 0.95, max 1.05" 1.045 "" b met] \
    [format "%-22s %-22s %12.6g %-6s  %-26s %s" gain_code16 "min 0.95, max 1.05" 1.045 "" a met]]

test crossings-3.6 {a value just past a limit is listed as missed} -body {
    set text [table past {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,1.0,,layout gain_code16,b,1.0,,layout
        wake_time,a,2.0,us,layout wake_time,b,2.0001,us,layout}]
    list [lindex [row_line $text wake_time] end] [string trim [lindex [split $text \n] end]]
} -result [list missed [format "%-22s %-26s %.6g" wake_time b 2.0001]]

test crossings-3.7 {a value at the limit is met} -body {
    lindex [row_line [table at {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,1.0,,layout gain_code16,b,1.0,,layout
        wake_time,a,2.0,us,layout wake_time,b,2.0,us,layout}] wake_time] end
} -result met

test crossings-3.8 {a row without a value at a crossing fails the table} -body {
    table gap {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,1.0,,layout gain_code16,b,1.0,,layout
        wake_time,a,1.0,us,layout}
} -returnCodes error -match glob -result "row wake_time has no value at b in *; its run failed or printed nothing"

test crossings-3.9 {rows with samples and rows of benches not run are left out} -body {
    set text [table left_out {
        zin_1mhz,a,150,ohm,layout zin_1mhz,b,150,ohm,layout
        gain_code16,a,1.0,,layout gain_code16,b,1.0,,layout
        wake_time,a,1.0,us,layout wake_time,b,1.0,us,layout}]
    row_line $text mirror
} -result {}

test crossings-3.10 {benches that hold no row fail} -body {
    orcalu::crossings::summary $rows [list [list "" [values none {{zin_1mhz,a,1,ohm,layout}}] a]] {startup}
} -returnCodes error -result "no row is held by the benches startup"

cleanupTests
