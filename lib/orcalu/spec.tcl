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
    set names [lmap corner [corners $path] {dict get $corner name}]
    error "$path has no corner '$name' (corners: [join $names {, }])"
}

# -----------------------------------------------------------------------------
# Design targets of a block
# -----------------------------------------------------------------------------

# A block's spec.tcl sets the dict 'spec' in a safe interpreter.  Each key
# of schema gives the range that the block's generators can draw:
# min, max, unit, and optionally integer 1, grid (a step the value must be a
# multiple of) and why (said when a value is refused).
proc orcalu::spec::targets {path schema} {
    if {![file readable $path]} {
        error "specification $path is missing or unreadable"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set start [open_line $text]
    if {$start} {
        error "specification $path cannot be read: the command on line $start\
            has a brace, bracket or quote that is never closed"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message]} {
            error "specification $path cannot be read: $message"
        }
        if {![$interp eval {info exists spec}]} {
            error "specification $path sets no 'spec'"
        }
        set spec [$interp eval {set spec}]
    } finally {
        interp delete $interp
    }

    if {[catch {llength $spec}]} {
        error "specification $path: 'spec' is not a list of keys and values"
    }
    pairs $path $spec $schema
    set targets [dict create]
    foreach {key value} $spec {
        if {![dict exists $schema $key]} {
            error "specification $path: unknown key '$key' (keys: [join [dict keys $schema] {, }])"
        }
        if {[dict exists $targets $key]} {
            error "specification $path: key '$key' is given twice"
        }
        dict set targets $key [target $path $key $value [dict get $schema $key]]
    }
    foreach key [dict keys $schema] {
        if {![dict exists $targets $key]} {
            error "specification $path lacks '$key' ([range [dict get $schema $key]])"
        }
    }
    return $targets
}

# A key without its value or a word after a value shifts every later pair,
# so the first such word is named before the keys are read.  A word that is
# no key ends the walk and is left to the key checks, unless the word after
# it is a key.
proc orcalu::spec::pairs {path spec schema} {
    set count [llength $spec]
    for {set index 0} {$index < $count} {incr index 2} {
        set word [lindex $spec $index]
        set next [lindex $spec $index+1]
        set last [expr {$index + 1 == $count}]
        if {![dict exists $schema $word]} {
            if {$index > 0 && ($last || [dict exists $schema $next])} {
                lassign [lrange $spec $index-2 $index-1] key value
                error "specification $path: key '$key' = '$value' is followed by '$word', which is no key"
            }
            return
        }
        if {$last} {
            error "specification $path: key '$word' has no value"
        }
        if {[dict exists $schema $next]} {
            error "specification $path: key '$word' has no value before key '$next'"
        }
    }
}

proc orcalu::spec::range {rule} {
    dict with rule {}
    if {$min == $max} {
        return [string trim "exactly $min $unit"]
    }
    return [string trim "from $min to $max $unit"]
}

# The line on which an unclosed command starts, or 0 when the text is
# complete Tcl.
proc orcalu::spec::open_line {text} {
    set chunk ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$chunk eq ""} {
            set start $number
        }
        append chunk $line \n
        if {[info complete $chunk]} {
            set chunk ""
        }
    }
    return [expr {$chunk eq "" ? 0 : $start}]
}

proc orcalu::spec::target {path key value rule} {
    set where "specification $path: $key = '$value'"
    set allowed [range $rule]
    set integer [expr {[dict exists $rule integer] && [dict get $rule integer]}]
    if {![orcalu::sim::finite $value]} {
        error "$where is not a finite number; it must be $allowed"
    }
    if {$integer && ![string is entier -strict $value]} {
        error "$where is not an integer; it must be $allowed"
    }
    if {$value < [dict get $rule min] || $value > [dict get $rule max]} {
        set why [expr {[dict exists $rule why] ? " ([dict get $rule why])" : ""}]
        error "$where is outside the range the generators can draw, $allowed$why"
    }
    if {[dict exists $rule grid]} {
        set grid [dict get $rule grid]
        if {abs(round($value / $grid) * $grid - $value) > 1e-9} {
            error "$where is off the $grid [dict get $rule unit] grid; it must be $allowed"
        }
    }
    return $value
}
