# =============================================================================
# sim.tcl   bench decks and figures read from ngspice output
# =============================================================================

namespace eval orcalu::sim {}

# A figure line is "name = value" as print and meas write it.  A measure
# may add its position (at=, from=, to=) after the value.
proc orcalu::sim::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([@A-Za-z_][^\s=]*)\s*=\s*(.*?)\s*$} $line -> name rest]} {
            continue
        }
        set value [lindex [split $rest] 0]
        set tail [string range $rest [string length $value] end]
        if {![string is double -strict $value] || $value != $value
                || abs($value) > 1e300 || ![regexp {^(\s+\w+=\s*\S+)*$} $tail]} {
            error "figure $name has no readable value: '[string trim $line]'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc orcalu::sim::deck {title corner body {includes {}}} {
    if {[string first \n $title] >= 0} {
        error "deck title must be one line: '$title'"
    }
    set lines [list $title [string trimright [orcalu::kit::header $corner] \n]]
    foreach file $includes {
        lappend lines ".include \"[file normalize $file]\""
    }
    lappend lines [string trimright $body \n]
    return [join $lines \n]\n
}
