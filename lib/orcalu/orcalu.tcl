# =============================================================================
# orcalu.tcl   package loader of the Orcalu sizing tool
# =============================================================================

namespace eval orcalu {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

# The text of a file, or the failure given when it cannot be read.
proc orcalu::text {path failure} {
    if {![file readable $path]} {
        error $failure
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The cards of a SPICE text in lower case, continuation lines joined and
# comments and blank lines dropped, each as {line-number card}.
proc orcalu::cards {text} {
    set cards {}
    set number 0
    foreach line [split [string tolower $text] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# The cards of cell in the SPICE text of netlist, read as cards: the line
# of its .subckt card, its pins and its body up to .ends, each card of the
# body as {line-number card words} with "a = b" closed up to "a=b".  A
# missing subckt or .ends is an error.
proc orcalu::subckt {netlist text cell} {
    set cell [string tolower $cell]
    set start ""
    set body {}
    foreach card [cards $text] {
        lassign $card number line
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {$start eq ""} {
            if {[lrange $words 0 1] eq [list .subckt $cell]} {
                set start $number
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [list $start $pins $body]
        }
        lappend body [list $number $line $words]
    }
    if {$start eq ""} {
        error "$netlist: no subckt $cell"
    }
    error "$netlist:$start: subckt $cell has no .ends"
}

foreach part {kit spec sizes netlist pool sim post dcpath stress grid tables lookup} {
    source [file join $orcalu::home $part.tcl]
}

package provide orcalu 0.1
