# =============================================================================
# crossings.tcl   the rows of `make crossings` at every crossing it ran
# =============================================================================

namespace eval orcalu::crossings {}

# The corners and rows of a sign-off configuration and the files it
# includes.  Only [[corner]] and [[spec]] tables are kept; every other line
# must still read as a header or a key and value.
proc orcalu::crossings::config {path {depth 0}} {
    if {$depth > 4} {
        error "$path: includes nest more than four deep"
    }
    set text [orcalu::text $path "configuration $path is missing"]
    set found [dict create corner {} spec {}]
    set table ""
    set current {}
    set number 0
    foreach line [concat [split $text \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$table in {corner spec}} {
                dict lappend found $table $current
            }
            set table $name
            set current [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key rest]} {
            error "$path:$number: cannot read '$line'"
        }
        set value [orcalu::spec::value [orcalu::spec::strip_comment $rest "$path:$number"] "$path:$number"]
        if {$table eq "" && $key eq "include"} {
            set included [config [file join $orcalu::root $value] [expr {$depth + 1}]]
            foreach part {corner spec} {
                dict set found $part [concat [dict get $included $part] [dict get $found $part]]
            }
        } elseif {$table in {corner spec}} {
            dict set current $key $value
        }
    }
    return $found
}

# The rows of values.csv as row, where and value.  Fields may be quoted,
# and a value must be a number.
proc orcalu::crossings::values {path} {
    set text [orcalu::text $path "$path is missing; the run wrote no values"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [fields $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields row where value
        if {![orcalu::sim::finite $value]} {
            error "$path:$number: row $row at $where has no number but '$value'"
        }
        lappend values [list $row $where [expr {double($value)}]]
    }
    return $values
}

proc orcalu::crossings::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "a quoted field is not closed: '$line'"
    }
    lappend fields $field
    return $fields
}

# A value's margin to a row's limits, in the row's unit: the least of
# value - min and max - value.
proc orcalu::crossings::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        error "row [dict get $row name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc orcalu::crossings::limit {row} {
    set words {}
    foreach bound {min max} {
        if {[dict exists $row $bound]} {
            lappend words "$bound [dict get $row $bound]"
        }
    }
    return [join $words ", "]
}

# The table of `make crossings`.  runs is a list of label, values.csv path
# and the corners run there; benches are the benches run.  Every row of
# those benches without samples must have a value at every corner of every
# run, or a run failed and there is no table.  A row's worst is its least
# margin; the first of equal margins keeps the place.
proc orcalu::crossings::summary {rows runs benches} {
    set held {}
    foreach row $rows {
        if {![dict exists $row figure] || ![regexp {^(\w+)\.\w+$} [dict get $row figure] -> bench]} {
            continue
        }
        if {$bench in $benches && ![dict exists $row samples]} {
            lappend held $row
        }
    }
    if {![llength $held]} {
        error "no row is held by the benches [join $benches {, }]"
    }

    set table [dict create]
    foreach run $runs {
        lassign $run label path corners
        set found [dict create]
        foreach value [values $path] {
            lassign $value name where number
            dict set found $name $where $number
        }
        foreach row $held {
            set name [dict get $row name]
            foreach corner $corners {
                if {![dict exists $found $name $corner]} {
                    error "row $name has no value at $corner in $path; its run failed or printed nothing"
                }
                dict set table $name [string trim "$corner $label"] [dict get $found $name $corner]
            }
        }
    }

    set lines [list [format "%-22s %-22s %12s %-6s  %-26s %s" row limit worst unit where state]]
    set missed {}
    foreach row $held {
        set name [dict get $row name]
        set worst ""
        dict for {where value} [dict get $table $name] {
            set margin [margin $row $value]
            if {$worst eq "" || $margin < [lindex $worst 2]} {
                set worst [list $where $value $margin]
            }
            if {$margin < 0} {
                lappend missed [format "  %-22s %-26s %.6g" $name $where $value]
            }
        }
        lassign $worst where value margin
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set state [expr {$margin < 0 ? "missed" : "met"}]
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            append state " (stretch)"
        }
        lappend lines [format "%-22s %-22s %12.6g %-6s  %-26s %s" $name [limit $row] $value $unit $where $state]
    }
    lappend lines "" "missed at a crossing:"
    if {[llength $missed]} {
        lappend lines {*}$missed
    } else {
        lappend lines "  none"
    }
    return [join $lines \n]
}
