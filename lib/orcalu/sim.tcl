# =============================================================================
# sim.tcl   bench decks and figures read from ngspice output
# =============================================================================

namespace eval orcalu::sim {}

# A figure line is "name = value" as print and meas write it.  A measure
# may add its position (at=, from=, to=) after the value.  Only the names
# asked for are read, and each of them must be there.
proc orcalu::sim::figures {text names} {
    if {![llength $names]} {
        error "no figure names are given"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([@A-Za-z_][^\s=]*)\s*=\s*(.*?)\s*$} $line -> name rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [lindex [split $rest] 0]
        set tail [string range $rest [string length $value] end]
        if {![finite $value] || ![regexp {^(\s+\w+=\s*\S+)*$} $tail]} {
            error "figure $name has no readable value: '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            lassign [dict get $found $name] first first_line
            if {![same $first $value]} {
                error "figure $name is printed twice with different values:\
                    '$first_line' and '[string trim $line]'"
            }
            continue
        }
        dict set found $name [list $value [string trim $line]]
    }

    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing"
        }
        dict set figures $name [expr {double([lindex [dict get $found $name] 0])}]
    }
    return $figures
}

proc orcalu::sim::finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    if {[catch {expr {double($text)}} value]} {
        return 0
    }
    return [expr {abs($value) <= 1e300}]
}

# Two printings of one figure agree when they differ by no more than half
# a unit in the last printed digit of the coarser one.  ngspice prints a
# measure with six digits and a vector with numdgt digits.
proc orcalu::sim::same {first second} {
    set slack 0.0
    foreach text [list $first $second] {
        regexp {^[-+]?[0-9]*\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $text -> fraction exponent
        if {$exponent eq ""} {
            set exponent 0
        }
        set exponent [scan $exponent %d]
        set slack [expr {max($slack, 0.5 * 10.0 ** ($exponent - [string length $fraction]))}]
    }
    set difference [expr {abs(double($first) - double($second))}]
    return [expr {$difference <= $slack * (1 + 1e-9)}]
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
