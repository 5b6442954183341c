# =============================================================================
# spec.tcl   reader of the specification's limits file
# =============================================================================

namespace eval orcalu::spec {}

# The limits file is plain TOML: top-level keys, [[corner]] and [[spec]]
# tables, and values that are strings, numbers or booleans.  Any other line
# is an error, so a garbled file never yields a partial specification.
proc orcalu::spec::read {path} {
    if {![file readable $path]} {
        error "limits file $path is missing or unreadable"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set top [dict create]
    set tables [dict create corner {} spec {}]
    set current {}
    set in_table 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {![dict exists $tables $table]} {
                error "$path:$number: unknown table \[\[$table\]\]"
            }
            if {$in_table} {
                dict lappend tables $current_table $current
            }
            set current_table $table
            set current [dict create]
            set in_table 1
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key rest]} {
            error "$path:$number: cannot read '$line'"
        }
        set raw [strip_comment $rest "$path:$number"]
        set value [value $raw "$path:$number"]
        if {!$in_table} {
            dict set top $key $value
        } else {
            dict set current $key $value
        }
    }
    if {$in_table} {
        dict lappend tables $current_table $current
    }
    if {[llength [dict get $tables corner]] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    foreach corner [dict get $tables corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner lacks '$key'"
            }
        }
    }
    return [dict merge $top $tables]
}

# a # starts a comment only outside a quoted string
proc orcalu::spec::strip_comment {text where} {
    set quoted 0
    set index 0
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            break
        }
        incr index
    }
    if {$quoted} {
        error "$where: cannot read value '$text', its string is not closed"
    }
    return [string trim [string range $text 0 [expr {$index - 1}]]]
}

proc orcalu::spec::value {raw where} {
    if {[regexp {^"([^"]*)"$} $raw -> text]} {
        return $text
    }
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    if {[string is double -strict $raw]} {
        return $raw
    }
    if {[regexp {^\[(.*)\]$} $raw -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend items [value $item $where]
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $raw -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $item -> key text]} {
                error "$where: cannot read inline table '$raw'"
            }
            dict set items $key [value $text $where]
        }
        return $items
    }
    error "$where: cannot read value '$raw'"
}

proc orcalu::spec::corners {path} {
    return [dict get [read $path] corner]
}

proc orcalu::spec::corner {path name} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$path has no corner '$name'"
}
